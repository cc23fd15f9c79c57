"""Wiring of the drawn tcam_cell on each of its lines, in fF a cell.

These are the totals of `signoff extract signoff/yamtac.toml tcam_cell` for a lone cell
(capacitance only, coupling to every other net included). A drawn cell carries them itself,
so the levels give them only to calibrated loads and stand-ins that take the place of cells,
and the calibration rows hold those loads against drawn cells.
"""

CELL_WIRING_FF = {
    "WL": 2.148,
    "ML": 1.545,
    "SL": 1.255,
    "SLB": 1.255,
    "BLX": 0.817,
    "BLXB": 1.144,
    "BLY": 0.817,
    "BLYB": 1.144,
}


def wiring_ff(line, cells=1):
    """Wiring of a number of cells on one line, as a SPICE value."""
    return f"{CELL_WIRING_FF[line.upper()] * cells:.4g}f"

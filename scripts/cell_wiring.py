"""Wiring of the drawn tcam_cell on each of its lines, in fF a cell.

These are the totals of `signoff extract signoff/yamtac.toml tcam_cell` for a lone cell
(capacitance only, coupling to every other net included). A drawn cell carries them itself,
so the levels give them only to calibrated loads and stand-ins that take the place of cells,
and the calibration rows hold those loads against drawn cells.
"""

CELL_WIRING_FF = {
    "WL": 2.171,
    "ML": 1.549,
    "SL": 1.232,
    "SLB": 1.232,
    "BLX": 0.835,
    "BLXB": 1.161,
    "BLY": 0.835,
    "BLYB": 1.161,
}


def wiring_ff(line, cells=1):
    """Wiring of a number of cells on one line, as a SPICE value."""
    return f"{CELL_WIRING_FF[line.upper()] * cells:.4g}f"

from pathlib import Path

import pytest

from yamtac.cell_bench import implied_codes, parse_code_widths, shifted_cell
from yamtac.decks import BenchError

CASES = Path(__file__).parent / "cases"
NOMINAL = [120.0 + 60.0 * k for k in range(16)]


def test_code_widths_in_order():
    widths = parse_code_widths((CASES / "code_widths.log").read_text())
    assert widths[0] == 131.5
    assert widths[10] == 731.0
    assert len(widths) == 16


def test_missing_code_width_fails():
    text = (CASES / "code_widths.log").read_text().replace("code_width_7 = 551.3\n", "")
    with pytest.raises(BenchError):
        parse_code_widths(text)


def test_garbled_code_width_fails():
    text = (CASES / "code_widths.log").read_text().replace("= 551.3", "= nan")
    with pytest.raises(BenchError):
        parse_code_widths(text)


def test_weak_cell_one_code_above():
    # 200 ps implies code 1 (180 ps), 130 ps implies code 0 (120 ps)
    assert implied_codes(130.0, 200.0, NOMINAL) == (1, 1)


def test_steps_keep_their_sign():
    assert implied_codes(200.0, 130.0, NOMINAL) == (0, -1)
    assert implied_codes(100.0, 430.0, NOMINAL) == (5, 6)


def test_cells_that_write_at_every_code():
    assert implied_codes(90.0, 110.0, NOMINAL) == (-1, 0)


def test_nfet_shift_lowers_the_inner_gate():
    cell = shifted_cell((CASES / "tcam_cell_small.spice").read_text(), "weak", {"XMAXB": 0.2})
    assert ".subckt weak " in cell and ".ends weak" in cell
    assert "vxmaxb WL gate_xmaxb dc 0.20000" in cell
    assert "XMAXB BLXB gate_xmaxb XB VSS" in cell


def test_pfet_shift_raises_the_inner_gate():
    cell = shifted_cell((CASES / "tcam_cell_small.spice").read_text(), "weak", {"XMPX": 0.05})
    assert "vxmpx gate_xmpx XB dc 0.05000" in cell
    assert "XMPX X gate_xmpx VDD VDD" in cell


def test_unknown_device_fails():
    with pytest.raises(BenchError):
        shifted_cell((CASES / "tcam_cell_small.spice").read_text(), "weak", {"XMQ": 0.1})


def test_extracted_devices_are_found_by_their_nets():
    text = (CASES / "tcam_cell_extracted.spice").read_text()
    cell = shifted_cell(text, "weak", {"XMAX": 0.2, "XMPXB": 0.05, "XMNX": 0.01})
    assert "vxmax WL gate_xmax dc 0.20000" in cell
    assert "X5 x gate_xmax BLX VSS" in cell
    # MPXB drives XB from gate X; MPX (X3) has its gate on XB and stays as it was
    assert "vxmpxb gate_xmpxb x dc 0.05000" in cell
    assert "X4 xb gate_xmpxb VDD VDD" in cell
    assert "X3 VDD xb x VDD" in cell
    assert "X2 VSS gate_xmnx x VSS" in cell


def test_device_missing_from_an_extracted_cell_fails():
    text = (CASES / "tcam_cell_extracted.spice").read_text()
    with pytest.raises(BenchError, match="no device XMAXB"):
        shifted_cell(text.replace("X0 BLXB WL xb", "X0 BLXB WL x"), "weak", {"XMAXB": 0.2})


def test_two_devices_on_the_same_nets_fail():
    text = (CASES / "tcam_cell_extracted.spice").read_text()
    twin = "X9 BLX WL x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    with pytest.raises(BenchError, match="2 devices match XMAX"):
        shifted_cell(text.replace(".ends", twin), "weak", {"XMAX": 0.2})

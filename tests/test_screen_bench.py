from pathlib import Path

import pytest

from yamtac import decks, screen, screen_bench
from yamtac.decks import BenchError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_report_bits_most_significant_first():
    # bits 3..0 read 0 1 0 1: code 5, where a swapped order would give 10
    assert screen_bench.controller_report(read("screen_cosim_code5.log"), 1.8) == 5


def test_report_of_a_passing_row_is_none():
    assert screen_bench.controller_report(read("screen_cosim_none.log"), 1.8) == screen.NONE


def test_unfinished_controller_fails():
    text = read("screen_cosim_code5.log").replace("done_v = 1.799871", "done_v = 0.000871")
    with pytest.raises(BenchError, match="never finished"):
        screen_bench.controller_report(text, 1.8)


def test_level_between_rails_fails():
    text = read("screen_cosim_code5.log").replace("result_code1_v = 0.000118", "result_code1_v = 0.91")
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        screen_bench.controller_report(text, 1.8)


def test_threshold_follows_the_supply():
    # 1.0 V is a 1 at a 1.62 V supply but between the rails at 1.98 V
    text = read("screen_cosim_code5.log").replace("result_code2_v = 1.799513", "result_code2_v = 1.30")
    assert screen_bench.controller_report(text, 1.62) == 5
    with pytest.raises(BenchError):
        screen_bench.controller_report(text, 2.6)


def test_missing_value_fails():
    text = read("screen_cosim_code5.log").replace("result_code0_v = 1.799640\n", "")
    with pytest.raises(BenchError, match="not printed"):
        screen_bench.controller_report(text, 1.8)


def test_garbled_value_fails():
    text = read("screen_cosim_code5.log").replace("result_fail_v = 1.798102", "result_fail_v = 1.79.8")
    with pytest.raises(BenchError, match="not a number"):
        screen_bench.controller_report(text, 1.8)


def test_last_printed_value_counts():
    text = read("screen_cosim_none.log") + "result_fail_v = 1.8\ndone_v = 1.8\n"
    assert decks.value(text, "result_fail_v") == 1.8


def test_shift_raises_the_threshold():
    cell = screen_bench.weak_cell(read("screen_cell.spice"), "weak")
    lines = cell.split("\n")
    source = next(line for line in lines if line.startswith("vxmax"))
    device = next(line for line in lines if line.startswith("XMAX "))
    # positive end on the word line, so the device's gate sits the shift below it
    assert source.split()[1:3] == ["WL", "gate_xmax"]
    assert float(source.split()[-1]) == pytest.approx(4 * 0.0573, abs=1e-5)
    assert device.split()[1:4] == ["BLX", "gate_xmax", "X"]
    assert "XMAXB BLXB WL XB" in cell
    assert cell.startswith(".subckt tcam_cell_weak ")


def test_defect_sits_between_bitline_and_drain():
    cell = screen_bench.weak_cell(read("screen_cell.spice"), "defect", 5100)
    lines = cell.split("\n")
    resistor = next(line for line in lines if line.startswith("rdefect"))
    device = next(line for line in lines if line.startswith("XMAX "))
    assert resistor.split()[1:3] == ["BLX", "drain_contact"]
    assert float(resistor.split()[3]) == 5100
    assert device.split()[1:4] == ["drain_contact", "WL", "X"]
    assert "XMAXB BLXB WL XB" in cell


def test_cell_without_the_device_fails():
    text = read("screen_cell.spice").replace("XMAX ", "XMAY ")
    for case in ("weak", "defect"):
        with pytest.raises(BenchError, match="no device"):
            screen_bench.weak_cell(text, case, 5100)


def test_deck_body_drops_title_supply_and_end():
    body = decks.deck_body(CASES / "screen_deck.sp")
    assert "screen deck" not in body
    assert ".param vdd" not in body
    assert ".end" not in [line.strip() for line in body.split("\n")]
    # relative to the deck's own folder
    include = next(line for line in body.split("\n") if line.startswith(".include"))
    assert include == f".include {(CASES.parent / 'spice' / 'write_deck.spice').resolve()}"


def test_deck_body_substitution_that_matches_nothing_fails():
    with pytest.raises(BenchError, match="nothing matches"):
        decks.deck_body(CASES / "screen_deck.sp", [("no such line", "x")])

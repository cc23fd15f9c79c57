import subprocess
from pathlib import Path

import pytest

from waveforms import trapezoid
from yamtac import decks, pulse, screen, screen_bench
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


def test_row_without_a_result_fails():
    text = read("screen_cosim_none.log").replace("result_valid_v = 1.799655", "result_valid_v = 0.000655")
    with pytest.raises(BenchError, match="without a result"):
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
    text = read("screen_cell.spice").replace("XMAX BLX WL X VSS", "XMAX BLX WL XB VSS")
    for case in ("weak", "defect"):
        with pytest.raises(BenchError, match="no device"):
            screen_bench.weak_cell(text, case, 5100)


def test_defect_on_an_extracted_cell_sits_on_the_bitline_side():
    # the extracted access device has its bitline as source, not drain
    cell = screen_bench.weak_cell(read("tcam_cell_extracted.spice"), "defect", 5100)
    lines = cell.split("\n")
    resistor = next(line for line in lines if line.startswith("rdefect"))
    assert resistor.split()[1:3] == ["BLX", "drain_contact"]
    assert "X5 x WL drain_contact VSS" in cell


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


# write pulses of the co-simulation

STEP = 5e-12
WINDOW = 5e-9


def cosim_data(path, cycles, vdd=1.8, mid=None):
    """The wrdata file of a co-simulation, one window a cycle of (write, test, code, width in ps or None)."""
    n = int(round(len(cycles) * WINDOW / STEP)) + 1
    with open(path, "w") as stream:
        for i in range(n):
            t = i * STEP
            k = min(int(t / WINDOW), len(cycles) - 1)
            write, test, code, width = cycles[k]
            t0 = k * WINDOW
            trig = trapezoid(t, t0 + 1.5e-9, 3e-9, high=vdd)
            wl = trapezoid(t, t0 + 1.7e-9, width * 1e-12, high=vdd) if width else 0.0
            pins = [write * vdd, test * vdd] + [((code >> bit) & 1) * vdd for bit in (3, 2, 1, 0)]
            if mid is not None:
                pins[mid] = 0.5 * vdd
            stream.write(" ".join(f" {t:.10e} {v:.10e}" for v in [wl, trig] + pins) + "\n")


SEQUENCE = [(1, 1, 10, 700.0), (0, 0, 0, 720.0), (1, 1, 10, 710.0), (0, 0, 0, 720.0),
            (1, 1, 1, 180.0), (0, 0, 0, 720.0), (1, 1, 1, 184.0), (0, 0, 0, 720.0)]


def test_write_widths_by_code(tmp_path):
    cosim_data(tmp_path / "wl.txt", SEQUENCE)
    widths = screen_bench.applied_widths(tmp_path / "wl.txt", 1.8)
    # code 10 reads 5 and code 1 reads 8 with the bits swapped; reads are left out
    assert sorted(widths) == [1, 10]
    assert widths[10] == pytest.approx(705.0, abs=0.5)
    assert widths[1] == pytest.approx(182.0, abs=0.5)


def test_write_without_test_runs_at_the_default_code(tmp_path):
    cosim_data(tmp_path / "wl.txt", [(1, 0, 3, 730.0), (1, 1, 3, 300.0)])
    widths = screen_bench.applied_widths(tmp_path / "wl.txt", 1.8)
    assert widths[10] == pytest.approx(730.0, abs=0.5)
    assert widths[3] == pytest.approx(300.0, abs=0.5)


def test_pin_between_rails_fails(tmp_path):
    cosim_data(tmp_path / "wl.txt", SEQUENCE, mid=3)
    with pytest.raises(BenchError, match="neither 0 nor 1"):
        screen_bench.applied_widths(tmp_path / "wl.txt", 1.8)


def test_only_reads_fails(tmp_path):
    cosim_data(tmp_path / "wl.txt", [(0, 0, 0, 720.0), (0, 0, 0, 720.0)])
    with pytest.raises(BenchError, match="no write"):
        screen_bench.applied_widths(tmp_path / "wl.txt", 1.8)


def test_window_without_a_pulse_fails(tmp_path):
    cosim_data(tmp_path / "wl.txt", [(1, 1, 10, 700.0), (1, 1, 9, None)])
    with pytest.raises(pulse.PulseDataError):
        screen_bench.applied_widths(tmp_path / "wl.txt", 1.8)


def test_missing_or_short_data_fails(tmp_path):
    with pytest.raises(pulse.PulseDataError):
        screen_bench.applied_widths(tmp_path / "none.txt", 1.8)
    lines = [" ".join(f" {i * 1e-12:.4e} 0.0" for _ in range(3)) for i in range(10)]
    (tmp_path / "short.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="3 vectors"):
        screen_bench.applied_widths(tmp_path / "short.txt", 1.8)


# co-simulation deck

def test_every_macro_input_comes_from_a_kit_buffer():
    lines = screen_bench.cosim_body(1.8, 0.6).split("\n")
    buffered = {line.split()[6] for line in lines if line.startswith("xb") and "sky130_fd_sc_hd__buf" in line}
    pins = next(line for line in lines if line.startswith("xdut ")).split()[1:-1]
    inputs = [pin for pin in pins if not pin.startswith(("rx", "ry")) and pin not in ("iref", "supply", "0")]
    assert len(inputs) == 45
    assert set(inputs) <= buffered


def test_observed_outputs_drive_no_buffer():
    body = screen_bench.cosim_body(1.8, 0.6)
    for name in screen_bench.OBSERVED:
        assert f"xb{name} " not in body
        assert f"v({name})" in body


def test_step_and_tolerance_stay_at_their_defaults():
    body = screen_bench.cosim_body(1.8, 0.6)
    tran = next(line for line in body.split("\n") if line.startswith("tran "))
    assert tran.split()[1] == "50p" and len(tran.split()) == 3
    assert "xtrtol" not in body


def test_routed_output_delay_reaches_the_controller_model():
    body = screen_bench.cosim_body(1.8, 2.114)
    model = next(line for line in body.split("\n") if line.startswith(".model controller "))
    assert model.endswith("delay=2.114n")


def test_controller_starts_at_the_bench_start_code(tmp_path, monkeypatch):
    probe = tmp_path / "probe.v"
    probe.write_text('module probe; initial #1 $display("start_code=%0d", screen_cosim.controller.start_code); endmodule\n')
    for code in (screen_bench.START_CODE, 3):
        monkeypatch.setattr(screen_bench, "START_CODE", code)
        screen_bench.compile_controller(tmp_path / "screen.vvp", [probe])
        run = subprocess.run(["vvp", "-n", str(tmp_path / "screen.vvp")], capture_output=True, text=True, check=True)
        assert f"start_code={code}\n" in run.stdout

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "bench_cpu.py"
spec = importlib.util.spec_from_file_location("bench_cpu", SCRIPT)
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)


def stat_line(name, user, system):
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user), str(system)]
    return f"4242 ({name}) " + " ".join(fields + ["0"] * 30)


def test_user_and_system_time_add():
    seconds = bench_cpu.cpu_seconds(stat_line("ngspice", 300 * bench_cpu.TICKS, 20 * bench_cpu.TICKS))
    assert seconds == pytest.approx(320.0)


def test_name_with_spaces_and_brackets():
    line = stat_line("a (b) c", 2 * bench_cpu.TICKS, 0)
    assert bench_cpu.cpu_seconds(line) == pytest.approx(2.0)


def test_bench_from_run_folder():
    assert bench_cpu.bench_of("/x/build/signoff/yamtac/spec/screen/ss_cold") == "screen"
    assert bench_cpu.bench_of("/x/build/signoff/yamtac/spec/write_margin/tt_sample_3/") == "write_margin"
    assert bench_cpu.bench_of("/x/build/xschem") is None


def test_totals_sum_processes_of_one_bench():
    last_seen = {(1, "search"): 30.0, (2, "search"): 12.0, (3, "pulse"): 5.0}
    assert bench_cpu.totals(last_seen) == {"search": 42.0, "pulse": 5.0}

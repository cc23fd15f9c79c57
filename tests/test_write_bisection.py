"""write_margin.sp's bisection and read-back, run on an ideal write deck with known critical widths."""

import re
import subprocess
from pathlib import Path

import pytest

from yamtac.decks import value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def run_bench(folder, crit_one_ps, crit_zero_ps, stuck_read=0):
    stand_in = (CASES / "write_deck_ideal.spice").read_text()
    stand_in = re.sub(r"(?m)^\.param .*$",
                      f".param crit_one={crit_one_ps}p crit_zero={crit_zero_ps}p stuck_read={stuck_read}", stand_in)
    (folder / "write_deck_ideal.spice").write_text(stand_in)
    deck = (ROOT / "benches" / "write_margin.sp").read_text()
    deck, count = re.subn(r"(?m)^\.include \.\./spice/write_deck\.spice$", ".include write_deck_ideal.spice", deck)
    assert count == 1
    (folder / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


@pytest.mark.parametrize("one, zero", [(150, 230), (230, 150)])
def test_bisection_finds_each_critical_width(tmp_path, one, zero):
    text = run_bench(tmp_path, one, zero)
    assert value(text, "tcrit_write_one_ps") == pytest.approx(one, abs=3)
    assert value(text, "tcrit_write_zero_ps") == pytest.approx(zero, abs=3)
    # the bench reports the worse of the two writes
    assert value(text, "tcrit_ps") == pytest.approx(max(one, zero), abs=3)
    assert value(text, "tcrit_resolution_ps") <= 2
    assert value(text, "readbacks") == 4
    assert value(text, "readback_errors") == 0
    # code 10 of the stand-in is 720 ps
    assert value(text, "default_ps") == pytest.approx(720, abs=3)


def test_read_back_that_contradicts_the_bracket_counts(tmp_path):
    # X always reads 0, so the passing end of the write-one bracket reads the old value
    text = run_bench(tmp_path, 150, 230, stuck_read=1)
    assert value(text, "readback_errors") >= 1

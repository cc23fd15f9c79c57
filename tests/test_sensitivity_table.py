import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "scripts"))
from sensitivity_table import figures  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_figures_by_name():
    values = figures((CASES / "sensitivity_tt.log").read_text())
    assert values["xmax_weak_zero_ps"] == 80.62
    assert values["xmax_strong_zero_ps"] == 75.47
    assert values["nominal_one_ps"] == 77.3


def test_no_sensitivity_line_fails():
    with pytest.raises(ValueError):
        figures("write_margin tt: tcrit_ps=77.3\n")

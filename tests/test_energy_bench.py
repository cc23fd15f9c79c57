import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_levels  # noqa: E402

NETLISTS = ROOT / "build" / "xschem"
needs_netlists = pytest.mark.skipif(not (NETLISTS / "tcam_cell.spice").exists(),
                                    reason="leaf netlists not built (make netlists)")


def test_stored_bits_of_a_cared_word():
    # bit 0 stores 1 and bit 1 stores 0, both cared; bit 2 is a don't-care
    assert gen_benches.stored_bits([(0b001, 0b011)]) == [(0b001, 0b010)]


def test_stored_bits_keep_their_order():
    rows = gen_benches.stored_bits([(0xFFFF, 0xFFFF), (0x0000, 0xFFFF)])
    assert rows == [(0xFFFF, 0x0000), (0x0000, 0xFFFF)]


def test_every_group_has_its_own_source_and_figure():
    deck = gen_benches.energy_deck()
    for group in gen_levels.GROUPS:
        assert re.search(rf"^vdd_{group} vdd_{group} 0 ", deck, re.M), group
        assert f"integ i(vdd_{group})" in deck, group
    printed = {name for _, name in gen_benches.ENERGY_GROUPS}
    assert len(printed) == len(gen_levels.GROUPS)


def test_total_adds_every_group_once():
    deck = gen_benches.energy_deck()
    total = re.search(r"search_energy_pj param='-\((.*)\)\*vdd\*1e12'", deck).group(1).split("+")
    assert sorted(total) == sorted(f"q_{group}" for group in gen_levels.GROUPS)


def test_window_is_one_clock_period():
    deck = gen_benches.energy_deck()
    windows = set(re.findall(r"integ i\(vdd_\w+\) from=([0-9.]+)n to=([0-9.]+)n", deck))
    assert len(windows) == 1
    start, stop = (float(value) for value in windows.pop())
    assert stop - start == pytest.approx(gen_benches.PERIOD_NS)
    # it opens on a rising clock edge, after the settling cycle
    low = gen_benches.PERIOD_NS - gen_benches.HIGH_NS
    assert (start - gen_benches.START_NS - low) % gen_benches.PERIOD_NS == pytest.approx(0)
    assert start > gen_benches.START_NS + gen_benches.PERIOD_NS


def test_macro_variant_has_no_shared_supply():
    text = gen_levels.top(gen_levels.ENERGY_SUPPLIES, "yamtac_energy")
    body = text[text.index(".subckt"):]
    assert not re.search(r"\bVDD\b", body)


@needs_netlists
def test_committed_energy_netlist_is_current():
    # the energy macro copies device lines from the leaf netlists, so it goes stale with them
    committed = (ROOT / "spice" / "yamtac_energy.spice").read_text()
    assert committed == gen_benches.energy_netlist()


@needs_netlists
def test_split_sense_keeps_every_device():
    copied = gen_levels.split_sense()
    leaf = gen_levels.leaf_lines("ml_sense")
    assert len(copied) == len(leaf) + 4
    assert any(line.split()[-3:] == ["VDD_SA", "VSS", "sense_amp"] for line in copied)


def test_missing_leaf_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gen_levels, "HERE", tmp_path / "spice")
    with pytest.raises((SystemExit, FileNotFoundError)):
        gen_levels.leaf_lines("tcam_cell")


def test_garbled_leaf_netlist_fails(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "xschem"
    folder.mkdir(parents=True)
    (folder / "tcam_cell.spice").write_text("** not a netlist\n.end\n")
    monkeypatch.setattr(gen_levels, "HERE", tmp_path / "spice")
    with pytest.raises(SystemExit):
        gen_levels.leaf_lines("tcam_cell", {"XMDX"})

import os

import pytest

from gable import bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = "* ddccta, extracted by Magic\n.subckt ddccta a b\n.ends\n"
MACRO = "* gable_biquad, extracted by Magic\n.subckt gable_biquad vdd vss in\n.ends\n"


def test_fixture_includes_schematic_without_macro(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    assert bench.fixture(str(netlist)) == f".include {bench.FIXTURE}\n"


def test_fixture_leaves_schematic_out_with_macro(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS + MACRO)
    text = bench.fixture(str(netlist))
    assert "spice/gable_biquad.spice" not in text
    assert "Rin in_src in 1k" in text
    with open(bench.FIXTURE) as handle:
        assert len(text.splitlines()) == len(handle.read().splitlines()) - 1


def test_fixture_without_schematic_include_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.inc").write_text("* pins\nRin in_src in 1k\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(MACRO)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="no single include"):
        bench.fixture(str(netlist))


def test_fixture_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(FileNotFoundError):
        bench.fixture(str(tmp_path / "none.spice"))

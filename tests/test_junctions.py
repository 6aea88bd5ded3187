"""Every MOS in the cells and benches carries junction areas that fit its fingers."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import junctions  # noqa: E402


def test_cells_and_benches_have_junctions():
    cells = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp"))
    assert cells
    assert sum(junctions.check(path) for path in cells) == 0


def test_missing_area_is_found(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 pd=4.58 ps=9.16\n")
    assert junctions.check(deck) == 1


def test_wrong_perimeter_is_found(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2\n"
                    "+ ad=0.58 as=1.16 pd=9.16 ps=4.58\n")
    assert junctions.check(deck) == 2

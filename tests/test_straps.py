"""Strap resistance network against hand-computed straps."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import straps  # noqa: E402


class Drawn:
    """A net given as boxes (um) per layer, in place of a traced one."""

    def __init__(self, **layers):
        def region(boxes):
            return db.Region([db.Box(*(round(value * 1000) for value in box)) for box in boxes])
        self.metal = {name: region(layers.get(name, [])) for name in straps.METALS}
        self.cuts = {name: region(layers.get(name, [])) for name in straps.CUTS}


def bar(cells):
    """Resistance of a 1 um Metal2 bar, a whole number of cells long, from its first cell to its last."""
    start = straps.WINDOW[0] + 4 * straps.CELL
    end = start + cells * straps.CELL
    grid = straps.Grid(Drawn(Metal2=[(start, 0.0, end, 1.0)]))
    tap = grid.nodes("Metal2", (start, 0.0, start + straps.CELL / 2, 1.0))
    feed = grid.nodes("Metal2", (end - straps.CELL / 2, 0.0, end, 1.0))
    return grid.resistances(feed, [tap])[0]


def test_bar_reads_its_squares():
    # 48 cells, from the first cell's centre to the last one's
    expected = straps.SHEET["Metal2"] * 47 * straps.CELL / 1.0
    assert bar(48) == pytest.approx(expected, rel=0.01)


def test_bar_twice_as_long_reads_twice():
    assert (bar(49) / bar(25)) == pytest.approx(2.0, rel=0.01)


def test_vias_in_parallel():
    # four Via1 between two small plates
    vias = [(x, y, x + 0.19, y + 0.19) for x in (0.1, 0.5) for y in (0.1, 0.5)]
    grid = straps.Grid(Drawn(Metal1=[(0.0, 0.0, 0.82, 0.82)], Metal2=[(0.0, 0.0, 0.82, 0.82)], Via1=vias))
    tap = grid.nodes("Metal1", (0.0, 0.0, 0.82, 0.82))
    feed = grid.nodes("Metal2", (0.0, 0.0, 0.82, 0.82))
    assert grid.resistances(feed, [tap])[0] == pytest.approx(straps.CUT["Via1"] / 4, rel=0.01)


def test_tap_on_no_metal_fails():
    grid = straps.Grid(Drawn(Metal2=[(0.0, 0.0, 5.0, 1.0)]))
    with pytest.raises(SystemExit):
        grid.resistances(grid.nodes("Metal2", (0.0, 0.0, 1.0, 1.0)), [[]])


def test_missing_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(straps.core, "GDS", tmp_path / "missing.gds")
    with pytest.raises(SystemExit):
        straps.main()

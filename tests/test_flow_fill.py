"""Known-answer tests of flow/fill.py (the frame around the kit's fill script, the densities).

Each test draws a small layout of its own with klayout.db: a 100 x 100 um outline (prBoundary
189/4), 20 x 50 um of Metal2 (10/0) and 30 x 50 um of Metal2 filler (10/22), overlapping by
10 x 50 um, so Metal2 covers 40 x 50 um: 20 %.
"""

import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parents[1]
FILL = ROOT / "flow" / "fill.py"


def run(*args):
    return subprocess.run([sys.executable, str(FILL), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def block(path, edgeseal=False):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    um = lambda *v: db.DBox(*v).to_itype(ly.dbu)
    top.shapes(ly.layer(189, 4)).insert(um(0, 0, 100, 100))
    top.shapes(ly.layer(10, 0)).insert(um(0, 0, 20, 50))
    top.shapes(ly.layer(10, 22)).insert(um(10, 0, 40, 50))
    # a shape beyond the outline counts for nothing
    top.shapes(ly.layer(10, 0)).insert(um(100, 0, 120, 50))
    if edgeseal:
        top.shapes(ly.layer(39, 0)).insert(um(0, 0, 1, 1))
    ly.write(str(path))


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = float(value)
    return out


def test_frame_hole_is_the_outline_and_unframe_takes_it_out(tmp_path):
    block(tmp_path / "in.gds")
    got = run("frame", tmp_path / "in.gds", tmp_path / "framed.gds")
    assert got.returncode == 0, got.stderr
    assert "outline 100.000 x 100.000 um" in got.stdout
    ly = db.Layout()
    ly.read(str(tmp_path / "framed.gds"))
    seal = db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(39, 0)))
    holes = seal.holes()
    assert holes.count() == 1
    assert holes.bbox().to_dtype(ly.dbu) == db.DBox(0, 0, 100, 100)
    got = run("unframe", tmp_path / "framed.gds", tmp_path / "out.gds")
    assert got.returncode == 0, got.stderr
    ly = db.Layout()
    ly.read(str(tmp_path / "out.gds"))
    li = ly.find_layer(39, 0)
    assert li is None or db.Region(ly.top_cell().begin_shapes_rec(li)).is_empty()


def test_density_counts_drawn_and_filler_inside_the_outline(tmp_path):
    block(tmp_path / "in.gds")
    got = run("density", tmp_path / "in.gds")
    assert got.returncode == 0, got.stderr
    fig = figures(got.stdout)
    assert fig["fill_density_Metal2_pct"] == pytest.approx(20.0, abs=0.01)
    assert fig["fill_density_Metal1_pct"] == 0.0
    assert len(fig) == 9


def test_frame_refuses_a_layout_with_edgeseal(tmp_path):
    block(tmp_path / "in.gds", edgeseal=True)
    got = run("frame", tmp_path / "in.gds", tmp_path / "framed.gds")
    assert got.returncode == 1
    assert got.stderr.startswith("flow/fill.py: ") and "EdgeSeal shapes already" in got.stderr


def test_unframe_refuses_a_layout_without_its_frame(tmp_path):
    block(tmp_path / "in.gds")
    got = run("unframe", tmp_path / "in.gds", tmp_path / "out.gds")
    assert got.returncode == 1
    assert "no EdgeSeal frame" in got.stderr


def test_missing_file_fails(tmp_path):
    got = run("density", tmp_path / "none.gds")
    assert got.returncode == 1
    assert "cannot read" in got.stderr

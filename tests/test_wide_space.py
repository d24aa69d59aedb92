"""scripts/wide_space.py: the kit's wide-line spacing rules on small drawn cases with known answers."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wide_space  # noqa: E402

M1, M2 = 8, 10


def cell(*boxes, name="t"):
    """boxes: (layer, x0, y0, x1, y1)"""
    c = gdstk.Cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    return c


def found(*boxes):
    return wide_space.check_cell(cell(*boxes))


def test_block_beside_a_gate_line():
    """a 1.28 x 2.0 um block 0.18 um under a 0.4 um line: M1.b holds, M1.e does not"""
    assert found((M1, 0, 0, 1.28, 2.0), (M1, -1, 2.18, 3, 2.58)) == [("M1.e", 0.64, 2.09)]
    assert found((M1, 0, 0, 1.28, 2.0), (M1, -1, 2.22, 3, 2.62)) == []


def test_narrow_line_beside_a_wide_one_in_both_orders():
    """a 0.16 um line 0.2 um from a 0.4 um one, below it and above it, then left and right"""
    assert found((M1, 0, 0, 5, 0.16), (M1, 0, 0.36, 5, 0.76)) == [("M1.e", 2.5, 0.26)]
    assert found((M1, 0, 0, 5, 0.4), (M1, 0, 0.6, 5, 0.76)) == [("M1.e", 2.5, 0.5)]
    assert found((M1, 0, 0, 0.16, 5), (M1, 0.36, 0, 0.76, 5)) == [("M1.e", 0.26, 2.5)]
    assert found((M1, 0, 0, 0.4, 5), (M1, 0.6, 0, 0.76, 5)) == [("M1.e", 0.5, 2.5)]


def test_run_of_more_than_one_um():
    """the 0.16 um line runs 0.9, 1.0 and 1.1 um beside the wide one"""
    wide = (M1, 0, 0.36, 5, 0.76)
    assert found((M1, 0, 0, 0.9, 0.16), wide) == []
    assert found((M1, 0, 0, 1.0, 0.16), wide) == []
    assert found((M1, 0, 0, 1.1, 0.16), wide) == [("M1.e", 0.55, 0.26)]


def test_line_of_exactly_the_width_is_not_wide():
    narrow = (M1, 0, 0, 5, 0.16)
    assert found(narrow, (M1, 0, 0.36, 5, 0.66)) == []       # 0.30 um
    assert found(narrow, (M1, 0, 0.36, 5, 0.68)) == [("M1.e", 2.5, 0.26)]  # 0.32 um


def test_metal2_has_its_own_figures():
    """0.22 um beside a 0.4 um line: legal on Metal1, not on Metal2 (0.24); a 0.39 um
    Metal2 line is not wide"""
    pair = [(0, 0, 5, 0.4), (0, 0.62, 5, 0.88)]
    assert found(*((M1,) + b for b in pair)) == []
    assert found(*((M2,) + b for b in pair)) == [("M2.e", 2.5, 0.51)]
    assert found((M2, 0, 0, 5, 0.39), (M2, 0, 0.62, 5, 0.88)) == []


def test_very_wide_line():
    """M1.f: 0.6 um beside a line wider than 10 um over a run of more than 10 um"""
    assert found((M1, 0, 0, 12, 10.5), (M1, 0, 11.0, 12, 11.3)) == [("M1.f", 6, 10.75)]
    assert found((M1, 0, 0, 12, 10.5), (M1, 0, 11.1, 12, 11.4)) == []
    assert found((M1, 0, 0, 9.5, 10.5), (M1, 0, 11.0, 9.5, 11.3)) == []  # run 9.5 um


def test_notch_inside_one_polygon():
    """a U of 0.4 um arms, 0.2 um apart, joined at the bottom"""
    assert found((M1, 0, 0, 1.0, 0.4), (M1, 0, 0.4, 0.4, 3), (M1, 0.6, 0.4, 1.0, 3)) == [("M1.e", 0.5, 1.7)]


def test_shapes_in_a_subcell_count():
    sub = cell((M1, 0, 0, 1.28, 2.0), name="sub")
    top = cell((M1, -1, 2.18, 13, 2.58), name="top")
    top.add(gdstk.Reference(sub, (10, 0)))
    top.add(gdstk.Reference(sub, (0, 0)))
    assert wide_space.check_cell(top) == [("M1.e", 0.64, 2.09), ("M1.e", 10.64, 2.09)]


def test_slanted_edge_fails():
    c = cell((M1, 0, 0, 5, 0.4))
    c.add(gdstk.Polygon([(0, 1), (1, 2), (0, 2)], layer=M1))
    with pytest.raises(wide_space.CantRun, match="not horizontal or vertical"):
        wide_space.check_cell(c)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "wide_space.py"), *map(str, args)],
                          capture_output=True, text=True)


def write(tmp_path, *boxes):
    lib = gdstk.Library()
    lib.add(cell(*boxes, name="blk"))
    lib.write_gds(tmp_path / "blk.gds")
    return tmp_path / "blk.gds"


def test_command_prints_places_and_fails(tmp_path):
    r = run(write(tmp_path, (M1, 0, 0, 1.28, 2.0), (M1, -1, 2.18, 3, 2.58)), "blk")
    assert r.returncode == 1 and "blk: M1.e: 1 at (0.64, 2.09)" in r.stdout


def test_command_passes_a_clean_cell(tmp_path):
    r = run(write(tmp_path, (M1, 0, 0, 1.28, 2.0), (M1, -1, 2.22, 3, 2.62)), "blk")
    assert r.returncode == 0 and "blk: no wide-line spacing violation" in r.stdout


def test_missing_file_cell_or_garbled_file_fails(tmp_path):
    write(tmp_path, (M1, 0, 0, 1, 1))
    assert run(tmp_path / "none.gds", "blk").returncode == 2
    assert run(tmp_path / "blk.gds", "other").returncode == 2
    (tmp_path / "bad.gds").write_bytes(b"not a gds file at all")
    assert run(tmp_path / "bad.gds", "blk").returncode == 2
    assert run(tmp_path / "blk.gds").returncode != 0


def dummy_row(draw):
    """layout/draw.py's dummy unit at both row ends, the PCell's three 0.16 um strips under it
    (0..2 um) and the row's Metal1 gate lines (0.4 um) above and below, as lna_in draws them"""
    c = gdstk.Cell("row")
    for x, outer, tie in ((0.0, "left", -3.0), (10.0, "right", 14.0)):
        draw.dummy(c, x, 0.0, outer, tie)
        for cx, _ in draw.STRIPS:
            c.add(gdstk.rectangle((x + cx - 0.08, 0.0), (x + cx + 0.08, 2.0), layer=M1))
    for side in ("top", "bot"):
        lo, hi = draw.gate_line(0.0, side)
        c.add(gdstk.rectangle((-2.0, lo), (13.0, hi), layer=M1))
    return c


def load_draw(folder, name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, folder / "draw.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_drawn_dummy_keeps_its_space():
    assert wide_space.check_cell(dummy_row(load_draw(ROOT / "layout", "draw_as_is"))) == []


def test_planted_dummy_block_is_caught(tmp_path):
    """tests/faults/dummy_block_at_gate_line.patch on a copy of layout/: M1.e above and below
    both dummies"""
    (tmp_path / "layout").mkdir()
    for f in ("draw.py", "kit.py"):
        (tmp_path / "layout" / f).write_text((ROOT / "layout" / f).read_text())
    r = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "dummy_block_at_gate_line.patch")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    found = wide_space.check_cell(dummy_row(load_draw(tmp_path / "layout", "draw_planted")))
    assert found == [("M1.e", 0.66, -0.09), ("M1.e", 0.66, 2.09), ("M1.e", 10.66, -0.09), ("M1.e", 10.66, 2.09)]

"""layout/strongarm.py: the PCell reading, the channel tracks and the series-metal estimate."""
import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("strongarm_layout", ROOT / "layout" / "strongarm.py")
sa = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sa)


def fake_mos(w, strips, fingers):
    """a PCell as the kit draws it: active 0..x1 x 0..w, Metal1 strips, poly fingers"""
    c = gdstk.Cell("m")
    x1 = strips[-1] + 0.15
    c.add(gdstk.rectangle((0, 0), (x1, w), layer=1))
    c.add(gdstk.rectangle((0, 0), (0.3, 0.3), layer=1))
    for x in strips:
        c.add(gdstk.rectangle((x - 0.08, 0), (x + 0.08, w), layer=8))
    for a, b in fingers:
        c.add(gdstk.rectangle((a, -0.18), (b, w + 0.18), layer=5))
    return c


def test_geometry_reads_the_pcell():
    act, strips, fingers = sa.geometry(fake_mos(4.0, [0.15, 1.03, 1.91], [(0.34, 0.84), (1.22, 1.72)]))
    assert act == (0.0, 0.0, 2.06, 4.0)
    assert strips == [0.15, 1.03, 1.91]
    assert fingers == [(0.34, 0.84), (1.22, 1.72)]


def test_geometry_without_active_fails():
    c = gdstk.Cell("empty")
    c.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    with pytest.raises(KeyError):
        sa.geometry(c)


def test_pins_alternate_source_and_drain_and_mirror():
    geo = sa.geometry(fake_mos(4.0, [0.15, 1.03, 1.91], [(0.34, 0.84), (1.22, 1.72)]))
    sa.DEVICES["Xt"] = ("t", "d", "g", "s")
    try:
        left = sa.pins_of("Xt", 0.0, False, geo)
        right = sa.pins_of("Xt", 0.0, True, geo)
    finally:
        del sa.DEVICES["Xt"]
    assert [(n, round(x, 3)) for n, x, k, _ in left] == [("s", 0.15), ("d", 1.03), ("s", 1.91), ("g", -0.54)]
    assert [(n, round(x, 3)) for n, x, k, _ in right] == [("s", 1.91), ("d", 1.03), ("s", 0.15), ("g", 2.6)]


def test_tracks_keep_overlapping_nets_apart_and_pairs_together():
    # sp/sn, a signal pair: neighbouring tracks with a free track above and below
    t = sa.assign_tracks({"sp": (-10, 10), "sn": (-10, 10), "a": (-5, 0), "b": (1.0, 5), "c": (-3, 3)}, 0)
    assert (t["sp"], t["sn"]) == (1, 2)
    assert t["a"] == t["b"] == 4          # 1 um apart: one track, below the pair's free track
    assert t["c"] == 5                    # overlaps both
    # qs/qb, another pair: neighbouring tracks from the first
    t = sa.assign_tracks({"qs": (-4, 2), "qb": (-2, 4), "d": (10, 12)}, 0)
    assert (t["qs"], t["qb"], t["d"]) == (0, 1, 0)


def test_estimate_known_answer():
    # one pair: a 40 um Metal3 track fed at its left end, a 10 um Metal4 column, 4 gate straps
    # of 2 um: track 0.088 * 40 / 0.3 / 3 = 3.911, column 0.088 * 10 / 0.3 = 2.933,
    # straps (0.088 * 2 / 0.26 + 9 + 9) / 4 = 4.669, pad stack 2.2 + 9, Via3 9, tab ~0
    track_y = {("P1", "sp"): 0.0, ("P1", "sn"): 0.0, ("P1", "dn"): 0.0, ("P1", "dp"): 0.0,
               ("N", "dn"): -5.0, ("N", "dp"): -5.0, ("N", "op"): -6.0, ("N", "on"): -6.0,
               ("P", "op"): -9.0, ("P", "on"): -9.0}
    spans = {k: (0.0, 40.0) for k in track_y}
    columns = {n: [0.0] for n in ("sp", "sn", "dn", "dp", "op", "on")}
    tabs = {n: (-20.0, 20.0, 9.3, 10.7) for n in ("sp", "sn")}
    col_len = {("sp", 0.0): (0.0, 10.0), ("sn", 0.0): (0.0, 10.0)}
    straps = {n: [(r, 2.0, "g", "X")] * 4 for n in ("sp", "sn", "dn", "dp", "op", "on") for r in ("P1", "N", "P")}
    straps = {n: [(r, 2.0, "g", "X") for r in ("P1", "N", "P") for _ in range(4)] for n in straps}
    sa.estimate(track_y, spans, columns, col_len, straps, tabs, 12.0)
    r = sa.EST["sp"]["ohms"]
    want = 0.088 * 40 / 0.3 / 3 + 0.088 * 10 / 0.3 + (0.088 * 2 / 0.26 + 18) / 4 + 2.2 + 9 + 9
    assert r == pytest.approx(want, rel=0.01)
    assert sa.EST["sp"]["pins"] == [["sg13_lv_pmos", 2]]
    assert sa.EST["dn"]["pins"] == [["sg13_lv_nmos", 2]]


def test_estimate_with_a_missing_net_fails():
    with pytest.raises(KeyError):
        sa.estimate({}, {}, {}, {}, {}, {}, 0.0)

#!/usr/bin/env python3
"""peak_det on IHP SG13G2: placement and wiring in gdstk (layout/kit.py's primitives).

    python layout/peak_det.py          build/gds/peak_det.gds, build/gds/wire_estimate_peak_det.json
    python layout/peak_det.py --png    also docs/layout_peak_det.png

The transistors sit in rows of units, each row between its gate bands and its source/drain
bands (Metal3, horizontal); every unit's strips go on Metal2 straps to their band, its gate on a
Metal2 strap to its gate band. Metal4 columns beside the rows join a net's bands across rows
and take it out to the passives. Rows, bottom to top:
  W  switches (Xkd, Xwd, Xmoff, Xwr, Xkr), in the sink units' free Metal2 columns
  S  the sinks, 12 units of 3.1u/5.6u in common centroid (MSRRSM MSRRSM), end dummies
  A  followers and replica, 49 units and 3 dummies, row B its point image: common centroid
  B  (Xfp, Xfn 30 each, Xrp, Xrn 19 each)
  K  the kick-cancel units Xdmy (24) and Xdmr (15), end and fill dummies
  P  header, the vax switches (PMOS in one n-well) and Xaxn
The p side's gate network (Cd, Rb, the replica's Rb and C) is on the left, the n side's its
mirror image on the right; the hold caps Xch and Xcr mirrored above the rows; vdb's and vr2's
decoupling, the divider (15 units and two dummies) and the replica tap below.
"""
import json
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (L, METAL, VIA, SHEET, RVIA, SHAPES, snap, rect, vias, stack,  # noqa: E402,F401
                 label, tap, ring, sq, strips, fed_line, load_pcells, png, write)
import gdstk  # noqa: E402

PCELLS = {  # name: (SG13_dev PCell, parameters)
    "pd_nf": ("nmos", {"w": "5u", "l": "0.5u", "ng": "1"}),      # follower / replica / kick unit
    "pd_ns": ("nmos", {"w": "3.1u", "l": "5.6u", "ng": "1"}),    # sink unit
    "pd_nk": ("nmos", {"w": "1u", "l": "0.3u", "ng": "1"}),      # Xkd, Xkr
    "pd_n1": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),     # Xmoff
    "pd_n2": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),     # Xaxn
    "pd_n4": ("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}),     # Xwd, Xwr
    "pd_ph": ("pmos", {"w": "10u", "l": "0.3u", "ng": "2"}),     # Xhdr
    "pd_p1": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),     # Xaxp
    "pd_p4": ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),     # Xaxq
    "pd_r76": ("rppd", {"w": "1u", "l": "76u", "b": "0"}),       # divider unit
    "pd_rb": ("rppd", {"w": "1u", "l": "7.5u", "b": "0"}),       # Rb
    "pd_rbr": ("rppd", {"w": "1u", "l": "11.84u", "b": "0"}),    # replica's Rb
    "pd_rds": ("rppd", {"w": "1u", "l": "156u", "b": "0"}),      # replica tap Xds
    "pd_rk": ("rppd", {"w": "1u", "l": "100u", "b": "0"}),       # one-shot Xrk
    "pd_cd": ("cmim", {"w": "38u", "l": "38u"}),
    "pd_cr": ("cmim", {"w": "30.2u", "l": "30.2u"}),
    "pd_ch": ("cmim", {"w": "38.3u", "l": "38.3u"}),
    "pd_cvdb": ("cmim", {"w": "81.6u", "l": "40.8u"}),        # two of them (MIM.g)
    "pd_cvr2": ("cmim", {"w": "65u", "l": "65u"}),
    "pd_cdf": ("cmim", {"w": "20u", "l": "20u"}),
    "pd_ck": ("cmim", {"w": "16.5u", "l": "16.5u"}),
}

BW, BG = 0.6, 0.5          # band width and gap (Metal3)
GG = 1.2                   # gap between the follower and replica gate bands
P = 1.6                    # follower unit pitch
PS = 6.6                   # sink unit pitch
COL0, CP, CW = 50.0, 1.6, 1.0   # Metal4 columns: first inner edge, pitch, width
LEFT = ["det", "grp", "gp", "vr2", "vdb", "vdf", "idet", "det_en_b"]
RIGHT = ["rep", "grn", "gn", "vr2", "vdb", "vref", "det_en", "wk"]
XB = COL0 + CP * (len(LEFT) - 1) + CW + 0.3    # bands run -XB..XB
RING_IN = 47.2             # ring R1's inner edge, |x|

INFO = {}                  # PCell name: geometry of a MOS unit
BANDS = []                 # (net, lo, hi) of every band
ESTIMATE = {}              # net: {"ohms": ..., "pins": ..., "parts": ...}
GEOM = {}                  # what the estimate needs of the drawing (via counts, places)


def mos_info(cell):
    act = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["act"]]
    (ax0, ay0), (ax1, ay1) = max(act, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    m1 = sorted({round((p.bounding_box()[0][0] + p.bounding_box()[1][0]) / 2, 3)
                 for p in cell.polygons if (p.layer, p.datatype) == L["m1"]})
    fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                      for p in cell.polygons if (p.layer, p.datatype) == L["poly"]})
    return {"w": ax1 - ax0, "h": ay1 - ay0, "strips": m1, "fingers": fingers}


def strap_m2(c, x0, x1, ya, yb, band):
    """Metal2 from ya..yb (the strip or pad part) on to the far edge of band, Via2 in the band"""
    lo, hi = band
    rect(c, "m2", x0, min(ya, lo), x1, max(yb, hi))
    vias(c, 1, x0, lo, x1, hi, ex=0.035)


def mos(c, cells, name, x, y0, up, nets, gnet, bands, gbands, dummy=False):
    """one MOS unit at (x, y0). up: strips go up to their bands (gate pad below), else down
    (gate pad above). nets: a net for each strip, left to right; gnet: the gate's net"""
    d = INFO[name]
    h = d["h"]
    c.add(gdstk.Reference(cells[name], (x, y0)))
    g0, g1 = d["fingers"][0][0], d["fingers"][-1][1]
    xc = (g0 + g1) / 2
    pa, pb = min(g0, xc - 0.15), max(g1, xc + 0.15)
    s = -1 if up else 1                 # the gate pad's side
    yb = y0 if up else y0 + h           # the gate's edge on that side

    def Y(a, b):
        return (yb + s * a, yb + s * b)
    py = sorted(Y(0.18, 0.48))
    rect(c, "poly", x + pa, py[0], x + pb, py[1])
    cy = sorted(Y(0.25, 0.41))
    rect(c, "cont", x + xc - 0.08, cy[0], x + xc + 0.08, cy[1])
    my = sorted(Y(0.18, 0.9))
    if dummy:
        ya, yb2 = (my[0], y0 + h) if up else (y0, my[1])
        rect(c, "m1", x + 0.02, ya, x + d["w"] - 0.02, yb2)
        return
    rect(c, "m1", x + xc - 0.2, my[0], x + xc + 0.2, my[1])
    vy = sorted(Y(0.66, 0.85))
    rect(c, "v1", x + xc - 0.095, vy[0], x + xc + 0.095, vy[1])
    m2 = sorted(Y(0.61, 0.9))
    strap_m2(c, x + xc - 0.13, x + xc + 0.13, m2[0], m2[1], gbands[gnet])
    lo, hi = gbands[gnet]
    GEOM.setdefault(("gstrap", gnet), []).append(max(hi, m2[1]) - min(lo, m2[0]))
    for cx, net in zip(d["strips"], nets):
        a, b = y0 + 0.1, y0 + h - 0.1
        rect(c, "m1", x + cx - 0.13, a, x + cx + 0.13, b)
        vias(c, 0, x + cx - 0.13, a, x + cx + 0.13, b, ex=0.035)
        strap_m2(c, x + cx - 0.13, x + cx + 0.13, a, b, bands[net])


class Cursor:
    def __init__(self, y):
        self.y = y

    def bands(self, c, nets, gap=BG):
        out = {}
        for n in nets:
            out[n] = (snap(self.y), snap(self.y + BW))
            rect(c, "m3", -XB, self.y, XB, self.y + BW)
            BANDS.append((n, snap(self.y), snap(self.y + BW)))
            self.y += BW + gap
        self.y += BG - gap
        return out

    def row(self, gap):
        """a row's base after bands: gap from the last band's top"""
        return self.y - BG + gap

    def stripe(self, c):
        """a substrate tie stripe across the rows (LU.b: every n+ within 20 um of a tie)"""
        a, b = self.y, self.y + 0.72
        tap(c, -RING_IN - 0.1, a, RING_IN + 0.1, b)
        rect(c, "psd", -RING_IN - 0.1, a - 0.1, RING_IN + 0.1, b + 0.1)
        self.y = b + 0.6


def pattern_rows():
    """rows A and B: 52 slots each, B the point image of A (common centroid of every kind);
    A: two dummies at its left end, one at its right; P, N followers (15 each), R replica
    (19), R units alternate between Xrp and Xrn"""
    want = {"P": 15, "N": 15, "R": 19}
    row, acc = [], {k: 0.0 for k in want}
    for i in range(49):
        for k in want:
            acc[k] += want[k] / 49
        k = max(acc, key=lambda k: acc[k])
        acc[k] -= 1
        row.append(k)
    assert all(row.count(k) == want[k] for k in want), row
    a, r = [], 0
    for k in row:
        if k == "R":
            a.append("rp" if r % 2 == 0 else "rn")
            r += 1
        else:
            a.append({"P": "fp", "N": "fn"}[k])
    swap = {"fp": "fp", "fn": "fn", "rp": "rn", "rn": "rp"}
    A = ["D", "D"] + a + ["D"]
    B = [swap[k] if k != "D" else "D" for k in reversed(A)]
    return A, B


def pattern_k():
    """row K: 24 Xdmy (Y), 15 Xdmr (Z) spread evenly and mirrored; dummies at both ends"""
    half, acc = [], {"Y": 0.0, "Z": 0.0}
    for i in range(19):
        acc["Y"] += 12 / 19
        acc["Z"] += 7 / 19
        k = max(acc, key=lambda k: acc[k])
        acc[k] -= 1
        half.append(k)
    inner = half + ["Z"] + half[::-1]
    assert inner.count("Y") == 24 and inner.count("Z") == 15
    return ["D"] * 6 + inner + ["D"] * 7


def dummy_tie(c, x0, x1, ya, yb):
    """Metal1 from dummies' plates (x0..x1) to ring R1"""
    if x0 < 0:
        rect(c, "m1", -RING_IN - 0.1, ya, x1, yb)
    else:
        rect(c, "m1", x0, ya, RING_IN + 0.1, yb)


def core(c, cells):
    """the rows, their bands, ring R1 and the Metal4 columns; returns the key y values"""
    ys = {}
    cur = Cursor(0.0)
    nf, ns = INFO["pd_nf"], INFO["pd_ns"]
    # --- W: switches, strips up into the bands they share with the sinks
    # det_en_b falls as det_en rises and wk is the one-shot's pulse: 1.5 um between their bands
    # (3.7 fF; 10.7 fF at 0.5 um took a tenth off the pulse and left det high at ss_cold)
    gw = cur.bands(c, ["det_en_b", "wk"], gap=1.5)
    yw = cur.row(1.5)
    hw = max(INFO[n]["h"] for n in ("pd_nk", "pd_n1", "pd_n4"))
    cur.y = yw + hw + 0.6
    sw = cur.bands(c, ["gnd", "vdb", "det", "rep", "idet"])
    # --- S: sinks, strips down, gates up
    ysk = cur.row(0.6)
    xs_s = [-PS * 7 + PS * i + (PS - ns["w"]) / 2 for i in range(14)]
    cur.y = ysk + ns["h"] + 0.9 + 0.6
    gs = cur.bands(c, ["idet"])
    kinds = "D" + "MSRRSM" * 2 + "D"
    for x, k in zip(xs_s, kinds):
        if k == "D":
            mos(c, cells, "pd_ns", x, ysk, False, None, None, sw, gs, dummy=True)
            dummy_tie(c, x + 0.02, x + ns["w"] - 0.02, ysk + 0.3, ysk + ns["h"] - 0.3)
            continue
        drain = {"M": "idet", "S": "det", "R": "rep"}[k]
        mos(c, cells, "pd_ns", x, ysk, False, ["gnd", drain], "idet", sw, gs)
    # switches in the sinks' free Metal2 columns (inside units 3, 4, 7, 9, 10)
    nk, n4, n1 = INFO["pd_nk"], INFO["pd_n4"], INFO["pd_n1"]
    mid = lambda i, w: xs_s[i] + (ns["w"] - w) / 2  # noqa: E731
    xk = mid(3, nk["w"])
    xw = mid(4, n4["w"])
    mos(c, cells, "pd_nk", xk, yw, True, ["det", "vdb"], "det_en_b", sw, gw)
    mos(c, cells, "pd_n4", xw, yw, True, ["det", "gnd"], "wk", sw, gw)
    mos(c, cells, "pd_nk", -xk - nk["w"], yw, True, ["vdb", "rep"], "det_en_b", sw, gw)
    mos(c, cells, "pd_n4", -xw - n4["w"], yw, True, ["gnd", "rep"], "wk", sw, gw)
    mos(c, cells, "pd_n1", mid(7, n1["w"]), yw, True, ["idet", "gnd"], "det_en_b", sw, gw)
    ys["W"], ys["S"] = yw, ysk

    # --- A, B: followers and replica
    A, B = pattern_rows()
    xs = [-P * 26 + P * i + (P - nf["w"]) / 2 for i in range(52)]
    for name, row in (("A", A), ("B", B)):
        cur.stripe(c)
        # the gate lines: gp and gn at the group's ends, each beside its own side's replica
        # line (grp, grn: held by their 1.4 pF), not beside each other (antiphase); 1.2 um apart
        g = cur.bands(c, ["gp", "grp", "grn", "gn"], gap=GG)
        GEOM["g" + name] = g
        y0 = cur.row(1.5)
        cur.y = y0 + nf["h"] + 0.6
        sd = cur.bands(c, ["vdf", "det", "rep"])
        GEOM["sd" + name] = sd
        ys[name] = y0
        gate = {"fp": "gp", "fn": "gn", "rp": "grp", "rn": "grn"}
        src = {"fp": "det", "fn": "det", "rp": "rep", "rn": "rep"}
        for x, k in zip(xs, row):
            if k == "D":
                mos(c, cells, "pd_nf", x, y0, True, None, None, sd, g, dummy=True)
                continue
            mos(c, cells, "pd_nf", x, y0, True, ["vdf", src[k]], gate[k], sd, g)
        for lo, hi in ((0, 2 if row[1] == "D" else 1), (51 if row[50] != "D" else 50, 52)):
            dummy_tie(c, xs[lo] + 0.02, xs[hi - 1] + nf["w"] - 0.02, y0 + 0.5, y0 + nf["h"] - 0.5)
    # --- K: kick-cancel units
    cur.stripe(c)
    gk = cur.bands(c, ["vdb", "vr2"])
    yk = cur.row(1.5)
    cur.y = yk + nf["h"] + 0.6
    kp = cur.bands(c, ["vax", "vref", "vdf", "vdd"])
    K = pattern_k()
    for x, k in zip(xs, K):
        if k == "D":
            mos(c, cells, "pd_nf", x, yk, True, None, None, kp, gk, dummy=True)
            continue
        mos(c, cells, "pd_nf", x, yk, True, ["vax", "vax"], {"Y": "vdb", "Z": "vr2"}[k], kp, gk)
    nd_l = K.index("Y") if K.index("Y") < K.index("Z") else K.index("Z")
    dummy_tie(c, xs[0] + 0.02, xs[nd_l - 1] + nf["w"] - 0.02, yk + 0.5, yk + nf["h"] - 0.5)
    last = max(i for i, k in enumerate(K) if k != "D")
    dummy_tie(c, xs[last + 1] + 0.02, xs[51] + nf["w"] - 0.02, yk + 0.5, yk + nf["h"] - 0.5)
    ys["K"] = yk

    # --- P: header and vax switches, strips down, gates up
    yp = cur.row(0.6)
    hp = max(INFO[n]["h"] for n in ("pd_ph", "pd_p1", "pd_p4", "pd_n2"))
    cur.y = yp + hp + 0.9 + 0.6
    gp_ = cur.bands(c, ["det_en", "det_en_b"])
    ph, p1, p4, n2 = INFO["pd_ph"], INFO["pd_p1"], INFO["pd_p4"], INFO["pd_n2"]
    x = xs[17]   # vax strips on K units' strap places (the same net meets the same Via2)
    mos(c, cells, "pd_ph", x, yp, False, ["vdd", "vdf", "vdd"], "det_en_b", kp, gp_)
    x1 = xs[19]
    mos(c, cells, "pd_p1", x1, yp, False, ["vax", "vdd"], "det_en", kp, gp_)
    x2 = xs[21]
    mos(c, cells, "pd_p4", x2, yp, False, ["vax", "vref"], "det_en_b", kp, gp_)
    # n-well over the PMOS and its tie (vdd) at the left
    xt = x - 3.0
    rect(c, "nw", xt - 0.6, yp - 0.6, x2 + p4["w"] + 0.6, yp + hp + 0.6)
    tap(c, xt, yp + 0.2, xt + 1.0, yp + hp - 0.2)
    rect(c, "m1", xt + 0.37, yp + 0.3, xt + 0.63, yp + hp - 0.3)
    vias(c, 0, xt + 0.37, yp + 0.3, xt + 0.63, yp + hp - 0.3, ex=0.035)
    strap_m2(c, xt + 0.37, xt + 0.63, yp + 0.3, yp + hp - 0.3, kp["vdd"])
    mos(c, cells, "pd_n2", xs[32], yp, False, ["vax", "vref"], "det_en", kp, gp_)
    ys["P"] = yp
    ys["top"] = cur.y - BG

    # --- ring R1 (substrate, gnd) around the rows
    ry0, ry1 = -1.4, cur.y + 1.4
    ring(c, -RING_IN - 1.0, ry0 - 1.0, RING_IN + 1.0, ry1 + 1.0, w=1.0, kind="p")
    ys["ring"] = (ry0 - 1.0, ry1 + 1.0)
    # the gnd band onto the ring where it crosses its sides
    lo, hi = sw["gnd"]
    for a in (-RING_IN - 1.0, RING_IN):
        rect(c, "m2", a, lo, a + 1.0, hi)
        vias(c, 0, a, lo, a + 1.0, hi, ex=0.1, ey=0.05)
        vias(c, 1, a, lo, a + 1.0, hi, ex=0.1, ey=0.05)
    label(c, "gnd", "m1", -RING_IN - 0.5, (ry0 + ry1) / 2)

    # --- Metal4 columns joining each net's bands
    cols = {}
    for side, nets in ((-1, LEFT), (1, RIGHT)):
        for i, net in enumerate(nets):
            a = COL0 + CP * i
            x0, x1 = sorted((side * a, side * (a + CW)))
            mine = [(lo, hi) for n, lo, hi in BANDS if n == net]
            y0, y1 = min(lo for lo, _ in mine), max(hi for _, hi in mine)
            cols[(side, net)] = [x0, x1, y0, y1]
            for lo, hi in mine:
                GEOM[("col_vias", net)] = vias(c, 2, x0, lo, x1, hi)
    return ys, cols


def band_of(net, near):
    """the band of net nearest y = near"""
    return min(((lo, hi) for n, lo, hi in BANDS if n == net), key=lambda b: abs(b[0] - near))


def res_v(c, cells, name, x, y, lo_band, hi_band):
    """a vertical rppd, body from (x, y); each head on Metal1, Via1 beside it and a Metal2 jog
    to a band ((lo, hi) in y, on Metal3): lo_band from the bottom head, hi_band from the top"""
    length = float(PCELLS[name][1]["l"].rstrip("u"))
    c.add(gdstk.Reference(cells[name], (x, y)))
    for (a, b), band in (((y - 1.03, y - 0.13), lo_band), ((y + length + 0.13, y + length + 1.03), hi_band)):
        rect(c, "m1", x + 0.02, a, x + 0.98, b)
        vias(c, 0, x + 0.02, a, x + 0.98, b)
        strap_m2(c, x + 0.02, x + 0.98, a, b, band)


def res_h(c, cells, name, x_right, y):
    """a horizontal rppd (turned a quarter), body from x_right - l to x_right, y .. y + 1;
    returns the heads' Metal1 boxes (left, right) drawn out 1.6 um"""
    length = float(PCELLS[name][1]["l"].rstrip("u"))
    c.add(gdstk.Reference(cells[name], (x_right, y), rotation=math.pi / 2))
    left = (x_right - length - 2.0, y + 0.02, x_right - length - 0.13, y + 0.98)
    right = (x_right + 0.13, y + 0.02, x_right + 2.0, y + 0.98)
    for b in (left, right):
        rect(c, "m1", *b)
    return left, right


def island(c, x0, y0, x1, y1, m4=None):
    """Metal5 island with TopVia1 to a TopMetal1 pad over it; m4: a Metal4 box beneath to join
    with Via4"""
    rect(c, "m5", x0, y0, x1, y1)
    rect(c, "tm1", x0, y0, x1, y1)
    n5 = vias(c, 4, x0, y0, x1, y1)
    n4 = 0
    if m4:
        rect(c, "m4", *m4)
        a, b = max(x0, m4[0]), min(x1, m4[2])
        lo, hi = max(y0, m4[1]), min(y1, m4[3])
        n4 = vias(c, 3, a, lo, b, hi)
    return n4, n5


def gnd_drop(c, x0, x1, y0, y1, plate_y):
    """a Metal5 tab from a MIM's bottom plate (gnd) at plate_y onto ring R1's side y0..y1:
    the stack Metal1..Metal5 there"""
    stack(c, 0, 4, x0, y0, x1, y1)
    rect(c, "m5", x0, min(y0, plate_y), x1, max(y1, plate_y))


def peak_det(cells):
    SHAPES.clear()
    BANDS.clear()
    GEOM.clear()
    c = gdstk.Cell("peak_det")
    ys, cols = core(c, cells)
    ring_lo, ring_hi = ys["ring"]

    def col(side, net):
        return cols[(side, net)]

    def extend(side, net, y):
        k = cols[(side, net)]
        k[2], k[3] = min(k[2], y), max(k[3], y)

    # --- the two sides' gate networks, mirror images (s = -1: p side, left; +1: n side, right)
    XCAP = 82.0                                 # the MIMs' inner edge, |x|
    for s, g, gr in ((-1, "gp", "grp"), (1, "gn", "grn")):
        def X(a, b):
            return tuple(sorted((s * a, s * b)))
        vdb_k, vr2_k = band_of("vdb", 52), band_of("vr2", 52)
        g_b, gr_b, gr_a = GEOM["gB"][g], GEOM["gB"][gr], GEOM["gA"][gr]
        # band extensions out of the columns' span
        a, b = X(XB, XCAP + 3.0)
        rect(c, "m3", a, g_b[0], b, g_b[1])
        # 2 um wide out of the columns' span, away from the group (gp is its lowest band, gn its top)
        wide = (g_b[1] - 2.0, g_b[1]) if g == "gp" else (g_b[0], g_b[0] + 2.0)
        a, b = X(XB + 0.5, XCAP + 3.0)
        rect(c, "m3", a, wide[0], b, wide[1])
        for band, reach in ((gr_b, 70.0), (vdb_k, 67.0), (vr2_k, 70.0)):
            a, b = X(XB, reach)
            rect(c, "m3", a, band[0], b, band[1])
        # Rb (g to vdb) and the replica's Rb (gr to vr2), vertical, bodies from y = 40
        xr = X(66.0, 67.0)[0]
        res_v(c, cells, "pd_rb", xr, 40.0, g_b, vdb_k)
        xr = X(69.0, 70.0)[0]
        res_v(c, cells, "pd_rbr", xr, 40.0, gr_b, vr2_k)
        # Cd: top plate the input (TopMetal1), bottom plate g (Metal5) on the g band's end
        w = 38.0
        a, b = X(XCAP, XCAP + w)
        c.add(gdstk.Reference(cells["pd_cd"], (a, 34.0)))
        pa, pb = X(XCAP + 0.5, XCAP + 3.0)
        rect(c, "m4", pa, wide[0], pb, wide[1])
        GEOM[g + "_cd_vias"] = (vias(c, 2, pa, wide[0], pb, wide[1]), vias(c, 3, pa, wide[0], pb, wide[1]))
        label(c, "inp" if s < 0 else "inn", "tm1", (a + b) / 2, 34.0 + w / 2)
        # the replica's C: top plate gr through an island beside it, bottom plate gnd to R1
        w = 30.2
        a, b = X(XCAP, XCAP + w)
        c.add(gdstk.Reference(cells["pd_cr"], (a, 2.0)))
        ia, ib = X(XCAP - 6.0, XCAP - 3.0)
        iy = (gr_a[1] - 2.5, gr_a[1] + 0.5)
        pad = (ia, gr_a[1] - 2.0, ib, gr_a[1])
        a, b = X(XB, XCAP - 3.0)
        rect(c, "m3", a, gr_a[0], b, gr_a[1])
        a, b = X(XB + 0.5, XCAP - 3.0)
        rect(c, "m3", a, gr_a[1] - 2.0, b, gr_a[1])          # 2 um wide out of the columns' span
        n3 = vias(c, 2, *pad)
        GEOM[gr + "_cr_vias"] = (n3,) + island(c, ia, iy[0], ib, iy[1], m4=pad)
        ta, tb = X(XCAP - 6.0, XCAP + 1.0)
        rect(c, "tm1", ta, iy[0], tb, iy[1])
        ga, gb = X(RING_IN, RING_IN + 1.0)
        ma, mb = X(RING_IN, XCAP + 1.0)
        rect(c, "m5", ma, 3.0, mb, 7.0)
        stack(c, 0, 4, ga, 3.0, gb, 7.0)

    # --- hold caps, mirror images above the rows: top plate det / rep from its column
    yc = ring_hi + 6.0
    for s, net in ((-1, "det"), (1, "rep")):
        def X(a, b):
            return tuple(sorted((s * a, s * b)))
        w = 38.3
        a, b = X(5.7, 5.7 + w)
        c.add(gdstk.Reference(cells["pd_ch"], (a, yc)))
        k = col(s, net)
        extend(s, net, yc + 4.5)
        ia, ib = X(COL0 - 1.0, COL0 + 2.0)
        GEOM[net + "_ch_vias"] = island(c, ia, yc + 1.5, ib, yc + 4.5, m4=(k[0], yc + 1.5, k[1], yc + 4.5))
        GEOM[net + "_ch_y"] = yc + 3.0
        ta, tb = X(5.7 + w - 1.0, COL0 + 2.0)
        rect(c, "tm1", ta, yc + 1.5, tb, yc + 4.5)
        ga, gb = X(20.0, 30.0)
        gnd_drop(c, ga, gb, ring_hi - 1.0, ring_hi, yc - 0.3)
    # vdf's decoupling (left) and the one-shot's C (right) beside them
    k = col(-1, "vdf")
    extend(-1, "vdf", yc - 1.0)
    c.add(gdstk.Reference(cells["pd_cdf"], (-80.0, yc + 2.0)))
    island(c, k[0] - 1.0, yc - 4.0, k[1] + 1.0, yc - 1.0, m4=(k[0], yc - 4.0, k[1], yc - 1.0))
    rect(c, "tm1", k[0] - 3.5, yc - 4.0, k[1] + 1.0, yc + 5.0)
    rect(c, "m5", -60.0, yc + 18.0, -44.0, yc + 21.0)     # its bottom plate to the hold cap's (gnd)
    k = col(1, "wk")
    extend(1, "wk", yc + 4.0)
    c.add(gdstk.Reference(cells["pd_ck"], (60.0, yc + 2.0)))
    vias(c, 3, k[0], yc + 2.0, k[1], yc + 4.0)
    k = col(1, "det_en")
    extend(1, "det_en", yc - 1.0)
    island(c, k[0] - 2.1, yc - 4.0, k[1], yc - 1.0, m4=(k[0], yc - 4.0, k[1], yc - 1.0))
    rect(c, "tm1", k[0] - 2.1, yc - 4.0, k[1] + 1.9, yc + 5.0)
    # one-shot's resistor, horizontal above the hold caps: wk at the right (Metal5 down to
    # Ck's bottom plate), gnd at the left (Metal5 down to the hold cap's bottom plate)
    yk = yc + 38.3 + 3.0
    left, right = res_h(c, cells, "pd_rk", 50.0, yk)
    stack(c, 0, 4, right[0] + 0.3, yk, right[2], yk + 1.0)
    rect(c, "m5", right[0] + 0.3, yk - 1.0, 63.0, yk + 1.0)
    rect(c, "m5", 61.0, yc + 10.0, 63.0, yk + 1.0)
    stack(c, 0, 4, left[0], yk, left[2] - 0.3, yk + 1.0)
    rect(c, "m5", left[0], yk - 1.0, -42.0, yk + 1.0)
    rect(c, "m5", -44.0, yc + 30.0, -42.0, yk + 1.0)

    # --- below the rows: the divider, vdb's and vr2's decoupling, the replica tap
    yd = ring_lo - 6.0 - 76.0                  # divider bodies yd .. yd + 76
    xd = [-16.5 + 2.0 * j for j in range(17)]
    for x in xd:
        c.add(gdstk.Reference(cells["pd_r76"], (x, yd)))
    top = (yd + 76.13, yd + 76.43)
    bot = (yd - 0.43, yd - 0.13)
    # chain: unit k (k = 0: Xdt) joins k + 1 at the top for even k, at the bottom for odd k
    for k in range(14):
        j = k + 1
        y0, y1 = top if k % 2 == 0 else bot
        rect(c, "m1", xd[j] + 0.02, y0, xd[j + 1] + 0.98, y1)
    # dummies (gnd at both ends) and Xdb14's free top end (gnd) up to ring R1
    for x, e in ((xd[0], -2.0), (xd[16], 2.0)):
        xa, xb = sorted((x + 0.5 + e, x + 0.5 + e * 0.75))
        rect(c, "m1", xa, bot[0], xb, ring_lo + 1.0)
        for y0, y1 in (top, bot):
            rect(c, "m1", min(xa, x + 0.02), y0, max(xb, x + 0.98), y1)
    rect(c, "m1", xd[15] + 0.02, top[0], xd[15] + 0.98, ring_lo + 1.0)
    # vdb: Xdt's and Xdb1's top ends, a stack and Metal4 up to the vdb band by the switches;
    # TopMetal1 on to Cvdb's top plate
    sx = (xd[1] + 0.02, xd[2] + 0.98)
    rect(c, "m1", sx[0], top[0], sx[1], top[0] + 2.6)
    stack(c, 0, 4, sx[0], top[0] + 0.6, sx[1], top[0] + 2.6)
    vb = band_of("vdb", 9)
    rect(c, "m4", sx[0], top[0] + 0.6, sx[0] + 1.0, vb[1])
    vias(c, 2, sx[0], vb[0], sx[0] + 1.0, vb[1])
    rect(c, "tm1", sx[0], top[0] + 0.6, sx[1], top[0] + 2.6)
    vias(c, 4, sx[0], top[0] + 0.6, sx[1], top[0] + 2.6)
    w, h = 81.6, 40.8
    ycv = top[0] - 0.4 - 2 * h - 2.0
    for y in (ycv, ycv + h + 2.0):
        c.add(gdstk.Reference(cells["pd_cvdb"], (-22.4 - w, y)))
    rect(c, "tm1", -26.0, top[0] + 0.6, sx[1], top[0] + 2.6)       # vdb on to the top plates
    rect(c, "tm1", -26.0, ycv + h - 3.0, -22.5, top[0] + 2.6)
    rect(c, "m5", -26.0, ycv + h, -23.0, ycv + h + 2.0)             # the bottom plates (gnd) joined
    gnd_drop(c, -40.0, -30.0, ring_lo, ring_lo + 1.0, ycv + 2 * h + 2.0)
    # Cvr2 on the right, top plate from vr2's column through an island
    w = 65.0
    ycr = ring_lo - 13.0 - w
    c.add(gdstk.Reference(cells["pd_cvr2"], (22.0, ycr)))
    k = col(1, "vr2")
    extend(1, "vr2", ring_lo - 12.0)
    island(c, k[0] - 1.0, ring_lo - 12.0, k[1] + 1.0, ring_lo - 9.0, m4=(k[0], ring_lo - 12.0, k[1], ring_lo - 9.0))
    rect(c, "tm1", k[0] - 1.0, ycr + w - 2.0, k[1] + 1.0, ring_lo - 9.0)
    gnd_drop(c, 30.0, 40.0, ring_lo, ring_lo + 1.0, ycr + w)
    # vref: Xdt's bottom end along Metal3 to vref's column; the replica tap Xds along the
    # bottom, vref at its right end, vr2 (the left column) at its left
    ym = (bot[0] - 4.0, bot[0] - 3.0)
    rect(c, "m1", xd[1] + 0.02, ym[0], xd[1] + 0.98, bot[1])
    stack(c, 0, 2, xd[1] + 0.02, ym[0], xd[1] + 0.98, ym[1])
    k = col(1, "vref")
    rect(c, "m3", xd[1] + 0.02, ym[0], k[1], ym[1])
    vias(c, 2, k[0], ym[0], k[1], ym[1])
    yx = ym[0] - 5.0
    extend(1, "vref", yx)
    left, right = res_h(c, cells, "pd_rds", 76.0, yx)
    stack(c, 0, 2, right[0] + 0.3, yx, right[2], yx + 1.0)
    rect(c, "m3", k[0], yx, right[2], yx + 1.0)
    vias(c, 2, k[0], yx, k[1], yx + 1.0)
    k = col(-1, "vr2")
    extend(-1, "vr2", yx)
    stack(c, 0, 2, left[0], yx, left[2] - 0.3, yx + 1.0)
    rect(c, "m3", left[0], yx, k[1], yx + 1.0)
    vias(c, 2, k[0], yx, k[1], yx + 1.0)

    # --- columns, and the ports on them
    for (side, net), (x0, x1, y0, y1) in cols.items():
        rect(c, "m4", x0, y0, x1, y1)
    for side, net in ((-1, "det"), (1, "rep"), (1, "vref"), (-1, "idet"), (1, "det_en"), (-1, "det_en_b")):
        x0, x1, y0, y1 = cols[(side, net)]
        label(c, net, "m4", (x0 + x1) / 2, (y0 + y1) / 2)
    lo, hi = band_of("vdd", 64)
    label(c, "vdd", "m3", 0.0, (lo + hi) / 2)
    # grp and grn are each other's mirror image in the schematic too: a net name (text, no
    # pin) on each, so that the extraction keeps their names
    for net in ("grp", "grn"):
        lo, hi = GEOM["gA"][net]
        c.add(gdstk.Label(net, (0.0, (lo + hi) / 2), layer=L["m3"][0], texttype=25))
    return c, ys, cols


def estimate():
    """series metal of the signal nets, from the drawn widths, lengths and via counts; each net
    with the device pins behind it (scripts/wire_series.py's generic form)"""
    A, B = pattern_rows()
    span = P * 26 - (P - INFO["pd_nf"]["w"]) / 2        # the units' outer edge, |x|
    L_row = 2 * span
    XCAP = 82.0

    def colc(side_nets, net):
        return COL0 + CP * side_nets.index(net) + CW / 2

    def band_row(net, units, lead):
        """a band fed at its end, `lead` um before the first unit, gates (or sources) evenly
        along the units' span: Metal3 r/3, and the units' own straps in parallel"""
        straps = GEOM.get(("gstrap", net), [2.0])
        r_unit = RVIA[0] + RVIA[1] + sq("m2", sum(straps) / len(straps), 0.26)
        return {"lead (Metal3)": sq("m3", lead, BW),
                "band along the units, fed at an end (Metal3, r/3)": sq("m3", L_row, BW) / 3,
                f"unit straps (Via1, Metal2, Via2) / {units}": r_unit / units}

    def column(net, length):
        n3 = GEOM[("col_vias", net)]
        return {"Via3 at both bands": 2 * RVIA[2] / n3, "column (Metal4)": sq("m4", length, CW)}

    def par(*branches):
        return 1.0 / sum(1.0 / sum(b.values()) for b in branches)
    out = {}
    for side, nets, g, gr, src in ((-1, LEFT, "gp", "grp", "det"), (1, RIGHT, "gn", "grn", "rep")):
        # follower gates: Cd's bottom plate, Via4 and Via3 down to the B band's wide end, along
        # it to the column; B's band on to the units, A's through the column
        gb, ga = GEOM["gB"][g], GEOM["gA"][g]
        cx = colc(nets, g)
        n3, n4 = GEOM[g + "_cd_vias"]
        kind = {"gp": "fp", "gn": "fn", "grp": "rp", "grn": "rn"}
        bb = band_row(g, B.count(kind[g]), cx - span)
        ba = dict(column(g, abs(gb[0] - ga[0])), **band_row(g, A.count(kind[g]), cx - span))
        parts = {"Cd's plate: Via4, Via3": RVIA[3] / n4 + RVIA[2] / n3,
                 "out to the columns (Metal3, 2 um)": sq("m3", XCAP + 1.75 - XB - 0.5, 2.0) + sq("m3", 0.5, BW),
                 "across the columns (Metal3 band)": sq("m3", XB - cx, BW),
                 "bands A and B in parallel": par(ba, bb)}
        out[g] = {"ohms": sum(parts.values()), "pins": [["sg13_lv_nmos", 2]], "parts": parts,
                  "branch A": ba, "branch B": bb}
        # replica gates: the replica C's island down to the A band's wide end, along it
        ga, gb = GEOM["gA"][gr], GEOM["gB"][gr]
        cx = colc(nets, gr)
        n3, n4, n5 = GEOM[gr + "_cr_vias"]
        ba = band_row(gr, A.count(kind[gr]), cx - span)
        bb = dict(column(gr, abs(gb[0] - ga[0])), **band_row(gr, B.count(kind[gr]), cx - span))
        parts = {"C's top plate: TopVia1, Via4, Via3": RVIA[4] / n5 + RVIA[3] / n4 + RVIA[2] / n3,
                 "out to the columns (Metal3, 2 um)": sq("m3", XCAP - 4.5 - XB - 0.5, 2.0) + sq("m3", 0.5, BW),
                 "across the columns (Metal3 band)": sq("m3", XB - cx, BW),
                 "bands A and B in parallel": par(ba, bb)}
        out[gr] = {"ohms": sum(parts.values()), "pins": [["sg13_lv_nmos", 2]], "parts": parts,
                   "branch A": ba, "branch B": bb}
        # hold cap to the followers' (replica's) sources: island, the column down to B's band,
        # A's band 15 um further
        n4, n5 = GEOM[src + "_ch_vias"]
        bb_, ba_ = GEOM["sdB"][src], GEOM["sdA"][src]
        cx = colc(nets, src)
        units = 30 if src == "det" else 19
        bb = band_row(src, units, cx - span)
        ba = dict(column(src, bb_[0] - ba_[0]), **band_row(src, units, cx - span))
        for b in (ba, bb):
            b.pop(f"unit straps (Via1, Metal2, Via2) / {units}")
            b[f"unit straps (Via1, Metal2, Via2) / {units}"] = (RVIA[0] / 12 + RVIA[1] + sq("m2", 1.5, 0.26)) / units
        parts = {"hold cap: TopVia1, Via4": RVIA[4] / n5 + RVIA[3] / n4,
                 "column down to B's band (Metal4)": sq("m4", GEOM[src + "_ch_y"] - bb_[1], CW),
                 "bands A and B in parallel": par(ba, bb)}
        out[src] = {"ohms": sum(parts.values()), "pins": [["cap_cmim", 1]], "parts": parts,
                    "branch A": ba, "branch B": bb}
    return out


def report(est):
    print("series metal resistance (ohm) from the drawn widths, lengths and via counts; sheet ohm/sq "
          + ", ".join(f"{k} {v}" for k, v in SHEET.items()) + "; ohm/via "
          + ", ".join(f"{v[0]} {r}" for v, r in zip(VIA, RVIA)))
    for net, d in est.items():
        print(f"  {net}: {d['ohms']:.2f}  (" + ", ".join(f"{k} {v:.2f}" for k, v in d["parts"].items()) + ")")
    with open("build/gds/wire_estimate_peak_det.json", "w") as f:
        json.dump({"peak_det": est}, f, indent=1)


def main():
    os.makedirs("build/gds", exist_ok=True)
    cells = load_pcells(PCELLS, "build/gds/pcells_peak_det.gds")
    for n, (pc, _) in PCELLS.items():
        if pc in ("nmos", "pmos"):
            INFO[n] = mos_info(cells[n])
    top, ys, cols = peak_det(cells)
    write(top, "build/gds/peak_det.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"peak_det: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    report(estimate())
    if "--png" in sys.argv:
        png(top, "docs/layout_peak_det.png", "layout/peak_det.py")


if __name__ == "__main__":
    main()

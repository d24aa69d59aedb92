#!/usr/bin/env python3
"""lna_in and lna_vga on IHP SG13G2: placement and wiring in gdstk.

Device geometry is the kit's KLayout PCells (library SG13_dev), one static cell for each
size in PCELLS, made by layout/kit.py, which also holds the layers and primitives.
    python layout/draw.py          build/gds/lna_in.gds, build/gds/lna_vga.gds
    python layout/draw.py --png    also generates docs/layout_lna_in.png, docs/layout_lna_vga.png
It prints the estimated series metal resistance of lna_vga's shunt legs and of lna_in's gate
lines, which the extraction (capacitance only) leaves out, and writes it to
build/gds/wire_estimate.json for scripts/wire_series.py.
"""
import json
import math
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (GRID, L, METAL, VIA, SHEET, RVIA, SHAPES, snap, rect, vias, stack,  # noqa: E402,F401
                 label, tap, ring, sq, strips, fed_line, ladder, load_pcells, png, write)
import gdstk  # noqa: E402,F401

PCELLS = {  # name: (SG13_dev PCell, parameters)
    "n4": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "p290": ("pmos", {"w": "290u", "l": "0.13u", "ng": "58"}),
    "p320": ("pmos", {"w": "320u", "l": "0.13u", "ng": "64"}),
    "p400": ("pmos", {"w": "400u", "l": "0.13u", "ng": "80"}),
    "rb3": ("rppd", {"w": "1u", "l": "3u", "b": "0"}),
    "rb6": ("rppd", {"w": "1u", "l": "6u", "b": "0"}),
    "rl0": ("rppd", {"w": "9.5u", "l": "0.64u", "b": "0"}),
    "rl1": ("rppd", {"w": "13.33u", "l": "0.54u", "b": "0"}),
    "rl2": ("rppd", {"w": "24u", "l": "0.5u", "b": "0"}),
    "rh": ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    "c51": ("cmim", {"w": "51u", "l": "51u"}),
    "c52": ("cmim", {"w": "52u", "l": "52u"}),
    "c6": ("cmim", {"w": "6u", "l": "6u"}),
}
P = 1.6  # unit pitch, 4u/0.13u 2-finger nmos

ESTIMATE = {}  # cell: estimated series metal resistance, written to build/gds/wire_estimate.json
# DC current ratings of the kit's tech LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): mA/um
# of width for the metals, mA a cut for the vias
JMAX = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "via": 0.4}
# stage 1's current a side that the drawn paths are sized for: more than stage 1 draws at the
# codes the search finds at the five corners and their seeds (bias_dac bench), less than it
# draws at the code the search finds at ss, 1.08 V, 85 C with low poly (docs/datasheet.md,
# "Trim code, range and mismatch"); each drawn path below carries half
I_SIDE_MA = 8.5
DENSITY = []  # (path, rating mA, current mA): the drawn paths of lna_in's DC current


def half_strip(wf, layers):
    """a transistor's source or drain strip with Via1 along one half of the finger (width wf):
    the far half's current runs along the strip's own Metal1 (0.16 um, as the PCell draws it)
    to the vias, then all of it along the via half's metals (0.26 um) to the end"""
    far = SHEET["m1"] / 0.16 * (wf / 2) / 4 / 3
    near = strips(*((m, 0.26) for m in layers)) * (wf / 2) * 7 / 12
    return far + near


# --- rows of 2-finger nmos units -------------------------------------------------------
# unit n4: active 0..1.32 x 0..2.0; strips (S D S) centred at 0.15 0.66 1.17; fingers at
# 0.34..0.47 and 0.85..0.98, poly -0.18..2.18
STRIPS = ((0.15, "s"), (0.66, "d"), (1.17, "s"))


def gate_pad(c, x, y0, side):
    if side == "top":
        rect(c, "poly", x + 0.34, y0 + 2.18, x + 0.98, y0 + 2.48)
        rect(c, "cont", x + 0.58, y0 + 2.25, x + 0.74, y0 + 2.41)
    else:
        rect(c, "poly", x + 0.34, y0 - 0.48, x + 0.98, y0 - 0.18)
        rect(c, "cont", x + 0.58, y0 - 0.41, x + 0.74, y0 - 0.25)


def gate_line(y0, side):
    return (y0 + 2.18, y0 + 2.58) if side == "top" else (y0 - 0.58, y0 - 0.18)


def strap(c, cx, y0, band, h=2.0, pad=0.77):
    """source or drain strip up or down on Metal2 to a Metal3 bus band (lo, hi)"""
    lo, hi = band
    a, b = (y0 + h - 0.1 - pad, y0 + h - 0.1) if lo > y0 else (y0 + 0.1, y0 + 0.1 + pad)  # vias at the far end
    rect(c, "m1", cx - 0.13, a, cx + 0.13, b)
    vias(c, 0, cx - 0.13, a, cx + 0.13, b, ex=0.035)
    rect(c, "m2", cx - 0.13, min(a, lo), cx + 0.13, max(b, hi))
    vias(c, 1, cx - 0.13, lo, cx + 0.13, hi, ex=0.035)


def dummy(c, x, y0, outer, tie_to):
    """dummy unit: gate, drain and source on one Metal1 block, tied to the ring at tie_to; the
    block stops 0.2 um inside the strips' ends, 0.38 um from the row's gate lines (Metal1, 0.4
    um) that pass above and below it (M1.e: 0.22 beside a line wider than 0.3 um over a run of
    more than 1 um); only the PCell's 0.16 um strips come to 0.18 um of them"""
    rect(c, "m1", x + 0.02, y0 + 0.2, x + 1.30, y0 + 1.8)
    if outer == "left":
        rect(c, "poly", x - 0.45, y0 + 2.18, x + 0.98, y0 + 2.48)
        rect(c, "poly", x - 0.45, y0 + 0.7, x - 0.15, y0 + 2.48)
        rect(c, "cont", x - 0.38, y0 + 0.8, x - 0.22, y0 + 0.96)
        rect(c, "m1", tie_to, y0 + 0.2, x + 0.5, y0 + 1.8)
    else:
        rect(c, "poly", x + 0.34, y0 + 2.18, x + 1.77, y0 + 2.48)
        rect(c, "poly", x + 1.47, y0 + 0.7, x + 1.77, y0 + 2.48)
        rect(c, "cont", x + 1.54, y0 + 0.8, x + 1.70, y0 + 0.96)
        rect(c, "m1", x + 0.8, y0 + 0.2, tie_to, y0 + 1.8)


def unit_x(x0, pattern, gap=0.5):
    """unit positions; p and n units side by side get 0.5 um more (less coupling)"""
    xs = [x0]
    for a, b in zip(pattern, pattern[1:]):
        xs.append(xs[-1] + P + (gap if a != b and "D" not in (a, b) else 0.0))
    return xs


def unit_row(c, unit, x0, y0, pattern, gates, bands, ring_x, xs=None):
    """pattern: D (dummy) or a side letter each unit; gates: letter -> 'top' or 'bot';
    bands: (letter, 's' or 'd') -> Metal3 band (lo, hi); xs: the units' places, if given"""
    xs = xs or unit_x(x0, pattern)
    for i, (x, ch) in enumerate(zip(xs, pattern)):
        c.add(gdstk.Reference(unit, (x, y0)))
        if ch == "D":
            dummy(c, x, y0, "left" if i == 0 else "right", ring_x[0] if i == 0 else ring_x[1])
            continue
        gate_pad(c, x, y0, gates[ch])
        for cx, role in STRIPS:
            strap(c, x + cx, y0, bands[(ch, role)])
    return xs


def band(c, net, lo, hi, x0, x1, layer="m3"):
    rect(c, layer, x0, lo, x1, hi)
    return (lo, hi)


def free_spans(boxes, y0, y1, x0, x1, space=0.21, wide=0.24, least=0.34):
    """x spans inside x0..x1 where a Metal2 island over y0..y1 keeps its space to the boxes;
    an island 0.39 um wide or more keeps 0.24 (M2.e)"""
    cuts = sorted((b[0] - space, b[2] + space) for b in boxes if b[1] < y1 + wide and b[3] > y0 - wide)
    spans, x = [], x0
    for a, b in cuts:
        if a > x:
            spans.append((x, a))
        x = max(x, b)
    spans.append((x, x1))
    out = []
    for a, b in spans:
        a, b = max(a, x0), min(b, x1)
        if b - a > 0.39:
            a, b = a + wide - space, b - (wide - space)
        a, b = math.ceil(a / GRID - 1e-6) * GRID, math.floor(b / GRID + 1e-6) * GRID
        if b - a >= least - 1e-9:
            out.append((round(a, 4), round(b, 4)))
    return out


def spread(spans, k, ok):
    """k of the spans, evenly along them: for each of k evenly spaced places the nearest span
    that ok() accepts and no earlier pick took"""
    lo, hi = spans[0][0], spans[-1][1]
    picks = []
    for j in range(k):
        at = lo + (j + 0.5) * (hi - lo) / k
        best = min((s for s in spans if ok(*s) and s not in picks), key=lambda s: abs((s[0] + s[1]) / 2 - at))
        picks.append(best)
    return sorted(picks)


def gate_taps(c, taps, straps, first, last, y_port, m1_len, k_taps):
    """lna_in's gate lines (Metal1) tapped up to straps high above them, which are fed from
    the centre by columns from the ports below the ring: gn on TopMetal1, one strap between
    the rows for both n lines; gp on TopMetal2, a strap beside each p line, so that neither
    column crosses the other net's strap on its own metal. A tap sits in a gap between the
    units' Metal2 straps that cross its line: a short Metal2 island with Via1 from the line,
    Via2 on a Metal3 pad, then Metal4 and Metal5 pads over to TopVia1 (gp: into a TopMetal1
    pad, TopVia2 up to the strap). Every tap adds about 1 fF to its gate (Magic), which the
    input match counts, so there are k_taps[net] a line, spread evenly. taps: net: [(line,
    island, Via2 rows, Metal3 pad, Metal4/5 pad, TopVia1 rows), ...], each (lo, hi) in y, the
    line nearer the port first; straps: net: [(metal, lo, hi), ...]. Returns each side's
    estimated gate path (ohm, by part)."""
    xc = (first + last) / 2
    length = last - first
    col = {"gp": ("tm2", xc - 5.0, xc - 1.0), "gn": ("tm1", xc + 1.0, xc + 5.0)}
    est = {}
    for net in ("gp", "gn"):
        metal, c0, c1 = col[net]
        rows, xs_taps = [], [c0, c1]
        for line, (i0, i1), v2, m3, m45, tv in taps[net]:
            spans = free_spans(SHAPES["m2"], i0, i1, first, last)
            if net == "gp":  # wide gaps; the TopMetal1 pads (2 um) clear of the gn column
                spans = spread(spans, k_taps[net], lambda xa, xb: xb - xa >= 1.2 and not (
                    (xa + xb) / 2 + 1.0 > col["gn"][1] - 1.64 and (xa + xb) / 2 - 1.0 < col["gn"][2] + 1.64))
            else:
                spans = spread(spans, k_taps[net], lambda xa, xb: True)
            g = 0.0
            for xa, xb in spans:
                xm = (xa + xb) / 2
                rect(c, "m2", xa, i0, xb, i1)
                n1 = vias(c, 0, xa, line[0], xb, line[1], ex=0.05, ey=0.1)
                n2 = vias(c, 1, xa, v2[0], xb, v2[1], ey=0.05)
                pa, pb = min(xa, xm - 0.31), max(xb, xm + 0.31)  # Metal3..5 pads, 0.62 at least
                rect(c, "m3", pa, m3[0], pb, m3[1])
                rect(c, "m4", pa, m45[0], pb, m45[1])
                rect(c, "m5", pa, m45[0], pb, m45[1])
                n3 = vias_between(c, 2, (pa, m3[0], pb, m3[1]), (pa, m45[0], pb, m45[1]))
                n4 = vias(c, 3, pa, m45[0], pb, m45[1])
                r_tap = RVIA[0] / n1 + RVIA[1] / n2 + RVIA[2] / n3 + RVIA[3] / n4
                if net == "gn":  # TopVia1 into the strap
                    n5 = vias_between(c, 4, (pa, m45[0], pb, m45[1]), (first, tv[0], last, tv[1]))
                    r_tap += RVIA[4] / n5
                else:            # TopMetal1 pad, TopVia2 into the strap
                    rect(c, "tm1", xm - 1.0, tv[0], xm + 1.0, tv[1])
                    n5 = vias_between(c, 4, (pa, m45[0], pb, m45[1]), (xm - 1.0, tv[0], xm + 1.0, tv[1]))
                    n6 = vias(c, 5, xm - 1.0, tv[0], xm + 1.0, tv[1])
                    r_tap += RVIA[4] / n5 + RVIA[5] / n6
                r_tap += (m45[1] - m45[0]) / 2 * strips(("m4", pb - pa), ("m5", pb - pa))
                g += 1.0 / r_tap
                xs_taps += [xm - 1.0, xm + 1.0]
            r_m1 = sq("m1", length, line[1] - line[0])
            rows.append({"taps": 1.0 / g, "Metal1 between taps": r_m1 / (12 * len(spans) ** 2), "n": len(spans)})
        # straps over the taps' span, the column up from the port
        s_lo, s_hi = min(xs_taps), max(xs_taps)
        for m, s0, s1 in straps[net]:
            rect(c, m, s_lo, s0, s_hi, s1)
        ys = [(s0 + s1) / 2 for _, s0, s1 in straps[net]]
        rect(c, metal, c0, y_port, c1, max(s1 for _, _, s1 in straps[net]))
        label(c, net, metal, (c0 + c1) / 2, y_port + 0.5)
        s_len, at = s_hi - s_lo, (c0 + c1) / 2 - s_lo
        if net == "gn":  # one strap feeds both lines' taps
            r_strap = sq(metal, s_len, straps[net][0][2] - straps[net][0][1])
            parts = {"column (TopMetal1)": sq(metal, ys[0] - y_port, c1 - c0),
                     "strap (TopMetal1), distributed": fed_line(r_strap, s_len, at),
                     "taps and Metal1 lines": 1.0 / sum(1.0 / (r["taps"] + r["Metal1 between taps"]) for r in rows)}
            r_side = sum(parts.values())
        else:            # a strap for each line, the near one on the way to the far one
            near, far = (fed_line(sq(metal, s_len, s1 - s0), s_len, at) + r["taps"] + r["Metal1 between taps"]
                         for (_, s0, s1), r in zip(straps[net], rows))
            far += sq(metal, ys[1] - ys[0], c1 - c0)
            parts = {"column to the near strap (TopMetal2)": sq(metal, ys[0] - y_port, c1 - c0),
                     "near line: strap (distributed), taps, Metal1": near,
                     "far line: column on, strap, taps, Metal1": far}
            r_side = parts["column to the near strap (TopMetal2)"] + 1.0 / (1.0 / near + 1.0 / far)
        r_m1 = sq("m1", m1_len[net], 0.4)
        est[net] = {"ohm": r_side, "parts": parts, "taps": sum(r["n"] for r in rows),
                    "Metal1 alone, fed from its end": {"line end to end": r_m1, "side": r_m1 / 3 / 2}}
    return est


# --- lna_in -------------------------------------------------------------------------------
def lna_in(lib, cells):
    SHAPES.clear()
    DENSITY.clear()
    c = gdstk.Cell("lna_in")
    n4 = cells["n4"]
    pattern = "D" + "ABBA" * 20 + "D"  # 40 + 40, common centroid in each row
    X0 = 0.0
    xs = unit_x(X0, pattern)
    XE = xs[-1] + 1.32
    RX = (X0 - 9.0, XE + 9.0)  # ring's outer edges in x
    RY = (-17.0, 16.0)
    rin = (RX[0] + 1.0, RX[1] - 1.0)  # ring's inner edges, where the dummies tie
    bx0, bx1 = X0 - 0.5, XE + 0.5

    # bands (Metal3): d above C, x between C and I1, s between I1 and I2, x' below I2
    # p and n bands 1.8 um apart: their coupling counts twice for the differential signal
    dn, dp = band(c, "dn", 9.6, 11.0, bx0, bx1), band(c, "dp", 12.8, 14.2, bx0, bx1)
    # x bands 0.72 to 0.8 um, strapped on Metal4/5 below: the I2 row's half of a side's current
    # runs along them from the join at one end, up to 4.2 mA where the hot, slow corners land.
    # xp and xn stay 1.8 um apart: 1.4 um put 11 fF more between them, 0.4 dB of gain at tt
    xn, xp = band(c, "xn", 2.88, 3.6, bx0, XE + 4.0), band(c, "xp", 5.4, 6.2, X0 - 4.0, bx1)
    # s bands 2.2 um (0.8 apart): each carries half its side's current each way from the centre,
    # up to 4.2 mA where the hot, slow corners' searches land, against 2 mA/um on Metal3 alone
    # (gn's taps cross them on Metal4/5, so they cannot be strapped)
    sp, sn = band(c, "sp", -3.2, -1.0, bx0, bx1), band(c, "sn", -6.2, -4.0, bx0, bx1)
    for name, (lo, hi) in (("sp", sp), ("sn", sn)):
        DENSITY.append((f"{name} band: Metal3", JMAX["m3"] * (hi - lo), I_SIDE_MA / 2))
    xp2, xn2 = band(c, "xp", -10.6, -9.8, X0 - 4.0, bx1), band(c, "xn", -12.9, -12.18, bx0, XE + 4.0)

    # cascode row C: sources down to x, drains up to d, all gates on top (vcas)
    yc = 6.6
    unit_row(c, n4, X0, yc, pattern, {"A": "top", "B": "top"},
             {("A", "s"): xp, ("B", "s"): xn, ("A", "d"): dp, ("B", "d"): dn}, rin)
    # input rows I1 (drains up to x) and I2 (drains down to x'), same pattern
    y1, y2 = 0.0, -8.6
    unit_row(c, n4, X0, y1, pattern, {"A": "top", "B": "bot"},
             {("A", "s"): sp, ("B", "s"): sn, ("A", "d"): xp, ("B", "d"): xn}, rin)
    unit_row(c, n4, X0, y2, pattern, {"A": "bot", "B": "top"},
             {("A", "s"): sp, ("B", "s"): sn, ("A", "d"): xp2, ("B", "d"): xn2}, rin)
    first, last = xs[1], xs[-2] + 1.32

    # gate lines (Metal1) and their exits (Metal2 columns)
    gpx, gnx, vcx = X0 - 2.6, XE + 2.2, X0 - 1.5  # columns' left edges, 0.4 wide
    lo, hi = gate_line(yc, "top")
    rect(c, "m1", vcx - 0.1, lo, last, hi)
    vias(c, 0, vcx, lo, vcx + 0.4, hi, ex=0.06, ey=0.06)
    for y0, side, col, left in ((y1, "top", gpx, True), (y2, "bot", gpx, True),
                                (y1, "bot", gnx, False), (y2, "top", gnx, False)):
        lo, hi = gate_line(y0, side)
        if left:
            rect(c, "m1", col - 0.1, lo, last, hi)
        else:
            rect(c, "m1", first, lo, col + 0.5, hi)
        vias(c, 0, col, lo, col + 0.4, hi)
    ylo_g, yhi_g = gate_line(y2, "bot")[0], gate_line(y1, "top")[1]
    rect(c, "m2", gpx, ylo_g, gpx + 0.4, yhi_g)
    rect(c, "m2", gnx, gate_line(y2, "top")[0], gnx + 0.4, gate_line(y1, "bot")[1])
    # taps from the lines up to straps high above, fed from the centre (ports gp, gn below the
    # ring): gn strap (TopMetal1) between the rows' s bands, gp straps (TopMetal2) over the rows,
    # each tap's TopMetal1 pad 2.2 um from the gn strap
    gns = (-4.6, -2.4)  # over the s bands' inner edges
    ESTIMATE["lna_in"] = gate_taps(c, {
        "gp": [(gate_line(y2, "bot"), (y2 - 0.6, y2 - 0.16), (y2 - 0.6, y2 - 0.16), (y2 - 0.62, y2 + 0.65),
                (y2 - 0.62, y2 + 1.45), (y2 - 0.7, y2 + 1.8)),
               (gate_line(y1, "top"), (y1 + 2.16, y1 + 2.6), (y1 + 2.16, y1 + 2.6), (y1 + 1.3, y1 + 2.62),
                (y1 + 0.52, y1 + 2.62), (y1 + 0.2, y1 + 2.7))],
        "gn": [(gate_line(y2, "top"), (y2 + 1.3, y2 + 2.58), (y2 + 1.3, y2 + 2.1), (y2 + 1.3, sn[0] - 0.24),
                (y2 + 1.7, gns[0] + 0.98), gns),
               (gate_line(y1, "bot"), (y1 - 0.6, y1 - 0.16), (y1 - 0.6, y1 - 0.16), (sp[1] + 0.24, y1 - 0.14),
                (gns[1] - 0.98, y1 - 0.14), gns)]},
        {"gp": [("tm2", y2 - 0.9, y2 + 1.5), ("tm2", y1 + 0.4, y1 + 3.0)],
         "gn": [("tm1", gns[0], gns[1])]},
        first, last, RY[0] - 3.0, {"gp": last - gpx + 0.1, "gn": gnx + 0.5 - first},
        # taps a line: 12 and 16 gave 0.49 / 1.05 ohm but 135 / 147 fF on the gates and Sdd11
        # -8.54 dB; 4 and 4 gave 1.39 / 3.76 ohm, 108 / 112 fF and -9.53 dB, and the same noise
        # figure within 0.02 dB (rf at tt): the taps' capacitance costs the match more than
        # their resistance costs noise. gn's taps are the longer way up, so it has more
        {"gp": 4, "gn": 8})

    # Current density (the kit's LEF, DC: 2 mA/um in Metal3..5, 0.4 mA a Via3 or Via4 cut):
    # a side carries 4.8 mA at tt and is drawn for I_SIDE_MA (its comment above).
    # x joins at the ends (xp on the left, xn on the right) carry the I2 row's half of it:
    # Metal4 and Metal5 2.6 um wide, on Metal3 pads 1.8 um tall at both bands' ends, 20 Via3
    # and 20 Via4 cuts each (8 mA), clear of the gate-bias resistors' Metal3/4 pads
    for (b1, b2), (a, b) in (((xp, xp2), (X0 - 5.7, X0 - 3.1)), ((xn, xn2), (XE + 3.1, XE + 5.7))):
        pads = ((b1[1] - 1.8, b1[1]), (b2[0], b2[0] + 1.8)) if b1[0] > b2[0] else \
            ((b1[0], b1[0] + 1.8), (b2[1] - 1.8, b2[1]))
        cuts = []
        for (lo, hi), bnd in zip(pads, (b1, b2)):
            rect(c, "m3", a, lo, b, hi)
            rect(c, "m3", min(a, bx0), bnd[0], max(b, bx1), bnd[1])
            cuts.append(min(vias(c, 2, a, lo, b, hi, ex=0.1, ey=0.1), vias(c, 3, a, lo, b, hi, ex=0.1, ey=0.1)))
        for m in ("m4", "m5"):
            rect(c, m, a, min(b1[0], b2[0]), b, max(b1[1], b2[1]))
        side = "xp" if a < 0 else "xn"
        DENSITY.append((f"{side} join: Via3 and Via4 cuts at a pad (least of four)", JMAX["via"] * min(cuts), I_SIDE_MA / 2))
        DENSITY.append((f"{side} join: Metal4 + Metal5", (JMAX["m4"] + JMAX["m5"]) * (b - a), I_SIDE_MA / 2))
    # the x bands strapped on Metal4 and Metal5 along the row, Via3 and Via4 along them: three
    # metals in parallel (the s bands stay on Metal3 alone: gn's taps cross them on Metal4/5)
    for (lo, hi), name in zip((xn, xp, xp2, xn2), ("xn", "xp", "xp (I2)", "xn (I2)")):
        DENSITY.append((f"{name} band: Metal3 + Metal4 + Metal5", (JMAX["m3"] + JMAX["m4"] + JMAX["m5"]) * (hi - lo), I_SIDE_MA / 2))
        for m in ("m4", "m5"):
            rect(c, m, bx0, lo, bx1, hi)
        vias(c, 2, bx0, lo, bx1, hi, ex=0.1, ey=0.1)
        vias(c, 3, bx0, lo, bx1, hi, ex=0.1, ey=0.1)
    # the d bands on Metal4 alone: each Metal5 strip added about 5 fF to its drain, which
    # detunes stage 1's tank
    for (lo, hi), name in zip((dn, dp), ("dn", "dp")):
        DENSITY.append((f"{name} band: Metal3 + Metal4", (JMAX["m3"] + JMAX["m4"]) * (hi - lo), I_SIDE_MA / 2))
        rect(c, "m4", bx0, lo, bx1, hi)
        vias(c, 2, bx0, lo, bx1, hi, ex=0.1, ey=0.1)

    # gate-bias resistors, 3 squares rppd: top pad to the gate column, bottom pad to vb
    rb = cells["rb3"]
    vb = (-15.2, -14.0)
    for xr, col in ((X0 - 7.0, gpx), (XE + 6.0, gnx)):
        yr = -5.6
        c.add(gdstk.Reference(rb, (xr, yr)))
        pt = (yr + 3.13, yr + 3.43)
        stack(c, 0, 1, xr + 0.02, pt[0], xr + 0.98, pt[1] + 0.1)
        rect(c, "m2", min(xr, col), pt[0], max(xr + 0.98, col + 0.4), pt[1] + 0.1)
        pb = (yr - 0.43, yr - 0.13)
        stack(c, 0, 3, xr + 0.02, pb[0], xr + 0.98, pb[1])
        rect(c, "m4", xr + 0.02, vb[0], xr + 0.98, pb[1])
    rect(c, "m4", X0 - 7.0, vb[0], XE + 7.0, vb[1])
    label(c, "vb", "m4", (X0 + XE) / 2, sum(vb) / 2)

    # guard ring, substrate ties: gnd
    ring(c, RX[0], RY[0], RX[1], RY[1], w=1.0, kind="p")
    label(c, "gnd", "m1", RX[0] + 0.5, 0.0)
    for net, (lo, hi) in (("sp", sp), ("sn", sn), ("dp", dp), ("dn", dn)):
        label(c, net, "m3", (X0 + XE) / 2, (lo + hi) / 2)

    # vcas decoupling MIM above the ring: top plate (TopMetal1) vcas, bottom (Metal5) gnd
    cm = cells["c51"]
    xm, ym = (X0 + XE) / 2 - 25.5, RY[1] + 4.0
    c.add(gdstk.Reference(cm, (xm, ym)))
    rect(c, "m5", xm + 5.0, RY[1] - 1.0, xm + 46.0, ym)
    stack(c, 0, 4, xm + 5.0, RY[1] - 1.0, xm + 46.0, RY[1])
    # vcas column up through the ring, stack to TopMetal1, onto the top plate
    rect(c, "m2", vcx, gate_line(yc, "top")[0], vcx + 0.4, RY[1] + 2.0)
    sx = vcx - 1.3
    stack(c, 1, 5, sx, RY[1] + 2.0, sx + 3.0, RY[1] + 5.0)
    rect(c, "tm1", sx, RY[1] + 3.0, xm + 10.0, RY[1] + 5.0)
    rect(c, "tm1", xm + 2.0, RY[1] + 3.0, xm + 10.0, ym + 10.0)
    label(c, "vcas", "m2", vcx + 0.2, RY[1] + 1.0)
    # vdd: not used inside this block (no device connects to it)
    rect(c, "m3", RX[1] - 3.0, RY[1] + 2.0, RX[1] - 1.0, RY[1] + 4.0)
    label(c, "vdd", "m3", RX[1] - 2.0, RY[1] + 3.0)
    return c


# --- lna_vga ------------------------------------------------------------------------------
LEGS = (("p290", "rl0"), ("p320", "rl1"), ("p400", "rl2"))  # switch and resistor (PCELLS), legs 0, 1, 2
CS = "c52"      # the legs' MIM (Cs)
GAP = 4.0       # between the rows' MIMs
H_MID = 8.0     # via stack on the leg resistor's mid contact: taller adds its Metal1's capacitance
                # to the substrate at mid more than it takes off (ladder())
BUS = 10.0      # vdd buses (TopMetal1, TopMetal2) above and below the rows, joining the two sides'
                # vdd trunks: away from the x trunks and the MIMs' top plates (x)


def um(v):
    return float(v.rstrip("u"))


def leg_sizes(cells, pc, rc):
    """a leg as drawn: switch active width, finger width, fingers; resistor w and l"""
    act = [p.bounding_box() for p in cells[pc].polygons if (p.layer, p.datatype) == L["act"]]
    wp = max(b[1][0] for b in act) - min(b[0][0] for b in act)
    ng = int(PCELLS[pc][1]["ng"])
    return wp, um(PCELLS[pc][1]["w"]) / ng, ng, um(PCELLS[rc][1]["w"]), um(PCELLS[rc][1]["l"])


def vias_between(c, k, lo, hi):
    """vias of level k where the lower metal's box lo and the upper metal's box hi overlap,
    inside both by their enclosures"""
    el, eh = {4: (0.1, 0.42), 5: (0.5, 0.5)}.get(k, (0.05, 0.05))
    x0, y0 = max(lo[0] + el, hi[0] + eh), max(lo[1] + el, hi[1] + eh)
    x1, y1 = min(lo[2] - el, hi[2] - eh), min(lo[3] - el, hi[3] - eh)
    e = VIA[k][4] if k >= 4 else 0.0
    return vias(c, k, x0 - e, y0 - e, x1 + e, y1 + e, ex=0.0, ey=0.0)


def leg_side(c, cells, s, RX1, rows, sh_bus, gnd_bus, vdd_bus, y_strap):
    """one side's three shunt legs (s = +1: n side, right; s = -1: p side, left, mirrored).
    rows: each leg row's base y (a gap, then its MIM); sh_bus, gnd_bus, vdd_bus: the buses'
    (lo, hi), vdd_bus both of them; y_strap: where the pair's x strap meets this side's x
    trunk. Returns each leg's estimated series metal (ohm, by part) and the side's outer x."""
    def R(layer, x0, y0, x1, y1):
        rect(c, layer, s * x0, y0, s * x1, y1)

    def box(x0, x1):
        return sorted((s * x0, s * x1))

    def ST(lo, hi, x0, y0, x1, y1):
        a, b = box(x0, x1)
        return stack(c, lo, hi, a, y0, b, y1)

    def V(k, x0, y0, x1, y1, **kw):
        a, b = box(x0, x1)
        return vias(c, k, a, y0, b, y1, **kw)

    def REF(name, x, y):
        if s > 0:
            c.add(gdstk.Reference(cells[name], (x, y)))
        else:  # mirror image about the pair's axis
            c.add(gdstk.Reference(cells[name], (-x, y), rotation=math.pi, x_reflection=True))

    MW = um(PCELLS[CS][1]["w"])
    XM = RX1 + 7.5                 # the legs' MIMs (Cs), one column
    XT = XM + 1.0                  # x trunk (TopMetal1) XT - 4 .. XT, on the MIMs' top plates
    XL = XM + MW + 1.6             # vdd plates from here (1 um from the MIMs' Metal5)
    px = XL + 1.6                  # switches
    sizes = [leg_sizes(cells, pc, rc) for pc, rc in LEGS]
    XR = px + max(max(wp, wr) for wp, _, _, wr, _ in sizes) + 7.5
    XC = [XR + 4.0, XR + 2.0, XR]  # sh0, sh1, sh2 columns (Metal4, 1 um)
    XP1 = XR + 7.0                 # substrate ring's outer edge
    y_top = rows[0] + GAP + MW
    R("tm1", XT - 4.0, rows[-1] + GAP + 1.0, XT, y_top - 1.0)
    est = []
    for k, ((pc, rc), (wp, wf, ng, wr, lr), y0) in enumerate(zip(LEGS, sizes, rows)):
        g0 = y0 + 1.0                      # vdd plate's bottom
        py = y0 + 11.0                     # switch, active py .. py + wf
        vtop = py - 0.25                   # vdd plate's top, 0.25 below the drain straps
        ry = py + wf + 2.0                 # leg resistor, 1 um above the switch's n-well
        xr, xh = px, px + max(wp, wr) + 2.5   # leg resistor, hold
        xv = xh + 2.0                      # the hold's vdd line (Metal3) down to the vdd plate
        # Cs: top plate (TopMetal1) on the x trunk, bottom plate (Metal5) mid
        REF(CS, XM, y0 + GAP)
        # vdd plate under the switch, Metal2..TopMetal2, its top metals on to the vdd trunk
        nv = ST(1, 6, XL, g0, xv + 1.0, vtop)
        for m in ("tm1", "tm2"):
            R(m, xv + 1.0, g0, XR - 1.0, vtop)
        # n-well tie under the switch (vdd)
        tap_box = box(px - 0.5, px + wp + 0.5)
        tap(c, tap_box[0], py - 2.4, tap_box[1], py - 1.4)
        V(0, px - 0.5, py - 2.4, px + wp + 0.5, py - 1.4)
        R("nw", px - 0.9, py - 2.8, px + wp + 1.6, py + wf + 0.31)
        # switch; gate: poly bar under the fingers, Metal1 line, out at the right on Metal4 to its sh column
        REF(pc, px, py)
        R("poly", px + 0.34, py - 0.62, px + wp + 1.4, py - 0.18)
        for j in range(int((wp + 1.4 - 0.42 - 0.16 - 0.07) // 0.36) + 1):
            x = px + 0.42 + j * 0.36
            R("cont", x, py - 0.54, x + 0.16, py - 0.38)
        R("m1", px + 0.3, py - 0.62, px + wp + 1.4, py - 0.30)
        R("m1", px + wp + 0.4, py - 0.62, px + wp + 1.4, py + 2.0)
        ST(0, 3, px + wp + 0.4, py + 0.4, px + wp + 1.4, py + 2.0)
        R("m4", px + wp + 0.4, py + 0.4, XC[k] + 1.0, py + 2.0)
        R("m4", XC[k], sh_bus[k][0], XC[k] + 1.0, py + 2.0)
        V(2, XC[k], sh_bus[k][0], XC[k] + 1.0, sh_bus[k][1])
        # strips: sources take Via1 along the finger's lower half and Metal2 down into the vdd
        # plate, drains along the upper half and Metal1 and Metal2 up into the inner plate; the
        # halves keep a drain's Metal2 from running beside a source's (the off leg's capacitance)
        n_s = n_d = 0
        for i in range(ng + 1):
            cx = px + 0.15 + 0.51 * i
            if i % 2 == 0:
                a, b = py, py + wf / 2 - 0.1
                R("m1", cx - 0.13, a, cx + 0.13, b)
                R("m2", cx - 0.13, vtop, cx + 0.13, b)
                n_s += 1
            else:
                a, b = py + wf / 2 + 0.1, py + wf
                R("m1", cx - 0.13, a, cx + 0.13, py + wf + 0.25)
                R("m2", cx - 0.13, a, cx + 0.13, py + wf + 0.25)
                n_d += 1
            nv1 = V(0, cx - 0.13, a, cx + 0.13, b, ex=0.035, ey=0.05)
        # inner: Metal1 and Metal2 plate from the drains to the resistor's bottom contact and the hold
        i0, i1 = py + wf + 0.25, ry - 0.13
        ST(0, 1, px - 0.5, i0, px + max(wp, wr) + 0.5, i1)
        R("m1", px + max(wp, wr) + 0.5, ry - 0.6, xh + 0.7, i1)
        # leg resistor (rppd): bottom contact inner, top contact mid; mid: via stack to Metal5
        # and a Metal5 tab to the MIM's bottom plate
        REF(rc, xr, ry)
        m0, m1 = ry + lr + 0.6, min(ry + lr + 0.6 + H_MID, y0 + GAP + MW - 2.0)
        R("m1", xr + 0.02, ry + lr + 0.13, xr + wr - 0.02, m0)
        nm = ST(0, 4, xr + 0.02, m0, xr + wr - 0.02, m1)
        R("m5", XM + MW, m0, xr + wr - 0.02, m0 + max(H_MID, 16.0))  # tab taller than the stack (little capacitance on Metal5)
        # hold (rhigh): bottom contact inner, top contact on a Metal3 line down to the vdd plate
        REF("rh", xh, ry)
        R("m1", xh - 0.2, ry + 20.15, xh + 0.7, ry + 22.0)
        ST(0, 2, xh - 0.2, ry + 20.6, xh + 0.7, ry + 22.0)
        R("m3", xh - 0.2, ry + 20.6, xv + 1.0, ry + 22.0)
        R("m3", xv, vtop - 1.0, xv + 1.0, ry + 22.0)
        if k == 0 and s > 0:
            label(c, "vdd", "m3", XL + 1.0, (g0 + vtop) / 2)

        # series metal of this leg
        ym0, ym1 = y0 + GAP, y0 + GAP + MW
        lo, hi = (y_strap, ym0) if y_strap < ym0 else (ym1, y_strap) if y_strap > ym1 else (ym0, ym0)
        d_gap = sum(max(0.0, min(hi, r + GAP) - max(lo, r)) for r in rows)
        w_trunk = 4.0
        y_v = (g0 + vtop) / 2
        d_bus = min(abs(y_v - vdd_bus[0][1]), abs(vdd_bus[1][0] - y_v))
        pw, ph = xv + 1.0 - XL, vtop - g0
        mw, mh = wr - 0.04, m1 - m0
        r = {
            "x trunk to this MIM (TopMetal1)": sq("tm1", hi - lo - d_gap, w_trunk + MW) + sq("tm1", d_gap, w_trunk),
            "mid: Metal5 tab": sq("m5", xr + wr / 2 - (XM + MW + 0.6), max(H_MID, 16.0)),
            "mid: via stack Metal1..5": sq("m1", m0 - (ry + lr + 0.13), mw) + ladder(
                mw, mh, [SHEET[m] for m in METAL[:4]], [RVIA[j] * mw * mh / n for j, n in enumerate(nm)]),
            "inner: Metal1 plate": sq("m1", i1 - i0, wr),
            "drain strips (Via1, Metal1+2)": (RVIA[0] / nv1 + half_strip(wf, ("m1", "m2"))
                                              + sq("m1", 0.25, 0.26) / 2) / n_d,
            "source strips (Via1, Metal2)": (RVIA[0] / nv1 + half_strip(wf, ("m2",))
                                             + sq("m2", py - vtop, 0.26)) / n_s,
            "vdd: via stack Metal2..TopMetal2": ladder(
                wp, ph, [SHEET[m] for m in METAL[1:6]], [RVIA[j + 1] * pw * ph / n for j, n in enumerate(nv)]),
            "vdd: plate to the trunk (TopMetal1+2)": (XR - 4.0 - (px + wp / 2)) * strips(("tm1", ph), ("tm2", ph)),
            "vdd: trunk to the nearer bus (TopMetal1+2)": d_bus * strips(("tm1", 6.0), ("tm2", 6.0)),
            "vdd: bus to the axis (TopMetal1+2)": (XR - 4.0) * strips(("tm1", BUS), ("tm2", BUS)),
        }
        est.append(r)
    # vdd trunk (TopMetal1, TopMetal2) joining the rows' vdd plates and the buses, beside the sh columns
    for m in ("tm1", "tm2"):
        R(m, XR - 7.0, vdd_bus[0][0], XR - 1.0, vdd_bus[1][1])
    # substrate ring around the legs (clear of the MIMs' bottom plates), tied to the gnd bus below
    a, b = box(XL - 0.9, XP1)
    ring(c, a, rows[-1] - 1.5, b, y_top + 1.5, w=1.0, kind="p")
    R("m1", XL + 18.0, gnd_bus[0], XL + 21.0, rows[-1] - 0.5)
    return est, XP1


def lna_vga(lib, cells):
    SHAPES.clear()
    c = gdstk.Cell("lna_vga")
    n4 = cells["n4"]
    pat_i = "D" + "ABBA" * 15 + "D"  # 30 + 30 input units, common centroid
    xs = unit_x(0.0, pat_i)
    half = (xs[-1] + 1.32) / 2
    xs = [snap(x - half) for x in xs]
    X0, XE = xs[0], xs[-1] + 1.32
    xs_c = xs[18:44]                   # 12 + 12 cascode units on the input units' grid
    pat_c = "D" + "ABBA" * 6 + "D"
    RX, RY = (X0 - 9.0, XE + 9.0), (-3.0, 20.0)
    rin = (RX[0] + 1.0, RX[1] - 1.0)
    bx0, bx1 = X0 - 0.5, XE + 0.5
    cx0, cx1 = xs_c[0] - 0.5, xs_c[-1] + 1.32 + 0.5

    # bands (Metal3): gnd over the ring's bottom side, x between the rows, d above the cascodes
    gnd = band(c, "gnd", -3.0, -1.0, bx0, bx1)
    stack(c, 0, 1, bx0, -3.0, bx1, -2.0)
    xn = band(c, "xn", 3.0, 3.9, bx0, bx1)
    xp = band(c, "xp", 5.7, 6.6, bx0, bx1)
    yc = 7.2
    dn, dp = band(c, "dn", yc + 3.0, yc + 4.4, cx0, cx1), band(c, "dp", yc + 6.2, yc + 7.6, cx0, cx1)

    # input row (A = p side gates on top, B = n side at the bottom), cascode row above
    unit_row(c, n4, X0, 0.0, pat_i, {"A": "top", "B": "bot"},
             {("A", "s"): gnd, ("B", "s"): gnd, ("A", "d"): xp, ("B", "d"): xn}, rin, xs=xs)
    unit_row(c, n4, X0, yc, pat_c, {"A": "top", "B": "top"},
             {("A", "s"): xp, ("B", "s"): xn, ("A", "d"): dp, ("B", "d"): dn}, rin, xs=xs_c)
    first, last = xs[1], xs[-2] + 1.32

    # input gate lines (Metal1) and columns (Metal2) to the bias resistors
    gpx, gnx = X0 - 2.6, XE + 2.2
    lo, hi = gate_line(0.0, "top")
    rect(c, "m1", gpx - 0.1, lo, last, hi)
    vias(c, 0, gpx, lo, gpx + 0.4, hi)
    lo, hi = gate_line(0.0, "bot")
    rect(c, "m1", first, lo, gnx + 0.5, hi)
    vias(c, 0, gnx, lo, gnx + 0.4, hi)
    # gate bias rppd 1u x 6u beside the cascodes: bottom pad to the gate column, top to vb
    rb = cells["rb6"]
    ry = 10.0
    vb = (17.0, 18.0)
    for xr, col in ((X0 - 5.5, gpx), (XE + 4.5, gnx)):
        c.add(gdstk.Reference(rb, (xr, ry)))
        stack(c, 0, 1, xr + 0.02, ry - 0.53, xr + 0.98, ry - 0.13)
        rect(c, "m2", min(xr, col), ry - 0.53, max(xr + 0.98, col + 0.4), ry - 0.13)
        rect(c, "m2", col, gate_line(0.0, "bot")[0], col + 0.4, ry - 0.13)
        stack(c, 0, 3, xr + 0.02, ry + 6.13, xr + 0.98, ry + 6.43)
        rect(c, "m4", xr + 0.02, ry + 6.13, xr + 0.98, vb[1])
    rect(c, "m4", X0 - 5.5, vb[0], XE + 5.5, vb[1])
    label(c, "vb", "m4", 0.0, sum(vb) / 2)
    label(c, "ip", "m2", gpx + 0.2, 1.0)
    label(c, "in", "m2", gnx + 0.2, 1.0)
    for net, (lo, hi) in (("dp", dp), ("dn", dn)):
        label(c, net, "m3", (cx0 + cx1) / 2, (lo + hi) / 2)

    # cascode gate line and the vcas column up to the decoupling MIM above the ring
    vcx = xs_c[0] - 1.5
    lo, hi = gate_line(yc, "top")
    rect(c, "m1", vcx - 0.1, lo, xs_c[-2] + 1.32, hi)
    vias(c, 0, vcx, lo, vcx + 0.4, hi, ex=0.06, ey=0.06)
    rect(c, "m2", vcx, lo, vcx + 0.4, RY[1] + 2.0)
    label(c, "vcas", "m2", vcx + 0.2, RY[1] + 1.0)
    cm = cells["c51"]
    xm, ym = vcx + 6.0, RY[1] + 4.0
    c.add(gdstk.Reference(cm, (xm, ym)))
    rect(c, "m5", xm + 5.0, RY[1] - 1.0, xm + 46.0, ym)
    stack(c, 0, 4, xm + 5.0, RY[1] - 1.0, xm + 46.0, RY[1])
    sx = vcx - 1.3
    stack(c, 1, 5, sx, RY[1] + 2.0, sx + 3.0, RY[1] + 5.0)
    rect(c, "tm1", sx, RY[1] + 3.0, xm + 10.0, RY[1] + 5.0)
    rect(c, "tm1", xm + 2.0, RY[1] + 3.0, xm + 10.0, ym + 10.0)

    # guard ring (gnd) around the pair
    ring(c, RX[0], RY[0], RX[1], RY[1], w=1.0, kind="p")
    label(c, "gnd", "m1", RX[0] + 0.5, 0.0)

    # neutralisation MIMs (6 x 6 um) below the ring, mirrored: ip to xn at the left, in to xp at
    # the right. The gate's column (Metal2) goes down to a stack and on to the top plate
    # (TopMetal1); the x band (Metal3) goes on past the row's end (clear of the other x's Metal4
    # and Metal5 over the band's half) and down on Metal4 to a Metal5 tab on the bottom plate
    cn = cells["c6"]
    for col, bnd, s in ((gpx, xn, -1), (gnx, xp, +1)):
        e = XE if s > 0 else -X0                 # the row's outer end, |x|

        def B(u0, u1):                           # |x| u0..u1 on this side, as (x0, x1)
            return tuple(sorted((s * u0, s * u1)))
        a, b = B(e + 0.9, e + 1.9)               # x's Metal4 column
        m3 = B(e + 0.3, e + 1.9)                 # the band on past the row's end
        rect(c, "m3", m3[0], bnd[0], m3[1], bnd[1])
        vias(c, 2, a, bnd[0], b, bnd[1])
        rect(c, "m4", a, -14.6, b, bnd[1])
        c.add(gdstk.Reference(cn, (B(e + 3.0, e + 9.0)[0], -14.0)))   # MIM at |x| e + 3 .. e + 9
        tab = B(e + 0.9, e + 3.0)                # Metal5 tab from the bottom plate to the column
        rect(c, "m5", tab[0], -14.6, tab[1], -12.6)
        vias_between(c, 3, (a, -14.6, b, -12.6), (tab[0], -14.6, tab[1], -12.6))
        # gate: column down past the ring, stack Metal2..TopMetal1, TopMetal1 onto the top plate
        rect(c, "m2", col, -5.8, col + 0.4, gate_line(0.0, "bot")[0])
        sa, sb = (col - 2.3, col + 0.4) if s < 0 else (col, col + 2.7)
        stack(c, 1, 5, sa, -5.8, sb, -4.0)
        t0, t1 = B(e + 3.5, e + 5.2)
        rect(c, "tm1", t0, -9.0, t1, -4.0)

    # x out to the legs from the row's middle, where the cascodes take their share: the units'
    # current runs along the band (Metal3) to the middle whichever way it leaves, so only the
    # strip from the middle to the trunk is in the legs' path. Each band's half toward its trunk
    # (xn right, xp left) carries Metal4 and Metal5 over it and TopMetal1, TopMetal2 strips
    # (2 um) over it and on to the trunk; the two halves do not run side by side
    XM = RX[1] + 7.5
    x_est, y_strap = {}, {}
    for net, bnd, s in (("xn", xn, +1), ("xp", xp, -1)):
        m45 = (bnd[0] - 0.1, bnd[1] + 0.1)
        t12 = ((bnd[0] + bnd[1]) / 2 - 1.0, (bnd[0] + bnd[1]) / 2 + 1.0)
        b0, b1 = sorted((s * 1.0, s * (XE + 0.5)))
        t0, t1 = sorted((s * 1.0, s * (XM + 1.0)))
        for m in ("m4", "m5"):
            rect(c, m, b0, m45[0], b1, m45[1])
        for m in ("tm1", "tm2"):
            rect(c, m, t0, t12[0], t1, t12[1])
        n3 = vias(c, 2, b0, bnd[0], b1, bnd[1])
        n4 = vias(c, 3, b0, m45[0], b1, m45[1])
        n5 = vias_between(c, 4, (b0, m45[0], b1, m45[1]), (t0, t12[0], t1, t12[1]))
        n6 = vias_between(c, 5, (t0, t12[0], t1, t12[1]), (t0, t12[0], t1, t12[1]))
        x_est[net] = {
            "Via3, Via4, TopVia1, TopVia2 over the band's half": RVIA[2] / n3 + RVIA[3] / n4 + RVIA[4] / n5 + RVIA[5] / n6,
            "middle to the trunk (TopMetal1+2)": (XM + 1.0 - 3.0 - 1.0) * strips(("tm1", 2.0), ("tm2", 2.0))}
        y_strap[net] = (t12[0] + t12[1]) / 2

    # leg rows: row 1's MIM centred on the pair, rows 0 and 2 above and below
    MW = um(PCELLS[CS][1]["w"])
    y1 = snap((RY[0] + RY[1]) / 2 - GAP - MW / 2)
    rows = [y1 + GAP + MW, y1, y1 - GAP - MW]

    # the legs, mirrored about the pair's axis; buses below: sh (Metal3), gnd (Metal1), and
    # vdd (TopMetal1, TopMetal2) below and above, where p and n legs' currents meet
    sh_bus = [(rows[-1] - 3.0, rows[-1] - 2.0), (rows[-1] - 5.0, rows[-1] - 4.0), (rows[-1] - 7.0, rows[-1] - 6.0)]
    gnd_bus = (rows[-1] - 11.0, rows[-1] - 8.0)
    y_top = rows[0] + GAP + MW
    vdd_bus = [(rows[-1] - 2.0 - BUS, rows[-1] - 2.0), (y_top + 2.5, y_top + 2.5 + BUS)]
    est_n, xo = leg_side(c, cells, +1, RX[1], rows, sh_bus, gnd_bus, vdd_bus, y_strap["xn"])
    est_p, _ = leg_side(c, cells, -1, RX[1], rows, sh_bus, gnd_bus, vdd_bus, y_strap["xp"])
    for lo, hi in vdd_bus:
        for m in ("tm1", "tm2"):
            rect(c, m, -(xo - 8.0), lo, xo - 8.0, hi)
    for k, name in enumerate(("sh0", "sh1", "sh2")):
        rect(c, "m3", -xo, sh_bus[k][0], xo, sh_bus[k][1])
        label(c, name, "m3", 0.0, sum(sh_bus[k]) / 2)
    rect(c, "m1", -xo, gnd_bus[0], xo, gnd_bus[1])
    rect(c, "m1", -1.5, gnd_bus[0], 1.5, RY[0] + 0.5)
    ESTIMATE["lna_vga"] = {"x": x_est, "legs": {"p": est_p, "n": est_n}}
    return c


def report():
    """prints the estimates and writes build/gds/wire_estimate.json (totals, and their parts)"""
    def total(d):
        return sum(v for k, v in d.items() if k != "line end to end")

    def parts(d):
        return ", ".join(f"{k} {v:.3f}" for k, v in d.items())
    print("series metal resistance (ohm) from the drawn widths, lengths and via counts; sheet ohm/sq "
          + ", ".join(f"{k} {v}" for k, v in SHEET.items()) + "; ohm/via "
          + ", ".join(f"{v[0]} {r}" for v, r in zip(VIA, RVIA)))
    vga, lin = ESTIMATE["lna_vga"], ESTIMATE["lna_in"]
    print("lna_vga x straps, shared by a side's three legs:")
    for net, d in sorted(vga["x"].items()):
        print(f"  {net}: {total(d):.3f}  ({parts(d)})")
    print("lna_vga legs, each in series with its resistor (x strap not included):")
    for k in range(len(LEGS)):
        for side in ("n", "p"):
            d = vga["legs"][side][k]
            print(f"  leg{k} {side}: {total(d):.3f}  ({parts(d)})")
    print("lna_in gate path, port to gates (each side: two Metal1 lines tapped to a strap above):")
    for net in ("gp", "gn"):
        d = lin[net]
        ref = d["Metal1 alone, fed from its end"]
        print(f"  {net}: {d['ohm']:.3f}  ({parts(d['parts'])}; {d['taps']} taps)  [Metal1 lines alone,"
              f" fed from one end: {ref['line end to end']:.1f} end to end, {ref['side']:.2f} a side]")
    out = {"lna_vga": {"x": {n: total(d) for n, d in vga["x"].items()},
                       "legs": {s: [total(d) for d in v] for s, v in vga["legs"].items()},
                       "parts": vga},
           "lna_in": {"gate": {n: lin[n]["ohm"] for n in ("gp", "gn")}, "parts": lin}}
    with open("build/gds/wire_estimate.json", "w") as f:
        json.dump(out, f, indent=1)


def density():
    """prints lna_in's DC current paths against the kit's ratings; fails if one is over"""
    print(f"lna_in DC current paths at {I_SIDE_MA} mA a side (rating from the kit's LEF, mA):")
    over = []
    for path, rating, current in DENSITY:
        print(f"  {path}: rating {rating:.2f}, current {current:.2f}" + ("  OVER" if rating < current else ""))
        if rating < current:
            over.append(path)
    if not DENSITY or over:
        sys.exit("layout/draw.py: " + ("no current paths recorded" if not DENSITY else
                                        "over the kit's current rating: " + "; ".join(over)))



def main():
    os.makedirs("build/gds", exist_ok=True)
    cells = load_pcells(PCELLS, "build/gds/pcells.gds")
    for name, make in (("lna_in", lna_in), ("lna_vga", lna_vga)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = make(lib, cells)
        write(top, f"build/gds/{name}.gds")
        if "--png" in sys.argv:  # generates docs/layout_NAME.png
            png(top, f"docs/layout_{name}.png", "layout/draw.py")
    report()
    density()


if __name__ == "__main__":
    main()
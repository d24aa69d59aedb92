#!/usr/bin/env python3
"""lna_in and lna_vga on IHP SG13G2: placement and wiring in gdstk.

Device geometry is the kit's KLayout PCells (library SG13_dev), one static cell for each
size, made by this same file run inside KLayout (the `pcells` branch at the bottom).
    python layout/draw.py          build/gds/lna_in.gds, build/gds/lna_vga.gds
    python layout/draw.py --png    also generates docs/layout_lna_in.png, docs/layout_lna_vga.png
and prints the estimated series metal resistance of lna_vga's shunt legs.
"""
import os
import subprocess
import sys

GRID = 0.005
PCELLS = {  # name: (SG13_dev PCell, parameters)
    "n4": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "p145": ("pmos", {"w": "145u", "l": "0.13u", "ng": "29"}),
    "p160": ("pmos", {"w": "160u", "l": "0.13u", "ng": "32"}),
    "p400": ("pmos", {"w": "400u", "l": "0.13u", "ng": "80"}),
    "rb3": ("rppd", {"w": "1u", "l": "3u", "b": "0"}),
    "rb6": ("rppd", {"w": "1u", "l": "6u", "b": "0"}),
    "rl0": ("rppd", {"w": "9.5u", "l": "0.6u", "b": "0"}),
    "rl1": ("rppd", {"w": "13.33u", "l": "0.5u", "b": "0"}),
    "rh": ("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    "c51": ("cmim", {"w": "51u", "l": "51u"}),
    "c52": ("cmim", {"w": "52u", "l": "52u"}),
}

if "pcells_out" in globals():  # inside klayout -r (-rd pcells_out=FILE): make the PCells
    import pya
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell("pcells")
    for k, (name, params) in enumerate(PCELLS.items()):
        pcell, p = params
        var = ly.create_cell(pcell, "SG13_dev", p)
        cell = ly.cell(ly.convert_cell_to_static(var.cell_index()))
        cell.name = name
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(k * 200000, 0)))
    ly.write(pcells_out)  # noqa: F821 (given by -rd)
    raise SystemExit(0)

import gdstk  # noqa: E402

L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0),
     "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
     "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0)}
METAL = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIA = [("v1", 0.19, 0.29), ("v2", 0.19, 0.29), ("v3", 0.19, 0.29), ("v4", 0.19, 0.29),
       ("tv1", 0.42, 0.42)]
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
RVIA = [9.0, 9.0, 9.0, 9.0, 2.2]  # ohm a via, typical (kit's Magic extraction rules)
P = 1.6  # unit pitch, 4u/0.13u 2-finger nmos

wire_r = {}  # leg name: ohms of drawn metal


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(c, layer, x0, y0, x1, y1, leg=None):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))
    if leg and layer in SHEET:  # squares along the longer side
        w, h = x1 - x0, y1 - y0
        wire_r[leg] = wire_r.get(leg, 0.0) + SHEET[layer] * max(w, h) / min(w, h)


def vias(c, k, x0, y0, x1, y1, ex=0.05, ey=0.05, leg=None):
    """via array between METAL[k] and METAL[k+1] inside a rectangle, ex/ey inset"""
    name, s, sp = VIA[k]
    if k == 4:
        ex = ey = 0.45
    nx = int((x1 - x0 - 2 * ex + sp + 1e-6) // (s + sp))
    ny = int((y1 - y0 - 2 * ey + sp + 1e-6) // (s + sp))
    assert nx > 0 and ny > 0, (name, x0, y0, x1, y1)
    ox = snap(x0 + (x1 - x0 - nx * s - (nx - 1) * sp) / 2)
    oy = snap(y0 + (y1 - y0 - ny * s - (ny - 1) * sp) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (s + sp), oy + j * (s + sp)
            rect(c, name, x, y, x + s, y + s)
    if leg:
        wire_r[leg] = wire_r.get(leg, 0.0) + RVIA[k] / (nx * ny)


def stack(c, lo, hi, x0, y0, x1, y1, leg=None):
    """metals lo..hi (0 = Metal1, 5 = TopMetal1) over a rectangle with all vias between"""
    for k in range(lo, hi + 1):
        rect(c, METAL[k], x0, y0, x1, y1)
    for k in range(lo, hi):
        vias(c, k, x0, y0, x1, y1, leg=leg)


def label(c, text, layer, x, y):
    """port: text and pin shape on the metal's pin purpose"""
    lay = L[layer][0]
    c.add(gdstk.Label(text, (x, y), layer=lay, texttype=2))
    c.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=lay, datatype=2))


def ring(c, x0, y0, x1, y1, w=1.0, kind="p"):
    """substrate (p) or n-well (n) tie ring, outer edge x0..x1, y0..y1"""
    for a, b, cc, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                        (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
        rect(c, "act", a, b, cc, d)
        rect(c, "m1", a, b, cc, d)
        nx = int((cc - a - 0.3) // 0.36)
        ny = int((d - b - 0.3) // 0.36)
        for i in range(nx):
            for j in range(ny):
                xx, yy = a + 0.15 + i * 0.36 + ((cc - a - 0.3) - nx * 0.36 + 0.2) / 2, \
                    b + 0.15 + j * 0.36 + ((d - b - 0.3) - ny * 0.36 + 0.2) / 2
                rect(c, "cont", xx, yy, xx + 0.16, yy + 0.16)
    if kind == "p":
        for a, b, cc, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                            (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            rect(c, "psd", a - 0.1, b - 0.1, cc + 0.1, d + 0.1)
    else:
        rect(c, "nw", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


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
    """dummy unit: gate, drain and source on one Metal1 block, tied to the ring at tie_to"""
    rect(c, "m1", x + 0.02, y0, x + 1.30, y0 + 2.0)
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


# --- lna_in -------------------------------------------------------------------------------
def lna_in(lib, cells):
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
    xn, xp = band(c, "xn", 3.0, 3.6, bx0, XE + 4.0), band(c, "xp", 5.4, 6.0, X0 - 4.0, bx1)
    sp, sn = band(c, "sp", -2.6, -1.0, bx0, bx1), band(c, "sn", -6.0, -4.4, bx0, bx1)
    xp2, xn2 = band(c, "xp", -10.6, -10.0, X0 - 4.0, bx1), band(c, "xn", -12.6, -12.0, bx0, XE + 4.0)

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
    label(c, "gp", "m2", gpx + 0.2, -3.0)
    label(c, "gn", "m2", gnx + 0.2, -3.0)

    # x joins (Metal4) at the ends: xp on the left, xn on the right
    for (b1, b2), (a, b) in (((xp, xp2), (X0 - 3.9, X0 - 3.1)), ((xn, xn2), (XE + 3.1, XE + 3.9))):
        rect(c, "m4", a, b2[0], b, b1[1])
        vias(c, 2, a, b1[0], b, b1[1])
        vias(c, 2, a, b2[0], b, b2[1])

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
# (PCell, width of active or body, rppd PCell, rppd w, rppd l, fingers) for legs 0, 1, 2
LEGS = (("p145", 15.09, "rl0", 9.5, 0.6, 29), ("p160", 16.62, "rl1", 13.33, 0.5, 32),
        ("p400", 41.10, "rl1", 13.33, 0.5, 80))
ROW_Y0 = (29.0, -29.0, -87.0)  # leg rows 0, 1, 2 (each 58 um: a 52 um MIM and its leg)


def vias_n(k, w, h, ex=0.05, ey=0.05):
    """number of vias that vias() puts between METAL[k] and METAL[k+1] in a w x h rectangle"""
    name, s, sp = VIA[k]
    if k == 4:
        ex = ey = 0.45
    return int((w - 2 * ex + sp + 1e-6) // (s + sp)) * int((h - 2 * ey + sp + 1e-6) // (s + sp))


def leg_side(c, cells, s, RX1, bus_y):
    """one side's three shunt legs (s = +1: n side, right; s = -1: p side, left, mirrored);
    returns each leg's estimated series metal resistance (ohm) and the side's outer x"""
    def R(layer, x0, y0, x1, y1):
        rect(c, layer, s * x0, y0, s * x1, y1)

    def ST(lo, hi, x0, y0, x1, y1):
        a, b = sorted((s * x0, s * x1))
        stack(c, lo, hi, a, y0, b, y1)

    def V(k, x0, y0, x1, y1):
        a, b = sorted((s * x0, s * x1))
        vias(c, k, a, y0, b, y1)

    def REF(name, x, y):
        if s > 0:
            c.add(gdstk.Reference(cells[name], (x, y)))
        else:  # mirror image about the pair's axis
            c.add(gdstk.Reference(cells[name], (-x, y), rotation=3.141592653589793, x_reflection=True))

    def RING(x0, y0, x1, y1, kind):
        a, b = sorted((s * x0, s * x1))
        ring(c, a, y0, b, y1, w=1.0, kind=kind)

    TX0, TX1 = RX1 + 2.0, RX1 + 6.0          # x: pad from the Metal3 band and TopMetal1 trunk
    XM = RX1 + 7.5                           # the legs' MIMs (Cs), one column
    XO = XM + 52.6 + 3.0                     # resistors, switches, holds
    XT0, XT1 = XO + 50.0, XO + 56.0          # vdd trunk, TopMetal1
    XC = [XO + 62.0, XO + 60.0, XO + 58.0]   # sh0, sh1, sh2 columns (Metal4, 1 um)
    XP1 = XO + 64.5                          # substrate ring's outer edge
    ST(2, 5, TX0, -0.5, TX1, 10.1)
    tabs = [y0 + 3.0 + 20.0 for y0 in ROW_Y0] + [y0 + 3.0 + 32.0 for y0 in ROW_Y0]
    R("tm1", TX0, min(tabs), TX1, max(tabs))
    est = []
    for k, ((pc, wp, rc, wr, lr, ng), y0) in enumerate(zip(LEGS, ROW_Y0)):
        # Cs: top plate (TopMetal1) on x through a tab from the trunk; bottom plate (Metal5) mid
        REF("c52", XM, y0 + 3.0)
        R("tm1", TX0, y0 + 23.0, XM + 10.0, y0 + 35.0)
        # switch in its n-well ring (vdd)
        py, px = y0 + 9.0, XO + 3.0
        REF(pc, px, py)
        RING(XO, py - 2.4, px + wp + 3.0, py + 8.6, "n")
        vdd_band = (y0 + 0.5, py - 1.4)
        inner_band = (py + 6.2, py + 11.0)
        for i in range(ng + 1):
            cx = s * (px + 0.15 + 0.51 * i)
            strap(c, cx, py, vdd_band if i % 2 == 0 else (py + 6.2, py + 8.4), h=5.0, pad=2.3)
        ST(0, 1, XO, py - 2.4, px + wp + 0.3, py - 1.4)       # ring side under the band
        ST(2, 4, XO, vdd_band[0], XT0 - 0.3, py - 2.6)         # band: Metal3..5 to the trunk
        R("m3", XO, vdd_band[0], XT1, vdd_band[1])
        ST(2, 5, XT0, vdd_band[0], XT1, py - 2.6)
        # gate: poly bar with contacts, Metal1 line, pad, Metal4 out to its sh column
        R("poly", px + 0.34, py + 5.18, px + wp + 1.4, py + 5.62)
        n = int((wp + 1.4 - 0.42 - 0.16 - 0.07) // 0.36) + 1
        for j in range(n):
            x = px + 0.42 + j * 0.36
            R("cont", x, py + 5.38, x + 0.16, py + 5.54)
        R("m1", px + 0.3, py + 5.3, px + wp + 1.4, py + 5.62)
        R("m1", px + wp + 0.4, py + 3.0, px + wp + 1.4, py + 5.62)
        ST(0, 3, px + wp + 0.4, py + 3.0, px + wp + 1.4, py + 4.8)
        R("m4", px + wp + 0.4, py + 3.0, XC[k] + 1.0, py + 4.8)
        R("m4", XC[k], bus_y[k][0], XC[k] + 1.0, py + 4.8)
        V(2, XC[k], bus_y[k][0], XC[k] + 1.0, bus_y[k][1])
        # leg resistor (rppd): bottom contact inner, top contact mid
        xr, ry = XO + 3.0, py + 13.0
        REF(rc, xr, ry)
        R("m1", xr + 0.02, ry - 3.4, xr + wr - 0.02, ry - 0.13)
        ST(0, 2, xr + 0.02, ry - 3.4, xr + wr - 0.02, ry - 0.6)
        R("m1", xr + 0.02, ry + lr + 0.13, xr + wr - 0.02, ry + lr + 4.4)
        ST(0, 4, xr + 0.02, ry + lr + 0.6, xr + wr - 0.02, ry + lr + 4.4)
        R("m5", XM + 52.0, ry + lr + 0.6, xr + wr - 0.02, ry + lr + 10.0)
        # hold (rhigh): bottom contact inner, top contact vdd
        xh, yh = xr + wr + 3.0, py + 13.0
        REF("rh", xh, yh)
        R("m1", xh - 0.2, yh - 2.0, xh + 0.7, yh - 0.15)
        ST(0, 2, xh - 0.2, yh - 2.0, xh + 0.7, yh - 0.6)
        R("m1", xh - 0.2, yh + 20.15, xh + 0.7, yh + 22.0)
        ST(0, 2, xh - 0.2, yh + 20.6, xh + 0.7, yh + 22.0)
        R("m3", xh - 0.2, yh + 20.6, XT1, yh + 22.0)
        ST(2, 5, XT0, yh + 20.6, XT1, yh + 22.0)
        # inner: one Metal3 plate from the drain straps to both resistors' pads
        R("m3", px - 0.5, inner_band[0], max(px + wp + 0.3, xh + 0.7), inner_band[1])
        R("m3", xr + 0.02, inner_band[0], xr + wr - 0.02, ry - 0.6)
        R("m3", xh - 0.2, inner_band[0], xh + 0.7, yh - 0.6)
        if k == 0 and s > 0:
            label(c, "vdd", "m3", XT0 - 2.0, sum(vdd_band) / 2)

        # series metal resistance of this leg (sheet and via values of SHEET and RVIA)
        sq = lambda layer, length, width: SHEET[layer] * length / width  # noqa: E731
        ystrip = (ng // 2)  # drain straps (odd strips); sources are ng // 2 + 1
        r = {}
        # shared by a side's three legs: x band to the pad, the pad's vias, half the vdd bus
        r["x band to pad (Metal3)"] = sq("m3", 1.0, 0.9) + sq("m3", TX0 - RX1 + 8.0, 4.4)
        r["x pad vias M3..TopMetal1"] = sum(RVIA[j] / vias_n(j, 4.0, 10.6) for j in (2, 3, 4))
        r["vdd bus to the axis (TopMetal1)"] = sq("tm1", XT0, 10.0)
        r["x trunk+tab (TopMetal1)"] = sq("tm1", abs(y0 + 29.0 - 4.8), 4.0) + sq("tm1", XM + 10 - TX0, 12.0)
        r["mid tab (Metal5)"] = sq("m5", xr + wr / 2 - (XM + 52.0), 9.4)
        r["mid vias M5..M1"] = sum(RVIA[j] / vias_n(j, wr - 0.04, 3.8) for j in range(4))
        r["inner vias M1..M3"] = sum(RVIA[j] / vias_n(j, wr - 0.04, 2.8) for j in range(2))
        r["inner plate (Metal3)"] = sq("m3", max(wp / 2 - wr / 2, 1.0), 4.8) / 2
        r["drain straps"] = (RVIA[0] / 5 + sq("m2", 2.0, 0.26) + RVIA[1] / 4) / ystrip
        r["source straps"] = (RVIA[0] / 5 + sq("m2", 4.0, 0.26) + RVIA[1] / 15) / (ystrip + 1)
        r["vdd band (Metal3..5)"] = sq("m3", XT0 - (px + wp / 2), py - 1.4 - vdd_band[0]) / 3
        r["vdd trunk to bus (TopMetal1)"] = sq("tm1", y0 - bus_y[3], XT1 - XT0)
        est.append(r)
    # substrate ring around the legs' devices, trunks and columns
    RING(XO - 2.5, ROW_Y0[2] + 1.5, XP1, ROW_Y0[0] + 56.5, "p")
    R("tm1", XT0, bus_y[3] - 5.0, XT1, ROW_Y0[0] + 9.0 + 13.0 + 22.0)
    R("m1", XO + 20.0, bus_y[4][0], XO + 23.0, ROW_Y0[2] + 2.0)
    return est, XP1


def lna_vga(lib, cells):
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
    # x out to the legs, 4.4 um wide outside the rows: xp to the left, xn to the right
    rect(c, "m3", XE + 1.0, -0.5, RX[1] + 6.0, 3.9)
    rect(c, "m3", bx1 - 1.0, 3.0, XE + 1.0, 3.9)
    rect(c, "m3", RX[0] - 6.0, 5.7, X0 - 1.0, 10.1)
    rect(c, "m3", X0 - 1.0, 5.7, bx0 + 1.0, 6.6)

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

    # the legs, mirrored about the pair's axis; buses below: sh (Metal3), vdd (TopMetal1), gnd (Metal1)
    bus_y = [(-99.0, -98.0), (-101.0, -100.0), (-103.0, -102.0), -90.0, (-108.0, -105.0)]
    est_n, xo = leg_side(c, cells, +1, RX[1], bus_y)
    est_p, _ = leg_side(c, cells, -1, RX[1], bus_y)
    for k, name in enumerate(("sh0", "sh1", "sh2")):
        rect(c, "m3", -xo, bus_y[k][0], xo, bus_y[k][1])
        label(c, name, "m3", 0.0, sum(bus_y[k]) / 2)
    rect(c, "tm1", -xo, bus_y[3] - 10.0, xo, bus_y[3])
    rect(c, "m1", -xo, bus_y[4][0], xo, bus_y[4][1])
    rect(c, "m1", -1.5, bus_y[4][0], 1.5, RY[0] + 0.5)
    wire_r.update({f"leg{k}": r for k, r in enumerate(est_n)})
    return c


def print_leg_r():
    """the legs' series metal resistance, one side (the other is its mirror image)"""
    print("lna_vga legs' series metal resistance (ohm), from the drawn widths and lengths;")
    print("sheet ohm/sq " + ", ".join(f"{k} {v}" for k, v in SHEET.items())
          + "; ohm/via " + ", ".join(f"{n} {r}" for (n, _, _), r in zip(VIA, RVIA)))
    print("(the x band, pad and vdd bus are shared by a side's legs; the bus's half is the")
    print(" differential current's path to the axis, where p and n return currents cancel)")
    for leg in ("leg0", "leg1", "leg2"):
        r = wire_r[leg]
        parts = ", ".join(f"{k} {v:.3f}" for k, v in r.items())
        print(f"{leg}: {sum(r.values()):.2f}  ({parts})")


def load_pcells(path):
    if not os.path.exists(path) or os.path.getmtime(path) < os.path.getmtime(__file__):
        env = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"pcells_out={path}", "-r", os.path.abspath(__file__)],
                       check=True, env=env)
    src = gdstk.read_gds(path)
    return {c.name: c for c in src.cells}


def png(cell, path):
    """a small picture of the layout (Metal1..TopMetal1, poly, active, MIM)"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    colors = {(1, 0): "#2ca02c", (5, 0): "#d62728", (8, 0): "#1f77b4", (10, 0): "#9467bd",
              (30, 0): "#17becf", (50, 0): "#bcbd22", (67, 0): "#8c564b", (126, 0): "#e377c2",
              (36, 0): "#7f7f7f", (31, 0): "#ffdd88", (128, 0): "#ff7f0e"}
    flat = cell.copy(cell.name + "_flat").flatten()
    fig, ax = plt.subplots(figsize=(8, 8 * 0.6), dpi=90)
    for key, col in colors.items():
        polys = [p.points for p in flat.polygons if (p.layer, p.datatype) == key]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=col, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = flat.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{cell.name} (layout/draw.py)")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    os.makedirs("build/gds", exist_ok=True)
    cells = load_pcells("build/gds/pcells.gds")
    for name, make in (("lna_in", lna_in), ("lna_vga", lna_vga)):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = make(lib, cells)
        lib.add(top, *top.dependencies(True))
        lib.write_gds(f"build/gds/{name}.gds")
        if "--png" in sys.argv:  # generates docs/layout_NAME.png
            png(top, f"docs/layout_{name}.png")
    print_leg_r()


if __name__ == "__main__":
    main()

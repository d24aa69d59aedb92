#!/usr/bin/env python3
"""lna_in and lna_vga on IHP SG13G2: placement and wiring in gdstk.

Device geometry is the kit's KLayout PCells (library SG13_dev), one static cell for each
size, made by this same file run inside KLayout (the `pcells` branch at the bottom).
    python layout/draw.py          build/gds/lna_in.gds
    python layout/draw.py --png    also generates docs/layout_lna_in.png
lna_vga is not drawn yet: its PCells (switches, leg resistors, MIMs) are made, not placed.
"""
import os
import subprocess
import sys

GRID = 0.005
PCELLS = {  # name: (SG13_dev PCell, parameters)
    "n4": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "p120": ("pmos", {"w": "120u", "l": "0.13u", "ng": "24"}),
    "p160": ("pmos", {"w": "160u", "l": "0.13u", "ng": "32"}),
    "p400": ("pmos", {"w": "400u", "l": "0.13u", "ng": "80"}),
    "rb3": ("rppd", {"w": "1u", "l": "3u", "b": "0"}),
    "rb6": ("rppd", {"w": "1u", "l": "6u", "b": "0"}),
    "rl0": ("rppd", {"w": "8u", "l": "0.6u", "b": "0"}),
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


def strap(c, cx, y0, band, h=2.0):
    """source or drain strip up or down on Metal2 to a Metal3 bus band (lo, hi)"""
    lo, hi = band
    a, b = (y0 + h - 0.87, y0 + h - 0.1) if lo > y0 else (y0 + 0.1, y0 + 0.87)  # vias at the far end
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


def unit_row(c, unit, x0, y0, pattern, gates, bands, ring_x):
    """pattern: D (dummy) or a side letter each unit; gates: letter -> 'top' or 'bot';
    bands: (letter, 's' or 'd') -> Metal3 band (lo, hi)"""
    xs = unit_x(x0, pattern)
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
    for name, make in (("lna_in", lna_in),):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = make(lib, cells)
        lib.add(top, *top.dependencies(True))
        lib.write_gds(f"build/gds/{name}.gds")
        if "--png" in sys.argv:  # generates docs/layout_NAME.png
            png(top, f"docs/layout_{name}.png")


if __name__ == "__main__":
    main()

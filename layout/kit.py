#!/usr/bin/env python3
"""The kit's layers, via rules and PCells, and the drawing primitives that every block's
layout script shares (layout/draw.py: lna_in and lna_vga; layout/peak_det.py;
layout/strongarm.py).

Device geometry is the kit's KLayout PCells (library SG13_dev), one static cell for each
size, made by this file run inside KLayout (the `pcells_out` branch below) from a block's
table {name: (PCell, parameters)}; load_pcells() runs it when the table or this file changed.
Rectangles go through rect(), which snaps them to the 5 nm grid and keeps them in SHAPES.
"""
import json
import os
import subprocess
import sys

GRID = 0.005

if "pcells_out" in globals():  # inside klayout -r (-rd pcells_out=FILE -rd pcells_spec=JSON)
    import pya
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    top = ly.create_cell("pcells")
    with open(pcells_spec) as f:  # noqa: F821 (given by -rd)
        table = json.load(f)
    for k, (name, (pcell, p)) in enumerate(table.items()):
        var = ly.create_cell(pcell, "SG13_dev", p)
        cell = ly.cell(ly.convert_cell_to_static(var.cell_index()))
        cell.name = name
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(k * 200000, 0)))
    ly.write(pcells_out)  # noqa: F821 (given by -rd)
    raise SystemExit(0)

import gdstk  # noqa: E402

L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nw": (31, 0),
     "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
     "tm2": (134, 0), "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
     "tv2": (133, 0)}
METAL = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# (via, size, space along x, space along y, inset): Via1..4 arrays need 0.29 one way only (V*.b1)
VIA = [("v1", 0.19, 0.29, 0.22, 0.05), ("v2", 0.19, 0.29, 0.22, 0.05), ("v3", 0.19, 0.29, 0.22, 0.05),
       ("v4", 0.19, 0.29, 0.22, 0.05), ("tv1", 0.42, 0.42, 0.42, 0.45), ("tv2", 0.9, 1.06, 1.06, 0.55)]
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
RVIA = [9.0, 9.0, 9.0, 9.0, 2.2, 1.1]  # ohm a via, typical (kit's Magic extraction rules)

SHAPES = {}  # layer: rectangles drawn in the current cell


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(c, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))
    SHAPES.setdefault(layer, []).append((x0, y0, x1, y1))


def vias(c, k, x0, y0, x1, y1, ex=None, ey=None):
    """via array between METAL[k] and METAL[k+1] inside a rectangle, ex/ey inset (TopVia1 and
    TopVia2: their metals' enclosure); returns the number of vias"""
    name, s, spx, spy, inset = VIA[k]
    ex = inset if ex is None or k >= 4 else ex
    ey = inset if ey is None or k >= 4 else ey
    nx = int((x1 - x0 - 2 * ex + spx + 1e-6) // (s + spx))
    ny = int((y1 - y0 - 2 * ey + spy + 1e-6) // (s + spy))
    assert nx > 0 and ny > 0, (name, x0, y0, x1, y1)
    ox = snap(x0 + (x1 - x0 - nx * s - (nx - 1) * spx) / 2)
    oy = snap(y0 + (y1 - y0 - ny * s - (ny - 1) * spy) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (s + spx), oy + j * (s + spy)
            rect(c, name, x, y, x + s, y + s)
    return nx * ny


def stack(c, lo, hi, x0, y0, x1, y1):
    """metals lo..hi (0 = Metal1, 6 = TopMetal2) over a rectangle with all vias between;
    returns the number of vias of each level"""
    for k in range(lo, hi + 1):
        rect(c, METAL[k], x0, y0, x1, y1)
    return [vias(c, k, x0, y0, x1, y1) for k in range(lo, hi)]


def label(c, text, layer, x, y):
    """port: text and pin shape on the metal's pin purpose"""
    lay = L[layer][0]
    c.add(gdstk.Label(text, (x, y), layer=lay, texttype=2))
    c.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=lay, datatype=2))


def tap(c, x0, y0, x1, y1):
    """tie: active, contacts and Metal1 (in an n-well: an n-well tie, else with pSD a substrate tie)"""
    rect(c, "act", x0, y0, x1, y1)
    rect(c, "m1", x0, y0, x1, y1)
    nx = int((x1 - x0 - 0.3) // 0.36)
    ny = int((y1 - y0 - 0.3) // 0.36)
    for i in range(nx):
        for j in range(ny):
            xx, yy = x0 + 0.15 + i * 0.36 + ((x1 - x0 - 0.3) - nx * 0.36 + 0.2) / 2, \
                y0 + 0.15 + j * 0.36 + ((y1 - y0 - 0.3) - ny * 0.36 + 0.2) / 2
            rect(c, "cont", xx, yy, xx + 0.16, yy + 0.16)


def ring(c, x0, y0, x1, y1, w=1.0, kind="p"):
    """substrate (p) or n-well (n) tie ring, outer edge x0..x1, y0..y1"""
    for a, b, cc, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                        (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
        tap(c, a, b, cc, d)
    if kind == "p":
        for a, b, cc, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                            (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
            rect(c, "psd", a - 0.1, b - 0.1, cc + 0.1, d + 0.1)
    else:
        rect(c, "nw", x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


# --- estimates of series metal --------------------------------------------------------------
def sq(layer, length, width):
    """ohms of a metal strip: sheet resistance times squares along the current"""
    return SHEET[layer] * length / width


def strips(*pairs):
    """ohm um (per um of length) of strips side by side: pairs of (layer, width)"""
    return 1.0 / sum(w / SHEET[m] for m, w in pairs)


def fed_line(r, length, at):
    """series resistance of a line of r ohms end to end, loaded evenly along its length and
    fed at `at` from one end: r/3 fed at an end, r/12 at the centre"""
    a, b = at, length - at
    return r * (a ** 3 + b ** 3) / (3 * length ** 3)



def ladder(width, length, sheets, rva, n=120):
    """a via stack over a width x length plate, fed along one width edge of its lowest metal
    and taken off everywhere by its top metal (taken as ideal): sheets are the ohm/sq of the
    metals below the top one, lowest first, rva the ohm um2 of the via layer above each (ohm a
    via times the area a via takes). The current climbs the first levels near the fed edge
    only, so a plate longer than about sqrt(rva / sheet) adds little. Returns ohms."""
    import numpy as np
    m, dy = len(sheets), length / n
    g = np.zeros((m * n, m * n))

    def link(a, b, gab):
        g[a, a] += gab
        g[b, b] += gab
        g[a, b] -= gab
        g[b, a] -= gab
    for i in range(m):
        for j in range(n - 1):
            link(i * n + j, i * n + j + 1, width / (sheets[i] * dy))
        for j in range(n):
            gv = width * dy / rva[i]
            if i + 1 < m:
                link(i * n + j, (i + 1) * n + j, gv)
            else:
                g[i * n + j, i * n + j] += gv
    feed = np.zeros(m * n)
    feed[0] = 1.0
    return float(np.linalg.solve(g, feed)[0])


def load_pcells(table, path):
    """the static PCells of a table {name: (SG13_dev PCell, {parameter: value})}, as gdstk
    cells by name; made by KLayout into path (a GDS file) with the table beside it as JSON,
    again whenever the table or this file changed"""
    spec = path + ".json"
    want = json.dumps(table, sort_keys=True)
    have = None
    if os.path.exists(spec):
        with open(spec) as f:
            have = f.read()
    if (have != want or not os.path.exists(path)
            or os.path.getmtime(path) < os.path.getmtime(__file__)):
        with open(spec, "w") as f:
            f.write(want)
        env = dict(os.environ, KLAYOUT_PATH=os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"pcells_out={path}", "-rd", f"pcells_spec={spec}",
                        "-r", os.path.abspath(__file__)], check=True, env=env)
    src = gdstk.read_gds(path)
    cells = {c.name: c for c in src.cells}
    missing = [n for n in table if n not in cells]
    if missing:
        sys.exit(f"layout/kit.py: KLayout made no PCell {', '.join(missing)} in {path}")
    return cells


def write(top, path):
    """a cell and all it references into one GDS file"""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(path)


def png(cell, path, script):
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
    ax.set_title(f"{cell.name} ({script})")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


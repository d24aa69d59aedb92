#!/usr/bin/env python3
"""strongarm (spice/strongarm.spice) on IHP SG13G2: placement and wiring in gdstk.

    python layout/strongarm.py          build/gds/strongarm.gds, build/gds/wire_estimate_strongarm.json
    python layout/strongarm.py --png    also docs/layout_strongarm.png

Device geometry is the kit's KLayout PCells (SG13_dev), one static cell for each size in
PCELLS, made by layout/kit.py, which also holds the layers and primitives.

Floor plan, top to bottom, mirrored about x = 0 (the block's axis of symmetry; the sp, dn, x2,
op side on the left, sn, dp, x1, on on the right):
  - the sampling caps Xcsp (left) and Xcsn (right), alike and mirrored, Xcll between them;
    bottom plates (Metal5) joined above the caps and tied down to the substrate ring (gnd)
  - row P1 (PMOS): the preamp pair, 8 + 8 segments of 20u/0.5u in ABBAABBA | tail | BAABBAAB,
    common centroid about the axis and each side the other's mirror image, one dummy segment
    at each end (all terminals on vdd); the tail, on the axis, has a gate pad at each end
  - row N (NMOS): latch inputs 4 + 4 of 4u/0.5u (two fingers each, the drain between two
    sources) in ABBA | latch tail | BAAB, a dummy at each end (all terminals on gnd); then
    outward the mirrored pairs (cross NMOS, resets, sampling switches, buffers, SR latch);
    clock and output devices at the far ends
  - row P (PMOS): the output inverter's PMOS on the axis, then outward the mirrored pairs (SR
    latch, buffers, cross PMOS, precharge); clock devices at the ends
  - row N2 (NMOS): the output inverter's NMOS on the axis, then outward the mirrored pairs (SR
    latch, buffers); clock devices at the ends
Every row has its tie strip above it (n-well tie on vdd, substrate tie on gnd) and its routing
channel below it: each source, drain and gate goes down on a Metal2 strap to its net's Metal3
track in that channel; nets in more than one channel (or at a cap) join on Metal4 columns.
The signal pairs (sp/sn, dn/dp, x2/x1, op/on) run on two tracks of equal (mirrored) extent
between two tracks of the channel's supply, a free track between any two, their straps all reach the
deeper of the two tracks, and their Metal4 columns are mirrored with no other column within
2 um: both nets of a pair have the same length, neighbours and load (other pairs: mirrored
extents on neighbouring tracks).
The series metal of the signal nets is estimated from the drawn widths, lengths and via
counts and written to build/gds/wire_estimate_strongarm.json (scripts/wire_series.py).
"""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (L, RVIA, SHAPES, snap, rect, vias, stack, label, tap, ring,  # noqa: E402
                 sq, fed_line, load_pcells, png, write)
import gdstk  # noqa: E402

PCELLS = {  # name: (SG13_dev PCell, parameters)
    "p20": ("pmos", {"w": "20u", "l": "0.5u", "ng": "4"}),
    "p24": ("pmos", {"w": "24u", "l": "0.5u", "ng": "4"}),
    "p8": ("pmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "p2": ("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "p1": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n8": ("nmos", {"w": "8u", "l": "0.13u", "ng": "2"}),
    "n4g2": ("nmos", {"w": "4u", "l": "0.13u", "ng": "2"}),
    "n4": ("nmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "n4l5": ("nmos", {"w": "4u", "l": "0.5u", "ng": "2"}),   # a latch input segment (4u/0.5u) as two
                                                            # fingers, the drain between two sources
    "n4l3": ("nmos", {"w": "4u", "l": "0.3u", "ng": "1"}),
    "n2": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "n1": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n05": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "nl2": ("nmos", {"w": "0.5u", "l": "2u", "ng": "1"}),
    "c365": ("cmim", {"w": "36.5u", "l": "36.5u"}),
    "c6": ("cmim", {"w": "6u", "l": "6u"}),
}

# the schematic's devices as drawn: name: (PCell, drain, gate, source); bulk vdd (PMOS) or gnd
# (NMOS). Sources and drains alternate along the fingers (source outermost), so a device with
# an even number of fingers has its source at both ends.
DEVICES = {
    # clock
    "Xckp": ("p2", "clkb", "clk", "vdd"), "Xckn": ("n1", "clkb", "clk", "gnd"),
    "Xcdp": ("p2", "clkd", "clkb", "vdd"), "Xcdn": ("n1", "clkd", "clkb", "gnd"),
    "Xcbp": ("p8", "clkdb", "clkd", "vdd"), "Xcbn": ("n4g2", "clkdb", "clkd", "gnd"),
    "Xclp": ("p2", "clkl", "clkb", "vdd"), "Xcln": ("nl2", "clkl", "clkb", "gnd"),
    "Xtr1": ("p2", "xtr", "clk", "vdd"), "Xtr2": ("p2", "trk", "clkl", "xtr"),
    "Xtr3": ("n1", "trk", "clk", "gnd"), "Xtr4": ("n1", "trk", "clkl", "gnd"),
    # sampling switches
    "Xswp": ("n4", "sp", "trk", "inp"), "Xswn": ("n4", "sn", "trk", "inn"),
    # preamp
    "Xtail": ("p24", "tail", "clkdb", "vdd"), "Xrst": ("n2", "tail", "clkdb", "gnd"),
    **{f"Xpin{k}": ("p20", "dn", "sp", "tail") for k in range(1, 9)},
    **{f"Xpip{k}": ("p20", "dp", "sn", "tail") for k in range(1, 9)},
    "Xrsn": ("n2", "dn", "clkdb", "gnd"), "Xrsp": ("n2", "dp", "clkdb", "gnd"),
    # latch
    "Xlt": ("n8", "s2", "clk", "gnd"),
    **{f"Xli1{k}": ("n4l5", "x1", "dp", "s2") for k in range(1, 5)},
    **{f"Xli2{k}": ("n4l5", "x2", "dn", "s2") for k in range(1, 5)},
    "Xlx1": ("n4l3", "on", "op", "x1"), "Xlx2": ("n4l3", "op", "on", "x2"),
    "Xlp1": ("p8", "on", "op", "vdd"), "Xlp2": ("p8", "op", "on", "vdd"),
    "Xpc1": ("p1", "on", "clk", "vdd"), "Xpc2": ("p1", "op", "clk", "vdd"),
    "Xpc3": ("p1", "x1", "clk", "vdd"), "Xpc4": ("p1", "x2", "clk", "vdd"),
    # buffers, SR latch, output
    "Xbpp": ("p1", "opb", "op", "vdd"), "Xbpn": ("n05", "opb", "op", "gnd"),
    "Xbnp": ("p1", "onb", "on", "vdd"), "Xbnn": ("n05", "onb", "on", "gnd"),
    "Xsa1": ("p2", "xs1", "opb", "vdd"), "Xsa2": ("p2", "qs", "qb", "xs1"),
    "Xsa3": ("n05", "qs", "opb", "gnd"), "Xsa4": ("n05", "qs", "qb", "gnd"),
    "Xsb1": ("p2", "xs2", "onb", "vdd"), "Xsb2": ("p2", "qb", "qs", "xs2"),
    "Xsb3": ("n05", "qb", "onb", "gnd"), "Xsb4": ("n05", "qb", "qs", "gnd"),
    "Xop": ("p2", "q", "qb", "vdd"), "Xon": ("n1", "q", "qb", "gnd"),
    # dummy segments at the arrays' ends: every terminal on the bulk's net (LVS drops them)
    "DP1": ("p20", "vdd", "vdd", "vdd"), "DP2": ("p20", "vdd", "vdd", "vdd"),
    "DN1": ("n4l5", "gnd", "gnd", "gnd"), "DN2": ("n4l5", "gnd", "gnd", "gnd"),
}
CAPS = {"Xcsp": ("c365", "sp"), "Xcsn": ("c365", "sn"), "Xcll": ("c6", "clkl")}  # top plate; bottom gnd

# rows: (kind, centre run left to right, mirrored pairs from the axis out (left, right),
# left end (left to right), right end (left to right))
A, B = "Xpin", "Xpip"
ROWS = {
    "P1": ("p", ["DP1"] + [f"{s}{k}" for s, k in ((A, 1), (B, 1), (B, 2), (A, 2), (A, 3), (B, 3), (B, 4), (A, 4))]
           + ["Xtail"] + [f"{s}{k}" for s, k in ((B, 5), (A, 5), (A, 6), (B, 6), (B, 7), (A, 7), (A, 8), (B, 8))]
           + ["DP2"], [], [], []),
    "N": ("n", ["DN1", "Xli21", "Xli11", "Xli12", "Xli22", "Xlt", "Xli13", "Xli23", "Xli24", "Xli14", "DN2"],
          [("Xlx2", "Xlx1"), ("Xrsn", "Xrsp"), ("Xswp", "Xswn")], ["Xrst"], []),
    "P": ("p", ["Xop"], [("Xsa2", "Xsb2"), ("Xsa1", "Xsb1"), ("Xbpp", "Xbnp"), ("Xlp2", "Xlp1"), ("Xpc2", "Xpc1"),
                         ("Xpc4", "Xpc3")],
          ["Xckp", "Xcdp", "Xcbp", "Xclp"], ["Xtr1", "Xtr2"]),
    "N2": ("n", ["Xon"], [("Xsa4", "Xsb4"), ("Xsa3", "Xsb3"), ("Xbpn", "Xbnn")],
           ["Xckn", "Xcdn", "Xcbn", "Xcln"], ["Xtr3", "Xtr4"]),
}
ORDER = ["P1", "N", "P", "N2"]                 # rows from the top
PAIRS = [("sp", "sn"), ("dn", "dp"), ("op", "on"), ("x2", "x1"), ("opb", "onb"), ("qs", "qb"),
         ("xs1", "xs2"), ("inp", "inn")]
PORTS = ["inp", "inn", "clk", "q", "vdd", "gnd"]
# the signal pairs: in every channel each on two tracks between two tracks of the channel's
# supply (shields), a free track between any two, so that both nets of a pair have the same
# neighbours (the partner and a shield) along their whole length. With shields in rows P1 and
# N's channels only (x1/x2 and op/on in rows P and N2's on neighbouring tracks, a free track
# above and below) the extracted layout read -0.66 mV of offset at tt and about -1.25 mV at
# ff_hot: x1 and on had up to 0.5 fF more than x2 and op to the clock nets (trk, clkb, clkl)
# that switch as the latch is released.
SHIELDED = [("sp", "sn"), ("dn", "dp"), ("x2", "x1"), ("op", "on")]
SHIELD = {"P1": "vdd", "N": "gnd", "P": "vdd", "N2": "gnd"}

GAP = 0.5        # between devices' outlines (gate pads included)
END_GAP = 3.0    # between the mirrored pairs and the unpaired devices at a row's ends: 0.5 put
                 # 0.4 fF between on's gate strap and trk's drain strap next to it, and none on op
PITCH = 0.6      # Metal3 tracks and Metal4 columns: 0.3 wide, 0.3 apart
TW = 0.3         # track and column width
SW = 0.26        # Metal2 straps
GC = 0.72        # gate column: the gate's contact pad sits 0.36..0.72 beyond the active

EST = {}         # net: {"ohms", "pins", "parts"}


# --- devices -----------------------------------------------------------------------------
def geometry(cell):
    """active (x0, y0, x1, y1), source/drain strip centres, poly fingers (x0, x1) of a PCell"""
    boxes = {}
    for p in cell.polygons:
        boxes.setdefault((p.layer, p.datatype), []).append(p.bounding_box())
    act = max(boxes[L["act"]], key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    strips = sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in boxes[L["m1"]]})
    fingers = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in boxes[L["poly"]]})
    return (act[0][0], act[0][1], act[1][0], act[1][1]), strips, fingers


def outline(geo, flip):
    """x extent of a device drawn at 0, gate pads included (left, right when flipped, or both)"""
    (ax0, _, ax1, _), _, _ = geo
    if flip == "both":
        return (ax0 - GC, ax1 + GC)
    return (ax0, ax1 + GC) if flip else (ax0 - GC, ax1)


class Row:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.devs = []  # (name, x of the PCell's origin, flip)


def place(cells, geos):
    """x places of every row's devices: the centre run centred on the axis, pairs mirrored,
    ends beyond; a device right of the axis has its gate pad on its right (mirror image)"""
    rows = {}
    for rname, (kind, centre, pairs, lend, rend) in ROWS.items():
        r = Row(rname, kind)
        mid = centre[len(centre) // 2] if len(centre) % 2 else None
        ws = []
        for n in centre:
            ws.append(outline(geos[DEVICES[n][0]], "both" if n == mid else False))
        total = sum(b - a for a, b in ws) + GAP * (len(ws) - 1) if ws else 0.0
        x = -total / 2
        placed = []
        for n, (a, b) in zip(centre, ws):
            placed.append([n, x - a, "both" if n == mid else False, x, x + (b - a)])
            x += (b - a) + GAP
        # devices right of the axis mirrored: gate pad on the right
        for p in placed:
            if (p[3] + p[4]) / 2 > 0.01 and p[2] != "both":
                a, b = outline(geos[DEVICES[p[0]][0]], True)
                p[1], p[2] = p[3] - a, True
        edge = total / 2 + (GAP if ws else GAP / 2)
        for ln, rn in pairs:
            g = geos[DEVICES[ln][0]]
            a, b = outline(g, True)            # right partner: gate on the right
            w = b - a
            placed.append([rn, edge - a, True, edge, edge + w])
            a2, b2 = outline(g, False)
            placed.append([ln, -edge - w - a2, False, -edge - w, -edge])
            edge += w + GAP
        edge += END_GAP - GAP
        x = -edge
        for n in reversed(lend):
            a, b = outline(geos[DEVICES[n][0]], False)
            x -= (b - a)
            placed.append([n, x - a, False, x, x + b - a])
            x -= GAP
        x = edge
        for n in rend:
            a, b = outline(geos[DEVICES[n][0]], True)
            placed.append([n, x - a, True, x, x + b - a])
            x += (b - a) + GAP
        r.devs = [(p[0], snap(p[1]), p[2]) for p in placed]
        r.x0 = min(p[3] for p in placed) - 0.3
        r.x1 = max(p[4] for p in placed) + 0.3
        r.h = max(geos[DEVICES[p[0]][0]][0][3] for p in placed)
        rows[rname] = r
    return rows


def pins_of(name, x, flip, geo):
    """(net, x centre, kind, top y of its strap relative to the row base) of a device at x"""
    pc, d, g, s = DEVICES[name]
    (ax0, ay0, ax1, ay1), strips, fingers = geo
    out = []
    order = strips if flip is not True else list(reversed(strips))
    for k, cx in enumerate(order):
        out.append((s if k % 2 == 0 else d, x + cx, "sd", ay1))
    for right in ((False, True) if flip == "both" else (flip,)):
        out.append((g, x + (ax1 + 0.54 if right else ax0 - 0.54), "g", ay1 + 0.51))
    return out


def draw_device(c, cell, name, x, y0, flip, geo):
    """the PCell, Metal1 and Via1 along its strips, the gate bar and its contact pad"""
    (ax0, ay0, ax1, ay1), strips, fingers = geo
    c.add(gdstk.Reference(cell, (x, y0)))
    # Via1 and Metal2 on the strips' lower end only (up to 1 um): Metal2 the whole length beside
    # the next strip added 30 fF between the preamp's drains and its tail
    yv = min(ay1, ay0 + 1.0)
    for cx in strips:
        rect(c, "m1", x + cx - 0.13, y0 + ay0, x + cx + 0.13, y0 + yv)
        vias(c, 0, x + cx - 0.13, y0 + ay0, x + cx + 0.13, y0 + yv, ex=0.035)
        rect(c, "m2", x + cx - SW / 2, y0 + ay0, x + cx + SW / 2, y0 + yv)
    yb = y0 + ay1 + 0.18
    gl, gr = x + ax0 - 0.54, x + ax1 + 0.54
    if flip == "both":   # the centre device: a pad at each end, alike for both sides
        rect(c, "poly", gl - 0.15, yb, gr + 0.15, yb + 0.3)
        gxs = (gl, gr)
    elif flip:
        rect(c, "poly", x + fingers[0][0], yb, gr + 0.15, yb + 0.3)
        gxs = (gr,)
    else:
        rect(c, "poly", gl - 0.15, yb, x + fingers[-1][1], yb + 0.3)
        gxs = (gl,)
    for gx in gxs:
        rect(c, "cont", gx - 0.08, yb + 0.07, gx + 0.08, yb + 0.23)
        rect(c, "m1", gx - 0.18, yb - 0.03, gx + 0.18, yb + 0.33)
        rect(c, "m2", gx - 0.18, yb - 0.03, gx + 0.18, yb + 0.33)
        vias(c, 0, gx - 0.18, yb - 0.03, gx + 0.18, yb + 0.33)


# --- routing -----------------------------------------------------------------------------
def assign_tracks(spans, first):
    """Metal3 tracks of one channel from track `first` on: spans {net: (x0, x1)}; pairs on
    neighbouring tracks (the signal pairs with a free track above and below), then the rest
    by left edge. Returns {net: track index}."""
    tracks = [[] for _ in range(first)]  # per track: list of (x0, x1)

    def free(t, a, b):
        return t >= len(tracks) or all(b + PITCH < p or a - PITCH > q for p, q in tracks[t])

    def put(t, a, b):
        while len(tracks) <= t:
            tracks.append([])
        tracks[t].append((a, b))
    out = {}
    for pa, pb in PAIRS:
        if pa in spans and pb in spans:
            iso = 1 if (pa, pb) in SHIELDED else 0   # a free track above and below it
            lo, hi = min(spans[pa][0], spans[pb][0]), max(spans[pa][1], spans[pb][1])
            t = first + iso
            while not (free(t, *spans[pa]) and free(t + 1, *spans[pb])
                       and (not iso or (free(t - 1, lo, hi) and free(t + 2, lo, hi)))):
                t += 1
            put(t, *spans[pa])
            put(t + 1, *spans[pb])
            if iso:
                put(t - 1, lo, hi)
                put(t + 2, lo, hi)
            out[pa], out[pb] = t, t + 1
    for net in sorted((n for n in spans if n not in out), key=lambda n: spans[n][0]):
        t = first
        while not free(t, *spans[net]):
            t += 1
        put(t, *spans[net])
        out[net] = t
    return out


def strongarm(cells):
    SHAPES.clear()
    EST.clear()
    c = gdstk.Cell("strongarm")
    geos = {k: geometry(cells[k]) for k in PCELLS if not k.startswith("c")}
    rows = place(cells, geos)

    # pins of every row, by net (x places only; the y places follow the channels' heights)
    row_pins = {}
    for rn, r in rows.items():
        pins = {}
        for name, x, flip in r.devs:
            for net, px, kind, top in pins_of(name, x, flip, geos[DEVICES[name][0]]):
                pins.setdefault(net, []).append((px, kind, top, name))
        row_pins[rn] = pins

    # caps: Xcsp and Xcsn mirrored about the axis, Xcll between them
    cw = float(PCELLS["c365"][1]["w"].rstrip("u"))
    c6 = float(PCELLS["c6"][1]["w"].rstrip("u"))
    cap_x = {"Xcsp": -5.0 - cw, "Xcsn": 5.0, "Xcll": -c6 / 2}
    # Metal4 columns: the cap nets' columns under their caps' tabs, pairs mirrored
    chan_nets = {rn: set(p) for rn, p in row_pins.items()}
    multi = {}
    for rn in ORDER:
        for net in chan_nets[rn]:
            multi.setdefault(net, []).append(rn)
    col_nets = {n for n, rs in multi.items() if len(rs) > 1} | {"sp", "sn", "clkl", "vdd", "gnd"}
    columns = {}   # net: [x, ...]
    taken = []     # (x0, x1) of Metal4 columns and pads (full height: simplest, and enough room)

    def ok(x, w=TW):
        return all(x + w / 2 + 0.3 <= a or x - w / 2 - 0.3 >= b for a, b in taken)

    def take(net, x, w=TW, keep=0.0):
        """a column at x, w wide, no other column within keep of it"""
        x = snap(x)
        taken.append((x - w / 2 - keep, x + w / 2 + keep))
        columns.setdefault(net, []).append(x)
        return x

    def near(x, lo=-1e9, hi=1e9, w=TW, both=False):
        """the free place nearest x (and, for a pair, its mirror image free too)"""
        for k in range(400):
            for s in (1, -1):
                xx = snap(x + s * k * 0.3)
                if lo <= xx <= hi and ok(xx, w) and (not both or (xx > w and ok(-xx, w))):
                    return xx
        sys.exit(f"layout/strongarm.py: no room for a Metal4 column near {x}")

    take("clkl", near(0.0, -c6 / 2 + 1.0, c6 / 2 - 1.0, w=1.4), w=1.4)
    # pairs: mirrored columns where the right-hand net's pins lie on average (sp/sn under their
    # caps' tabs); the signal pairs first, with no other column within 2 um
    for a, b in SHIELDED + [p for p in PAIRS if p not in SHIELDED]:
        if b not in col_nets:
            continue
        xs = [abs(px) for rn in multi[b] for px, *_ in row_pins[rn][b]]
        w = 1.4 if a == "sp" else TW
        keep = 2.0 if (a, b) in SHIELDED else 0.0
        lo, hi = (cap_x["Xcsn"] + 1.5, cap_x["Xcsn"] + cw - 1.5) if a == "sp" else (0.5, 1e9)
        xx = near(sum(xs) / len(xs), lo, hi, w=w + 2 * keep, both=True)
        take(b, xx, w, keep)
        take(a, -xx, w, keep)
    # supply columns at the rows' ends and at two places between
    xl = min(r.x0 for r in rows.values())
    xr = max(r.x1 for r in rows.values())
    for net, places in (("vdd", (-30.0, 30.0, xl - 1.0, xr + 1.0)), ("gnd", (-26.0, 26.0, xl - 2.0, xr + 2.0))):
        for x in places:
            take(net, near(x))
    # the other nets of rows P1 and N (the clocks and the tail that pass the preamp and the latch):
    # two columns, mirrored, no other column within 0.6 um (a single column beside one side's
    # straps put up to 0.5 fF more between that side's latch nodes and a clock net than the
    # other side's); the rest (the clock inverters' and the output's nets): one column where
    # their pins are
    for net in sorted(col_nets - set(columns)):
        if {"P1", "N"} & set(multi[net]):
            xs = [abs(px) for rn in multi[net] for px, *_ in row_pins[rn][net]]
            xx = near(sum(xs) / len(xs), 0.5, 1e9, w=TW + 1.2, both=True)
            take(net, xx, TW, 0.6)
            take(net, -xx, TW, 0.6)
    for net in sorted(col_nets - set(columns)):
        xs = [px for rn in multi[net] for px, *_ in row_pins[rn][net]]
        take(net, near((min(xs) + max(xs)) / 2))

    # channel spans and tracks, rows stacked from the bottom (the last row) up
    y = 0.0
    RB = y                     # ring's outer bottom edge
    y = RB + 2.5
    track_y = {}               # (row, net): y centre
    spans = {}
    ybase = {}
    tie = {}
    for rn in reversed(ORDER):
        r = rows[rn]
        sp_ = {}
        for net, ps in row_pins[rn].items():
            xs = [px for px, *_ in ps] + columns.get(net, [])
            a, b = min(xs) - 0.2, max(xs) + 0.2
            if b - a < 0.6:    # Metal3 area at least 0.144 um2
                a, b = (a + b) / 2 - 0.3, (a + b) / 2 + 0.3
            sp_[net] = (a, b)
        for a, b in PAIRS:  # mirrored pairs: equal extents
            if a in sp_ and b in sp_:
                lo = min(sp_[a][0], -sp_[b][1])
                hi = max(sp_[a][1], -sp_[b][0])
                sp_[a], sp_[b] = (lo, hi), (-hi, -lo)
        t = {}
        pairs = [(a, b) for a, b in SHIELDED if a in sp_ and b in sp_ and rn in SHIELD]
        sh = SHIELD.get(rn)
        shields = []
        rest = {nn: v for nn, v in sp_.items() if not any(nn in ab for ab in pairs)}
        # the shielded pairs nearest the row in rows P1 and N (the preamp's and the latch's
        # own nets); below the other nets in rows P and N2, whose logic nets then keep short
        # straps (shields nearest the row there made the decision 0.25 ns slower at tt)
        k = 0
        if pairs and rn in ("P", "N2"):
            t.update(assign_tracks(rest, 0))
            k = max(t.values()) + 2
        if pairs:
            lo = min(sp_[a][0] for ab in pairs for a in ab)
            hi = max(sp_[a][1] for ab in pairs for a in ab)
            lo = min([lo] + [x - 0.3 for x in columns[sh]])
            hi = max([hi] + [x + 0.3 for x in columns[sh]])
            for a, b in pairs:   # shield, a, b, shield, ... one free track between any two
                shields.append(k)
                t[a], t[b] = k + 2, k + 4
                k += 6
            shields.append(k)
        if not (pairs and rn in ("P", "N2")):
            t.update(assign_tracks(rest, k + 1 if pairs else 0))
        n = max(list(t.values()) + shields) + 1
        for j, k in enumerate(shields):
            track_y[(f"{rn}shield{j}", sh)] = snap(y + 0.5 + (n - 1 - k) * PITCH)
            spans[(f"{rn}shield{j}", sh)] = (lo, hi)
        for net, k in t.items():
            track_y[(rn, net)] = snap(y + 0.5 + (n - 1 - k) * PITCH)
            spans[(rn, net)] = sp_[net]
        y = y + 0.5 + (n - 1) * PITCH + 0.8
        ybase[rn] = snap(y - geos_min_ay0(geos))
        y = ybase[rn] + r.h + 0.51 + 0.6           # gate pads, then the tie strip
        tie[rn] = (snap(y), snap(y + 0.8))
        y = tie[rn][1] + 1.2

    # draw the rows
    for rn in ORDER:
        r = rows[rn]
        y0 = ybase[rn]
        for name, x, flip in r.devs:
            draw_device(c, cells[DEVICES[name][0]], name, x, y0, flip, geos[DEVICES[name][0]])
        t0, t1 = tie[rn]
        tap(c, r.x0, t0, r.x1, t1)
        vias(c, 0, r.x0, t0, r.x1, t1)
        rect(c, "m2", r.x0, t0, r.x1, t1)
        vias(c, 1, r.x0, t0, r.x1, t1)
        rect(c, "m3", r.x0, t0, r.x1, t1)
        if r.kind == "p":
            rect(c, "nw", r.x0 - 0.6, y0 - 0.7, r.x1 + 0.6, t1 + 0.4)
            # one pSD over the row's devices: the PCells' own leave notches under 0.31 between them
            rect(c, "psd", r.x0 + 0.1, y0 - 0.3, r.x1 - 0.1, y0 + r.h + 0.3)
        else:
            rect(c, "psd", r.x0 - 0.1, t0 - 0.1, r.x1 + 0.1, t1 + 0.1)
        tnet = "vdd" if r.kind == "p" else "gnd"
        track_y[(rn + "tie", tnet)] = ((t0 + t1) / 2, t1 - t0)
        a = min([r.x0] + [x - 0.3 for x in columns[tnet]])
        b = max([r.x1] + [x + 0.3 for x in columns[tnet]])
        rect(c, "m3", a, t0, b, t1)
        spans[(rn + "tie", tnet)] = (a, b)

    # shields, straps down to the tracks, the tracks
    for (rn, net), (a, b) in spans.items():
        if "shield" in rn:
            ty = track_y[(rn, net)]
            rect(c, "m3", a, ty - TW / 2, b, ty + TW / 2)
    straps = {}   # net: [(row, strap length, kind)]
    for rn in ORDER:
        y0 = ybase[rn]
        for net, ps in row_pins[rn].items():
            ty = track_y[(rn, net)]
            # a shielded pair's straps all reach the deeper of its two tracks (crossing the
            # other), so that both nets' straps are alike in length and crossings
            yd = min([ty] + [track_y[(rn, o)] for ab in SHIELDED if net in ab for o in ab if (rn, o) in track_y])
            for px, kind, top, name in ps:
                yt = y0 + (top if kind == "sd" else top - 0.51 + 0.18 + 0.3)
                if kind == "sd":
                    rect(c, "m2", px - SW / 2, yd - 0.15, px + SW / 2, y0)
                else:
                    rect(c, "m2", px - SW / 2, yd - 0.15, px + SW / 2, yt - 0.3)
                vias(c, 1, px - SW / 2, ty - 0.15, px + SW / 2, ty + 0.15, ex=0.035)
                straps.setdefault(net, []).append((rn, (yt if kind == "g" else y0) - ty, kind, name))
            a, b = spans[(rn, net)]
            rect(c, "m3", a, ty - TW / 2, b, ty + TW / 2)

    # caps above the top row
    ycap = tie[ORDER[0]][1] + 6.0
    tabs = {}
    for name, (pc, net) in CAPS.items():
        cx = cap_x[name]
        c.add(gdstk.Reference(cells[pc], (cx, ycap)))
        w = float(PCELLS[pc][1]["w"].rstrip("u"))
        rect(c, "tm1", cx, ycap - 4.0, cx + w, ycap + 0.5)        # top plate's tab down
        tabs[net] = (cx, cx + w, ycap - 3.6, ycap - 2.2)
    ytop_plates = ycap + cw
    for name, (pc, net) in CAPS.items():  # bottom plates (Metal5) up to the gnd strip
        w = float(PCELLS[pc][1]["w"].rstrip("u"))
        rect(c, "m5", cap_x[name] - 0.6, ycap + w, cap_x[name] + w + 0.6, ytop_plates + 2.6)
    rect(c, "m5", cap_x["Xcsp"] - 0.6, ytop_plates + 0.6, cap_x["Xcsn"] + cw + 0.6, ytop_plates + 2.6)

    # Metal4 columns: every net's column spans its tracks (and its cap's tab), Via3 at each
    col_len = {}
    for net, xs in columns.items():
        ys = [v if not isinstance(v, tuple) else v[0] for (rn, nn), v in track_y.items() if nn == net]
        if net in tabs:
            ys.append((tabs[net][2] + tabs[net][3]) / 2)
        for x in xs:
            lo, hi = min(ys), max(ys)
            rect(c, "m4", x - TW / 2, lo - 0.15, x + TW / 2, hi + 0.15)
            col_len[(net, x)] = (lo, hi)
            for (rn, nn), v in track_y.items():
                if nn != net:
                    continue
                ty = v if not isinstance(v, tuple) else v[0]
                a, b = spans[(rn, nn)]
                assert a <= x - 0.2 and b >= x + 0.2, (net, rn, x, a, b)
                vias(c, 2, x - TW / 2, ty - 0.15, x + TW / 2, ty + 0.15)
            if net in tabs:   # pad stack Metal4 .. TopMetal1 into the tab
                x0t, x1t, t0, t1 = tabs[net]
                stack(c, 3, 5, x - 0.7, t0, x + 0.7, t1)

    # substrate ring (gnd) round everything, the row ties of the NMOS rows out to it on Metal1,
    # the caps' bottom plates down to it at the top
    RX = (min(min(r.x0 for r in rows.values()), cap_x["Xcsp"] - 0.6) - 4.0,
          max(max(r.x1 for r in rows.values()), cap_x["Xcsn"] + cw + 0.6) + 4.0)
    RT = ytop_plates + 3.6
    ring(c, RX[0], RB, RX[1], RT, w=1.0, kind="p")
    for rn in ORDER:
        if rows[rn].kind == "n":
            t0, t1 = tie[rn]
            rect(c, "m1", RX[0] + 0.5, t0 + 0.1, rows[rn].x0, t1 - 0.1)
            rect(c, "m1", rows[rn].x1, t0 + 0.1, RX[1] - 0.5, t1 - 0.1)
    stack(c, 0, 4, cap_x["Xcsp"] - 0.6, RT - 1.0, cap_x["Xcsn"] + cw + 0.6, RT)
    rect(c, "m5", cap_x["Xcsp"] - 0.6, ytop_plates + 0.6, cap_x["Xcsn"] + cw + 0.6, RT)

    # ports and net names
    for net in PORTS:
        rn = next(r for r in ORDER if (r, net) in track_y)
        ty = track_y[(rn, net)]
        a, b = spans[(rn, net)]
        label(c, net, "m3", snap((a + b) / 2), ty)
    for net in ("sp", "sn", "dn", "dp", "op", "on", "x1", "x2", "tail", "s2", "opb", "onb", "qs", "qb"):
        rn = next(r for r in ORDER if (r, net) in track_y)
        a, b = spans[(rn, net)]
        c.add(gdstk.Label(net, (snap((a + b) / 2), track_y[(rn, net)]), layer=L["m3"][0], texttype=25))

    estimate(track_y, spans, columns, col_len, straps, tabs, ycap)
    return c


def geos_min_ay0(geos):
    return min(g[0][1] for g in geos.values())


# --- series metal ------------------------------------------------------------------------
def estimate(track_y, spans, columns, col_len, straps, tabs, ycap):
    """series metal from the drawn widths and lengths (sheet ohm/sq, ohm a via: layout/kit.py):
    sp, sn: the cap's tab (TopMetal1), the pad stack (TopVia1, Via4, one each), the Metal4
    column down to row P1's channel, one Via3, the Metal3 track there (loaded evenly along its
    length, fed at the column: kit.fed_line), then the eight gate straps in parallel (Metal2,
    Via2 and Via1 one each). dn, dp: the preamp's drains collect on row P1's track (fed_line
    again), one Via3, the Metal4 column down to row N's channel, one Via3, row N's track to the
    latch inputs (fed_line), the four gate straps in parallel. op, on (the latch's outputs to
    the gates of the other side's cross pair and of the buffer): in each row's channel the
    track from the column (fed_line), one Via3 and that row's gate straps, the rows' branches
    in parallel. Poly (the gate bars) is not included."""
    def track(rn, net, x):
        a, b = spans[(rn, net)]
        return fed_line(sq("m3", b - a, TW), b - a, x - a)

    def gates(net, rn):
        ss = [s for s in straps[net] if s[0] == rn and s[2] == "g"]
        r1 = sum(sq("m2", ln, SW) + RVIA[0] + RVIA[1] for _, ln, _, _ in ss) / len(ss)
        return r1 / len(ss), len(ss)

    for net in ("sp", "sn"):
        x = columns[net][0]
        x0t, x1t, t0, t1 = tabs[net]
        lo, hi = col_len[(net, x)]
        ty = track_y[("P1", net)]
        g, n = gates(net, "P1")
        parts = {"tab (TopMetal1)": sq("tm1", ycap - (t0 + t1) / 2, x1t - x0t),
                 "pad stack (TopVia1, Via4)": RVIA[4] + RVIA[3],
                 "column (Metal4)": sq("m4", (t0 + t1) / 2 - ty, TW),
                 "Via3": RVIA[2],
                 "row P1 track (Metal3), distributed": track("P1", net, x),
                 f"gate straps ({n} in parallel)": g}
        EST[net] = {"ohms": sum(parts.values()), "pins": [["sg13_lv_pmos", 2]], "parts": parts}
    for net in ("dn", "dp"):
        x = columns[net][0]
        g, n = gates(net, "N")
        parts = {"row P1 track (Metal3), distributed": track("P1", net, x),
                 "Via3 x 2": 2 * RVIA[2],
                 "column (Metal4)": sq("m4", track_y[("P1", net)] - track_y[("N", net)], TW),
                 "row N track (Metal3), distributed": track("N", net, x),
                 f"gate straps ({n} in parallel)": g}
        EST[net] = {"ohms": sum(parts.values()), "pins": [["sg13_lv_nmos", 2]], "parts": parts}
    for net in ("op", "on"):
        x = columns[net][0]
        parts = {}
        for rn in ORDER:
            if (rn, net) in track_y and any(st[0] == rn and st[2] == "g" for st in straps[net]):
                g, n = gates(net, rn)
                parts[f"row {rn}: track, Via3, {n} gate strap(s)"] = track(rn, net, x) + RVIA[2] + g
        EST[net] = {"ohms": 1.0 / sum(1.0 / v for v in parts.values()),
                    "pins": [["sg13_lv_nmos", 2], ["sg13_lv_pmos", 2]], "parts": parts}


def main():
    os.makedirs("build/gds", exist_ok=True)
    cells = load_pcells(PCELLS, "build/gds/pcells_strongarm.gds")
    top = strongarm(cells)
    write(top, "build/gds/strongarm.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"strongarm: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    print("series metal (ohm), drawn widths, lengths and via counts:")
    for net, d in EST.items():
        print(f"  {net}: {d['ohms']:.2f}  (" + ", ".join(f"{k} {v:.2f}" for k, v in d["parts"].items()) + ")")
    with open("build/gds/wire_estimate_strongarm.json", "w") as f:
        json.dump({"strongarm": EST}, f, indent=1)
    if "--png" in sys.argv:
        png(top, "docs/layout_strongarm.png", "layout/strongarm.py")


if __name__ == "__main__":
    main()

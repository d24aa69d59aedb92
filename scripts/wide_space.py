#!/usr/bin/env python3
"""The kit's wide-line spacing rules on a drawn block, as the project's own check.

    python scripts/wide_space.py GDS CELL [GDS CELL ...]

Rules 5.16 M1.e and M1.f and 5.17 Mn.e and Mn.f of IHP SG13G2 (the kit's figures, from its
KLayout deck's rule_decks/sg13g2_tech_default.json): beside a line wider than W, over a
parallel run of more than RUN, the space is at least S. signoff's drc runs the kit's KLayout
deck, which writes these rules as the metal's separation from its own wide part. Run on small
GDS files here (KLayout 0.30.8), that form reports a narrow line beside a wide one but not two
wide lines side by side: a 1.28 x 2.0 um Metal1 block 0.18 um from a 0.4 um line gave no M1.e,
and the same pair on Metal2 and Metal3 at 0.22 um gave no M2.e or M3.e. This check stands in.

A line is wide where the metal's opening by W (shrunk by W/2, grown back) is left: a line of
exactly W is not wide. Each edge of the merged metal that lies on a wide part's boundary is
set against every edge of the same metal that faces it; a pair closer than S whose facing
run, counted along the wide part's edge, is more than RUN is a violation. Pairs inside one
polygon (notches) count too. Places are the centres of the gaps, in the cell's own um.

Exit 0 when no rule is broken, 1 with the places when one is, 2 with a message when the check
can't run: a missing or unreadable GDS, a missing cell, or a checked layer with an edge that is
neither horizontal nor vertical (which this check can't judge).
"""
import sys

import gdstk
import numpy as np

EPS = 1e-6  # um, beside figures on the 1 nm grid
GRID = 1e-3  # um, the kit's database unit

# rule, (layer, datatype), a line is wide above W, least space S beside it, over a run above RUN
RULES = [("M1.e", (8, 0), 0.30, 0.22, 1.0), ("M1.f", (8, 0), 10.0, 0.60, 10.0)]
for _n, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{_n}.e", (_layer, 0), 0.39, 0.24, 1.0), (f"M{_n}.f", (_layer, 0), 10.0, 0.60, 10.0)]


class CantRun(Exception):
    pass


def merged(polys):
    return gdstk.boolean(polys, [], "or", precision=GRID) if polys else []


def opening(polys, w):
    """what is left of the metal where it is wider than w"""
    if not polys:
        return []
    core = gdstk.offset(polys, -w / 2, join="miter", use_union=True, precision=GRID)
    return gdstk.offset(core, w / 2, join="miter", use_union=True, precision=GRID) if core else []


def edges(polys, what):
    """horizontal and vertical edges of the polygons as rows (at, lo, hi, face): at is the
    edge's y (x), lo..hi its span in x (y), face +1 where the metal is below (left of) it"""
    h, v = [], []
    for p in polys:
        pts = np.round(np.asarray(p.points) / GRID) * GRID
        nxt = np.roll(pts, -1, axis=0)
        area = np.sum(pts[:, 0] * nxt[:, 1] - nxt[:, 0] * pts[:, 1])
        turn = 1.0 if area > 0 else -1.0  # counter-clockwise: the metal is left of each edge
        for (x0, y0), (x1, y1) in zip(pts, nxt):
            dx, dy = x1 - x0, y1 - y0
            if abs(dx) < EPS and abs(dy) < EPS:
                continue
            if abs(dy) < EPS:  # going +x on a counter-clockwise outline: metal above, faces down
                h.append((y0, min(x0, x1), max(x0, x1), -turn * np.sign(dx)))
            elif abs(dx) < EPS:  # going +y: metal left, faces right
                v.append((x0, min(y0, y1), max(y0, y1), turn * np.sign(dy)))
            else:
                raise CantRun(f"{what}: an edge from ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) is not "
                              "horizontal or vertical")
    return np.array(h).reshape(-1, 4), np.array(v).reshape(-1, 4)


def on_boundary(wide, metal):
    """the parts of the wide edges that lie on the metal's own edges (same line, same face)"""
    out = []
    for at, lo, hi, face in wide:
        same = metal[(np.abs(metal[:, 0] - at) < EPS) & (metal[:, 3] == face)]
        for _, mlo, mhi, _ in same:
            a, b = max(lo, mlo), min(hi, mhi)
            if b - a > EPS:
                out.append((at, a, b, face))
    return np.array(out).reshape(-1, 4)


def pairs(wide, metal, space, run):
    """(at, lo, hi, at2) of each wide edge part and metal edge that face each other closer than
    space over a run of more than run along the wide part"""
    found = []
    for at, lo, hi, face in wide:
        gap = (metal[:, 0] - at) * face  # the facing edge lies on the side the wide edge faces
        ov = np.minimum(hi, metal[:, 2]) - np.maximum(lo, metal[:, 1])
        hit = (metal[:, 3] == -face) & (gap > EPS) & (gap < space - EPS) & (ov > run + EPS)
        for at2, mlo, mhi, _ in metal[hit]:
            found.append((at, max(lo, mlo), min(hi, mhi), at2))
    return found


def check_cell(cell):
    """[(rule, x, y)] of every place where a rule is broken"""
    out = []
    for rule, (layer, datatype), w, space, run in RULES:
        metal = merged(cell.get_polygons(layer=layer, datatype=datatype))
        wide = opening(metal, w)
        mh, mv = edges(metal, f"{cell.name} {rule}")
        wh, wv = edges(wide, f"{cell.name} {rule}")
        places = set()
        for at, lo, hi, at2 in pairs(on_boundary(wh, mh), mh, space, run):
            places.add((round(float(lo + hi) / 2, 3), round(float(at + at2) / 2, 3)))
        for at, lo, hi, at2 in pairs(on_boundary(wv, mv), mv, space, run):
            places.add((round(float(at + at2) / 2, 3), round(float(lo + hi) / 2, 3)))
        out += [(rule, x, y) for x, y in sorted(places)]
    return out


def check_gds(path, name):
    try:
        lib = gdstk.read_gds(path)
    except Exception as e:  # gdstk raises a bare RuntimeError on a missing or garbled file
        raise CantRun(f"{path}: can't be read ({e})")
    cells = {c.name: c for c in lib.cells}
    if name not in cells:
        raise CantRun(f"{path}: no cell {name}")
    return check_cell(cells[name])


def report(name, found):
    if not found:
        return f"{name}: no wide-line spacing violation ({', '.join(r[0] for r in RULES)})"
    lines = []
    for rule in dict.fromkeys(r for r, _, _ in found):
        at = [f"({x:g}, {y:g})" for r, x, y in found if r == rule]
        lines.append(f"{name}: {rule}: {len(at)} at " + ", ".join(at))
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        sys.exit("usage: wide_space.py GDS CELL [GDS CELL ...]")
    bad = False
    for path, name in zip(argv[::2], argv[1::2]):
        try:
            found = check_gds(path, name)
        except CantRun as e:
            print(f"wide_space: {e}", file=sys.stderr)
            return 2
        print(report(name, found))
        bad = bad or bool(found)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Merge an extracted netlist's parallel devices into one instance with m.

Magic writes every finger as its own device (480 in lna_in), which makes the rf
transient several times slower. Fingers with the same nets, model and sizes are exactly
one device with m = their count; every capacitor and the port order stay as extracted.
    python scripts/merge_parallel.py IN.spice OUT.spice
"""
import sys


def params(tokens):
    return dict(t.split("=", 1) for t in tokens if "=" in t)


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        t = line.split()
        if t and t[0][0] in "xX" and len(t) > 5 and t[5].startswith("sg13_"):
            d, g, s, b, model = t[1:6]
            p = params(t[6:])
            if s < d:  # source and drain are alike: one order
                d, s = s, d
                for a, c in (("ad", "as"), ("pd", "ps")):
                    if a in p and c in p:
                        p[a], p[c] = p[c], p[a]
            m = float(p.pop("m", "1"))
            key = (d, g, s, b, model, tuple(sorted(p.items())))
            if key not in groups:
                groups[key] = 0.0
                order.append(key)
            groups[key] += m
        elif t and t[0].lower() == ".ends":
            for k, key in enumerate(order):
                d, g, s, b, model, p = key
                m = groups[key]
                size = " ".join(f"{a}={v}" for a, v in p)
                out.append(f"Xm{k} {d} {g} {s} {b} {model} {size} m={m:g}\n")
            groups, order = {}, []
            out.append(line)
        else:
            out.append(line)
    return out


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py IN.spice OUT.spice")
    with open(sys.argv[1]) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{sys.argv[1]}: no subcircuit")
    with open(sys.argv[2], "w") as f:
        f.writelines(merge(lines))

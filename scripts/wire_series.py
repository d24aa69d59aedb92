#!/usr/bin/env python3
"""Put layout/draw.py's estimates of series metal into an extracted netlist.

The extraction is capacitance only, so the drawn metal's resistance in the signal paths is
missing from the netlists that the top's benches simulate. draw.py estimates it and writes
build/gds/wire_estimate.json; this script inserts it as plain resistors named rwire_*:
    python scripts/wire_series.py ESTIMATE.json CELL IN.spice OUT.spice

lna_vga: each leg's own metal (its Cs's bottom plate to the resistor, the resistor to the
switch, the switch to the vdd straps and across to the other side, where the p and n legs'
currents cancel) goes in series with the leg's resistor at its inner terminal: the rppd
between xlSK_mid and xlSK_inner (S = p or n, K = 0, 1, 2) is moved onto a new net
xlSK_inner_w and rwire_xlSK joins xlSK_inner_w to xlSK_inner. The x strap that a side's
three legs share (the row's x band to the trunk) goes between x and the three Cs's top
plates: their cap_cmim terminal xS is moved onto xS_legs and rwire_xS joins xS to xS_legs.
lna_in: the gate path (port, centre feed, straps, taps, lines) goes between each port and the
gates: every sg13 device whose gate is gS is moved onto gS_gates and rwire_gS joins gS to
gS_gates. Capacitors stay where the extraction put them.
Any other cell (peak_det, strongarm): the estimate names nets, each with its ohms and the
device pins behind it, {"CELL": {"NET": {"ohms": R, "pins": [[MODEL, K], ...]}}} (K = 1, 2,
3 or 4, the pin's place on the instance line, so 2 is a transistor's gate): every instance of
MODEL whose pin K is NET is moved onto NET_w and rwire_NET joins NET to NET_w.

It fails, with a message, when the estimate is missing or garbled or a net or device that it
expects is not in the netlist.
"""
import json
import math
import sys


def fail(msg):
    sys.exit(f"wire_series: {msg}")


def ohms(est, *keys):
    """a positive finite number at est[keys...]"""
    v = est
    for k in keys:
        try:
            v = v[k]
        except (KeyError, IndexError, TypeError):
            fail(f"estimate has no {'/'.join(str(k) for k in keys)}")
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        fail(f"estimate {'/'.join(str(k) for k in keys)} is not a positive number: {v!r}")
    return float(v)


def subckt(lines, cell):
    """(first, last) line index of .subckt CELL ... .ends"""
    start = next((i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]), None)
    if start is None:
        fail(f"no .subckt {cell}")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        fail(f".subckt {cell} has no .ends")
    if any(l.split() and l.split()[0].lower().startswith("rwire_") for l in lines[start:end]):
        fail(f"{cell} already has rwire_ resistors")
    return start, end


def devices(lines, start, end, model):
    """(index, tokens) of the instances of model in the subcircuit"""
    out = []
    for i in range(start + 1, end):
        t = lines[i].split()
        if t and t[0][0] in "xX" and model in t:
            out.append((i, t))
    return out


def retarget(lines, i, t, pos, net):
    t = list(t)
    t[pos] = net
    lines[i] = " ".join(t) + "\n"


def lna_vga(lines, est):
    start, end = subckt(lines, "lna_vga")
    add = []
    for s in ("p", "n"):
        x = f"x{s}"
        r_x = ohms(est, "lna_vga", "x", x)
        caps = [(i, t) for i, t in devices(lines, start, end, "cap_cmim")
                if t[1] == x and t[2].startswith(f"xl{s}") and t[2].endswith("_mid")]
        if len(caps) != 3:
            fail(f"lna_vga: {len(caps)} leg capacitors from {x} to xl{s}K_mid, expected 3")
        for i, t in caps:
            retarget(lines, i, t, 1, f"{x}_legs")
        add.append(f"rwire_{x} {x} {x}_legs {r_x:.6g}\n")
        for k in range(3):
            mid, inner = f"xl{s}{k}_mid", f"xl{s}{k}_inner"
            r_leg = ohms(est, "lna_vga", "legs", s, k)
            res = [(i, t) for i, t in devices(lines, start, end, "rppd") if {t[1], t[2]} == {mid, inner}]
            if len(res) != 1:
                fail(f"lna_vga: {len(res)} rppd between {mid} and {inner}, expected 1")
            i, t = res[0]
            retarget(lines, i, t, t.index(inner), f"{inner}_w")
            add.append(f"rwire_xl{s}{k} {inner}_w {inner} {r_leg:.6g}\n")
    lines[end:end] = add
    return lines


def lna_in(lines, est):
    start, end = subckt(lines, "lna_in")
    add = []
    for g in ("gp", "gn"):
        r_g = ohms(est, "lna_in", "gate", g)
        gates = [(i, t) for i in range(start + 1, end) for t in [lines[i].split()]
                 if t and t[0][0] in "xX" and len(t) > 5 and t[5].startswith("sg13_") and t[2] == g]
        if not gates:
            fail(f"lna_in: no transistor with its gate on {g}")
        for i, t in gates:
            retarget(lines, i, t, 2, f"{g}_gates")
        add.append(f"rwire_{g} {g} {g}_gates {r_g:.6g}\n")
    lines[end:end] = add
    return lines


def pins(lines, est, cell):
    """the generic form: named nets, each moved behind its estimate at the listed pins"""
    start, end = subckt(lines, cell)
    nets = est.get(cell)
    if not isinstance(nets, dict) or not nets:
        fail(f"estimate has no nets for {cell}")
    add = []
    for net in sorted(nets):
        r = ohms(est, cell, net, "ohms")
        where = nets[net].get("pins") if isinstance(nets[net], dict) else None
        if not isinstance(where, list) or not where:
            fail(f"estimate {cell}/{net} lists no pins")
        moved = 0
        for pair in where:
            if (not isinstance(pair, list) or len(pair) != 2 or not isinstance(pair[0], str)
                    or pair[1] not in (1, 2, 3, 4)):
                fail(f"estimate {cell}/{net}: pin {pair!r} is not [MODEL, 1..4]")
            model, k = pair
            for i, t in devices(lines, start, end, model):
                if t.index(model) > k and t[k] == net:
                    retarget(lines, i, t, k, f"{net}_w")
                    moved += 1
        if not moved:
            fail(f"{cell}: no listed pin is on {net}")
        add.append(f"rwire_{net} {net} {net}_w {r:.6g}\n")
    lines[end:end] = add
    return lines


def main(argv):
    if len(argv) != 5:
        fail("usage: wire_series.py ESTIMATE.json CELL IN.spice OUT.spice")
    path, cell, src, dst = argv[1:]
    try:
        with open(path) as f:
            est = json.load(f)
    except OSError as e:
        fail(f"cannot read the estimate: {e}")
    except ValueError as e:
        fail(f"{path} is not JSON: {e}")
    if not isinstance(est, dict):
        fail(f"{path} holds no estimate object")
    with open(src) as f:
        lines = f.readlines()
    edit = {"lna_vga": lna_vga, "lna_in": lna_in}.get(cell)
    out = edit(lines, est) if edit else pins(lines, est, cell)
    with open(dst, "w") as f:
        f.writelines(out)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""dryad_ctrl for the whole circuit's benches: its logic as XSPICE gates, its pins on transistors.

Reads two yosys JSON netlists of the one synthesised dryad_ctrl: the kit-cell netlist
(build/logic/dryad_ctrl.json, from which the cell SPICE is made) and the same netlist
mapped to simple gates from the cells' Liberty functions (build/logic/dryad_ctrl_gates.json,
scripts/gates_ctrl.tcl). Writes one subcircuit `dryad_ctrl` with the cell netlist's ports:

- each input pin loads a kit sg13g2_buf_1 on transistors, whose output an adc_bridge reads
  at vddd / 2 (a smaller load on clk than the cell netlist's flip-flops give);
- the logic is XSPICE gates and flip-flops, one per simple gate of the gate netlist;
- each output pin is driven, on transistors, by the kit drive cell that drives it in the
  cell netlist (sg13g2_buf_16 on sh, ...), whose input a dac_bridge sets from the logic.

So the analog blocks see the cell netlist's own output drivers, supplied from vddd, with
their edges; the logic between the pins runs as events. What this leaves out: the logic's
internal supply current and the internal cells' delays (the gates take 30 ps, the
flip-flops 150 ps from the clock).
"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from ctrl_spice import (PORTS, SUPPLIES, NetlistError, kit_pins, module_of, port_bits,  # noqa: E402
                        write_netlist)

INPUT_CELL = "sg13g2_buf_1"

# simple gates of yosys -> XSPICE models; two inputs each
GATES = {"$_AND_": "dryad_and", "$_NAND_": "dryad_nand", "$_OR_": "dryad_or", "$_NOR_": "dryad_nor",
         "$_XOR_": "dryad_xor", "$_XNOR_": "dryad_xnor"}
# flip-flops: clock on the rising edge only; (reset pin, active high?, resets to)
FLOPS = {"$_DFF_P_": None, "$_DFF_PP0_": (True, 0), "$_DFF_PN0_": (False, 0),
         "$_DFF_PP1_": (True, 1), "$_DFF_PN1_": (False, 1)}

MODELS = """\
.model dryad_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model dryad_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p
.model dryad_inv d_inverter rise_delay=30p fall_delay=30p
.model dryad_and d_and rise_delay=30p fall_delay=30p
.model dryad_nand d_nand rise_delay=30p fall_delay=30p
.model dryad_or d_or rise_delay=30p fall_delay=30p
.model dryad_nor d_nor rise_delay=30p fall_delay=30p
.model dryad_xor d_xor rise_delay=30p fall_delay=30p
.model dryad_xnor d_xnor rise_delay=30p fall_delay=30p
.model dryad_dff d_dff clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p
.model dryad_zero d_pulldown
.model dryad_one d_pullup
"""


def drive_cells(cells_module, pins):
    """Kit cell that drives each output port in the cell netlist: {port: cell type}."""
    ports = port_bits(cells_module)
    driver_of = {}
    for name, cell in cells_module.get("cells", {}).items():
        kind = cell.get("type")
        connections = cell.get("connections", {})
        for pin, bits in connections.items():
            if pin == "X" and len(bits) == 1:
                driver_of[bits[0]] = kind
    drives = {}
    for port, (bit, direction) in ports.items():
        if direction != "output":
            continue
        kind = driver_of.get(bit)
        if kind is None or not kind.startswith("sg13g2_buf_"):
            raise NetlistError(f"output {port} is not driven by a kit buffer in the cell netlist")
        if kind not in pins or pins[kind][:2] != ["X", "A"]:
            raise NetlistError(f"drive cell {kind} of {port}: not a kit buffer with pins X A")
        drives[port] = kind
    return drives


def digital(bit):
    if bit == "0":
        return "d_zero"
    if bit == "1":
        return "d_one"
    if isinstance(bit, int):
        return f"d{bit}"
    raise NetlistError(f"net bit {bit!r} is neither a net nor 0 or 1")


def one(cell_name, cell, pin):
    bits = cell.get("connections", {}).get(pin)
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"cell {cell_name} ({cell.get('type')}): pin {pin} is {bits}, not one net")
    return digital(bits[0])


def logic_lines(gates_module):
    lines, used = [], set()
    cells = gates_module.get("cells", {})
    if not cells:
        raise NetlistError("the gate netlist has no cells")
    for k, name in enumerate(sorted(cells)):
        cell = cells[name]
        kind = cell.get("type")
        tag = f"a{k}"
        if kind == "$_NOT_":
            nets = [one(name, cell, "A"), one(name, cell, "Y")]
            lines.append(f"{tag} {nets[0]} {nets[1]} dryad_inv")
        elif kind in GATES:
            nets = [one(name, cell, "A"), one(name, cell, "B"), one(name, cell, "Y")]
            lines.append(f"{tag} [{nets[0]} {nets[1]}] {nets[2]} {GATES[kind]}")
        elif kind in FLOPS:
            d, c, q = one(name, cell, "D"), one(name, cell, "C"), one(name, cell, "Q")
            nets = [d, c, q]
            set_net = reset_net = "null"
            if FLOPS[kind] is not None:
                high, value = FLOPS[kind]
                r = one(name, cell, "R")
                nets.append(r)
                if not high:
                    lines.append(f"{tag}n {r} {r}_n dryad_inv")
                    r = f"{r}_n"
                if value:
                    set_net = r
                else:
                    reset_net = r
            lines.append(f"{tag} {d} {c} {set_net} {reset_net} {q} null dryad_dff")
        else:
            raise NetlistError(f"cell {name}: type {kind} is not a simple gate or flip-flop")
        used.update(nets)
    head = []
    if "d_zero" in used:
        head.append("azero d_zero dryad_zero")
    if "d_one" in used:
        head.append("aone d_one dryad_one")
    return head + lines


def to_mixed(cells_netlist, gates_netlist, pins, top="dryad_ctrl", source="yosys JSON"):
    cells_module = module_of(cells_netlist, top)
    gates_module = module_of(gates_netlist, top)
    drives = drive_cells(cells_module, pins)
    if pins.get(INPUT_CELL, [])[:2] != ["X", "A"]:
        raise NetlistError(f"{INPUT_CELL} missing from the kit's cell SPICE")
    ports = port_bits(gates_module)
    vdd, vss = SUPPLIES["VDD"], SUPPLIES["VSS"]

    inputs = [p for p in PORTS if ports[p][1] == "input"]
    outputs = [p for p in PORTS if ports[p][1] == "output"]
    lines = ["* input pins: sg13g2_buf_1, the smallest kit buffer, on transistors: a gate's load on each pin",
             "* and a clean edge for the adc_bridge (at vddd / 2); the cell netlist loads clk with all",
             "* its flip-flops, more than this"]
    for port in inputs:
        lines.append(f"xin_{port} {port}_r {port} {vdd} {vss} {INPUT_CELL}")
    lines.append(f"ain [{' '.join(p + '_r' for p in inputs)}] "
                 f"[{' '.join(digital(ports[p][0]) for p in inputs)}] dryad_adc")
    lines.append("* the logic: XSPICE gates from the cells' Liberty functions")
    lines += logic_lines(gates_module)
    lines.append("* output pins: the cell netlist's drive cells on transistors, set by a dac_bridge")
    lines.append(f"aout [{' '.join(digital(ports[p][0]) for p in outputs)}] "
                 f"[{' '.join(p + '_a' for p in outputs)}] dryad_dac")
    for port in outputs:
        lines.append(f"xdrive_{port} {port} {port}_a {vdd} {vss} {drives[port]}")

    head = (f"* generated by scripts/ctrl_mixed.py from {source}; do not edit\n"
            "* dryad_ctrl with its logic as XSPICE events and its pins on kit cells (transistors)")
    body = [head, f".subckt {top} {' '.join(PORTS)} {vdd} {vss}"] + lines
    body.append(MODELS.rstrip("\n"))
    body.append(f".ends {top}")
    return "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells_json", type=pathlib.Path)
    parser.add_argument("gates_json", type=pathlib.Path)
    parser.add_argument("kit_spice", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)
    write_netlist("ctrl_mixed", args.out, lambda: to_mixed(
        json.loads(args.cells_json.read_text()), json.loads(args.gates_json.read_text()),
        kit_pins(args.kit_spice.read_text()), source=f"{args.cells_json} and {args.gates_json}"),
        f"{args.cells_json} or {args.gates_json}")


if __name__ == "__main__":
    main()

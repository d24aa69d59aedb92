#!/usr/bin/env python3
"""Command bench model: block simulations give the model's parameters; the top on transistors is set against it.

Two comparisons with the top on transistors: Sdd21 at four levels at the model's first code
(s21_err_db), and the power-up search itself (model_search deck: the rf bench's sources and
tone, benches/tone_tran.inc's integration, the code it lands on and Sdd21 at that code) against
the model's own search, which uses the large-signal term that its stage sweeps predict at the
tone and the comparator's offset from its own deck (model_code_diff, model_gain_diff_db). The
search's det - rep at its strobes gives the measured large-signal term, which goes into the
residual calibration error (cal_*_db; cal_worst_db and cal_onchip_db the worst-case sums).
"""
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from dryad_step import model, wrdata  # noqa: E402
from dryad_step.model import ModelError  # noqa: E402
from dryad_step.wrdata import MeasurementError  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
               "SIGNOFF_VDDD", "SIGNOFF_TEMP")
TOP = ROOT / "spice" / "dryad_step.spice"
# one ngspice at a time: signoff runs the corners side by side
WORKERS = 1

# the top's passives by role: instance, and the node on the signal side (the other to ground)
ROLES = {
    "Lg": ("xlgp", "gap"), "Cgap": ("xwgap", "gap"), "Cb": ("xcbp", "gp"),
    "Ld1": ("xld1p", "d1p"), "Rq1": ("xrq1p", "d1p"), "Cd1": ("xwd1p", "d1p"),
    "Cc": ("xccp", "g2p"), "Cg2": ("xwg2p", "g2p"),
    "Ld2": ("xld2p", "d2p"), "Cd2": ("xwd2p", "d2p"), "Co": ("xcop", "rfout_p"),
    "Cout": ("xwop", "rfout_p"), "Ro": ("xrop", "rfout_p"),
}

# detector threshold: two tones 0.5 dB either side of 20 dB at the outputs, at both ends of
# the temperature range and at the corner's own
DETECTOR_TEMPERATURES = (-20.0, 85.0)
DETECTOR_STEP_DB = 0.5

SETTLE_CYCLES_NS = 30

# det - rep and the outputs' fundamental read over 40 to 50 ns after det_en (model_det_tone)
DETECTOR_WINDOW_S = (50e-9, 60e-9)

# the search's clock period (benches/rf.sp: tcyc)
SEARCH_CYCLE_S = 5e-9

BIAS_NODES = ("vb1", "vb2", "vcas")

# tone levels of the large-signal sweeps (available, differential)
# (-30: the calibration tone, for the model's own large-signal term at it)
LARGE_SIGNAL_DBM = (-40, -30, -26, -22, -19, -16, -13, -9)


FAILURES = ("simulation interrupted", "doanalyses", "aborted", "timestep too small", " failed!")


class BenchError(Exception):
    """A simulation that failed or an output the bench cannot read."""


# the whole path's offset sigma over mismatch seeds (det_offset bench on the drawn blocks),
# written by scripts/offset_sigma.py and committed
MEASURED_OFFSETS = ROOT / "dryad_step" / "det_offset.json"


def read_measured_offsets(path=MEASURED_OFFSETS):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise BenchError(f"measured offsets: cannot read {path}: {error}")
    except ValueError as error:
        raise BenchError(f"measured offsets: {path} is not JSON: {error}")


# netlists

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(path):
    """{name: {"ports": [...], "instances": {name: (nodes, model, params)}}} of a SPICE file."""
    cells, current = {}, None
    for line in logical_lines(pathlib.Path(path).read_text()):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
            current = cells.setdefault(tokens[1].lower(), {"ports": ports, "instances": {}})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("rwire_") and len(tokens) >= 3:
            # a drawn net's series metal (scripts/wire_series.py): NET and NET_w are one net
            current.setdefault("wires", {})[tokens[2].lower()] = tokens[1].lower()
        elif current is not None and head[0] == "x":
            positional = [t for t in tokens if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
            current["instances"][head] = ([n.lower() for n in positional[1:-1]], positional[-1].lower(), params)
    return cells


def cell(cells, name, path):
    if name not in cells:
        raise BenchError(f"{path}: no subcircuit {name}")
    return cells[name]


def instance_line(name, instance, nodes=None, ground=("gnd",)):
    """The instance again, with its nodes renamed (nodes: {old: new}); ground nodes become 0."""
    old_nodes, cell_name, params = instance
    nodes = nodes or {}
    mapped = [nodes.get(n, "0" if n in ground else n) for n in old_nodes]
    return " ".join([name] + mapped + [cell_name] + [f"{k}={v}" for k, v in params.items()])


def top_instance(top, name):
    if name not in top["instances"]:
        raise BenchError(f"{TOP}: instance {name} missing")
    return top["instances"][name]


def mos(cells, cell_name):
    """MOS instances of a cell: {name: (d, g, s, b, kind, params)}, kind nmos or pmos."""
    found = {}
    wires = cells[cell_name].get("wires", {})
    for name, (nodes, cell_type, params) in cells[cell_name]["instances"].items():
        if cell_type.startswith("sg13_lv_") and len(nodes) == 4:
            found[name] = (*(wires.get(n, n) for n in nodes), cell_type[len("sg13_lv_"):], params)
    return found


def find_mos(cells, cell_name, describe, test):
    """Names of the MOS instances for which test(d, g, s, b, kind) holds, at least one."""
    matches = sorted(name for name, device in mos(cells, cell_name).items() if test(*device[:5]))
    if not matches:
        raise BenchError(f"{cell_name}: no {describe}")
    return matches


def area_um2(params, where):
    try:
        w = float(params["w"].rstrip("u")) if params["w"].endswith("u") else float(params["w"]) * 1e6
        length = float(params["l"].rstrip("u")) if params["l"].endswith("u") else float(params["l"]) * 1e6
        return w * length * float(params.get("m", 1))
    except (KeyError, ValueError):
        raise BenchError(f"{where}: no w, l") from None


def device_path(instance_path, device):
    """ngspice's name of the PSP device inside an sg13_lv_* instance."""
    kind = "nsg13_lv_pmos" if "pmos" in device else "nsg13_lv_nmos"
    return f"@n.{instance_path}.{kind}"


# running ngspice

def run_deck(folder, name, text):
    """Writes the deck, runs it, and returns its log and seconds; a failed run is a BenchError."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # gmin stepping that fails over to source stepping is a warning, not a failure
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or any(mark in line.lower() for mark in FAILURES)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {result.returncode}): {errors[:3]}; see {folder / (name + '.log')}")
    return log, time.monotonic() - started


def echoed(log, names, deck):
    """Figures the deck echoed as 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{deck}: {match.group(1)} = '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: {', '.join(missing[:4])} not printed")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"{deck}: {bad[0]} not finite")
    return values


# deck parts

class Decks:
    def __init__(self, environ):
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.vddd = environ["SIGNOFF_VDDD"]
        self.top = cell(read_subckts(TOP), "dryad_step", TOP)
        self.cells = read_subckts(self.netlist)
        for name in ("lna_in", "lna_vga", "bias_dac", "peak_det", "strongarm"):
            cell(self.cells, name, self.netlist)

    def start(self, title):
        return [title, f".include {self.header}", f".include {self.netlist}", ""]

    def top_line(self, name, nodes=None):
        return instance_line(name, top_instance(self.top, name), nodes)

    def bias(self):
        return ["* bias with its trim held on sources",
                "vdda vdda 0 {vdd}", "iref vdda iref 50u",
                "vt3 t3 0 dc 0", "vt2 t2 0 dc 0", "vt1 t1 0 dc 0", "vt0 t0 0 dc 0",
                "xbias iref t3 t2 t1 t0 0 vb1 vb2 vcas idet vdda 0 bias_dac", ""]

    @staticmethod
    def set_code(variable="code"):
        return [f"  let b3 = floor(${variable} / 8)",
                f"  let b2 = floor(${variable} / 4) - 2 * b3",
                f"  let b1 = floor(${variable} / 2) - 4 * b3 - 2 * b2",
                f"  let b0 = ${variable} - 8 * b3 - 4 * b2 - 2 * b1",
                "  alter vt3 dc = b3 * $supply", "  alter vt2 dc = b2 * $supply",
                "  alter vt1 dc = b1 * $supply", "  alter vt0 dc = b0 * $supply"]

    @staticmethod
    def fixed_code(code):
        bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
        return [f"alter vt{3 - i} dc = {bit} * $supply" for i, bit in enumerate(bits)]

    @staticmethod
    def excite(sources_on, sources_off):
        return ([f"  alter @{s}[acmag] = 1" for s in sources_on] +
                [f"  alter @{s}[acmag] = 0" for s in sources_off])

    # stage 1: Lg, Cb, lna_in with Ls; drains fed through Ld1 || Rq1
    def stage1_circuit(self):
        lines = ["* source, 50 ohm a side, noiseless: the model adds its noise at 290 K",
                 "vsp ep 0 dc 0 ac 1", "vsn en 0 dc 0 ac 1 180",
                 "rsp ep rfin_p 50 noisy=0", "rsn en rfin_n 50 noisy=0"]
        lines += [self.top_line("xlgp"), self.top_line("xlgn"),
                  self.top_line("xcbp", {"gp": "gpx"}), self.top_line("xcbn", {"gn": "gnx"}),
                  "vigp gpx gp dc 0", "vign gnx gn dc 0",
                  "xin gp gn sp sn d1p d1n vb1 vcas vdda 0 lna_in",
                  self.top_line("xlsp"), self.top_line("xlsn"),
                  "* drain feeds: excitation, coil and resistor, probe",
                  "vdp vdda fdp dc 0 ac 0", "vdn vdda fdn dc 0 ac 0 180",
                  self.top_line("xld1p", {"vdda": "fdp", "d1p": "ldp"}),
                  self.top_line("xld1n", {"vdda": "fdn", "d1n": "ldn"}),
                  self.top_line("xrq1p", {"vdda": "fdp", "d1p": "ldp"}),
                  self.top_line("xrq1n", {"vdda": "fdn", "d1n": "ldn"}),
                  "vidp ldp d1p dc 0", "vidn ldn d1n dc 0", ""]
        return lines

    # stage 2: lna_vga driven through Cc from 200 ohm, drains fed through Ld2, Co into 50 ohm
    def stage2_circuit(self):
        return ["* drive through Cc, 200 ohm for stage 1's tank", "vsp ep 0 dc 0 ac 1", "vsn en 0 dc 0 ac 1 180",
                "rsp ep d1p 200", "rsn en d1n 200",
                self.top_line("xccp", {"g2p": "ipx"}), self.top_line("xccn", {"g2n": "inx"}),
                "viip ipx ip dc 0", "viin inx in dc 0",
                "vsh2 sh2 0 dc {vdd}", "vsh1 sh1 0 dc {vdd}", "vsh0 sh0 0 dc {vdd}",
                "xvga ip in dp dn vb2 vcas sh2 sh1 sh0 vdda 0 lna_vga",
                "vdp vdda fdp dc 0 ac 0", "vdn vdda fdn dc 0 ac 0 180",
                self.top_line("xld2p", {"vdda": "fdp", "d2p": "ldp"}),
                self.top_line("xld2n", {"vdda": "fdn", "d2n": "ldn"}),
                "vidp ldp dp dc 0", "vidn ldn dn dc 0",
                self.top_line("xcop", {"d2p": "ldp", "rfout_p": "op"}),
                self.top_line("xcon", {"d2n": "ldn", "rfout_n": "on"}),
                "rlp op 0 50", "rln on 0 50", ""]

    def x_nodes(self, cell_name, drain):
        """(cascode, x node) of a stage: the device with its gate on vcas and a terminal on drain."""
        name = find_mos(self.cells, cell_name, f"cascode on {drain}",
                        lambda d, g, s, b, kind: g == "vcas" and drain in (d, s))[0]
        d, g, s, b, _, _ = mos(self.cells, cell_name)[name]
        return name, (s if d == drain else d)

    def input_device(self, cell_name, gate_prefix):
        return find_mos(self.cells, cell_name, "input device",
                        lambda d, g, s, b, kind: g.startswith(gate_prefix) and "gnd" in (d, s))[0]

    # decks

    def passives(self):
        lines = self.start("model: the top's passives at 4.5 GHz")
        for role, (name, signal) in ROLES.items():
            nodes, cell_type, params = top_instance(self.top, name)
            if signal not in nodes:
                raise BenchError(f"{TOP}: {name} is not on {signal}")
            mapped = {n: "0" for n in nodes}
            mapped[signal] = f"n_{role.lower()}"
            lines += [instance_line(f"x_{role.lower()}", (nodes, cell_type, params), mapped, ground=()),
                      f"v_{role.lower()} n_{role.lower()} 0 dc 0 ac 1"]
        currents = " ".join(f"i(v_{role.lower()})" for role in ROLES)
        lines += ["", ".control", "ac lin 1 4.5e9 4.5e9", f"wrdata passives_z.txt {currents}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def stage1(self):
        x_cascode, x_node = self.x_nodes("lna_in", "dp")
        lines = self.start("model: stage 1 block at every trim code, Y at 4.5 GHz")
        lines += self.bias() + self.stage1_circuit()
        vectors = "v(gp) v(gn) v(d1p) v(d1n) i(vigp) i(vign) i(vidp) i(vidn) v(sp) v(sn)"
        lines += [".control", "let supply = @vdda[dc]", 'set supply = "$&supply"', "set appendwrite",
                  "foreach code " + " ".join(str(c) for c in range(16))] + self.set_code() + \
                 ["  op"] + [f"  let bias = v({node})\n  echo \"{node}_c$code = $&bias\"" for node in BIAS_NODES] + \
                 self.excite(["vsp", "vsn"], ["vdp", "vdn"]) + \
                 ["  ac lin 1 4.5e9 4.5e9", f"  wrdata stage1_in.txt {vectors}"] + \
                 self.excite(["vdp", "vdn"], ["vsp", "vsn"]) + \
                 ["  ac lin 1 4.5e9 4.5e9", f"  wrdata stage1_out.txt {vectors}", "end", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def stage2(self):
        _, x_node = self.x_nodes("lna_vga", "dp")
        _, x_node_n = self.x_nodes("lna_vga", "dn")
        gm = device_path(f"xvga.{self.input_device('lna_vga', 'ip')}", "nmos")
        lines = self.start("model: stage 2 block at every trim code and level, Y at 4.5 GHz")
        lines += self.bias() + self.stage2_circuit()
        vectors = f"v(ip) v(in) v(dp) v(dn) i(viip) i(viin) i(vidp) i(vidn) v(xvga.{x_node}) v(xvga.{x_node_n})"
        lines += [".control", "let supply = @vdda[dc]", 'set supply = "$&supply"', "set appendwrite",
                  "foreach code " + " ".join(str(c) for c in range(16))] + self.set_code() + \
                 ["  op", f"  let gm = {gm}[gm]", '  echo "gm2_c$code = $&gm"']
        lines += ["  foreach level 0 1 2 3",
                  "    alter vsh2 dc = ($level gt 0) * $supply",
                  "    alter vsh1 dc = ($level gt 1) * $supply",
                  "    alter vsh0 dc = ($level gt 2) * $supply"]
        lines += ["  " + s for s in self.excite(["vsp", "vsn"], ["vdp", "vdn"])]
        lines += ["    ac lin 1 4.5e9 4.5e9", f"    wrdata stage2_in.txt {vectors}"]
        lines += ["  " + s for s in self.excite(["vdp", "vdn"], ["vsp", "vsn"])]
        lines += ["    ac lin 1 4.5e9 4.5e9", f"    wrdata stage2_out.txt {vectors}", "  end", "end",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def detector_ac(self):
        """peak_det's input admittance, off and on, and its devices' operating point while on."""
        lines = self.start("model: peak_det input admittance off and on, devices' operating point")
        lines += ["vdd vdd 0 {vdd}", "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                  "* off: det_en low, as in the sp runs", "vofp ofp 0 dc 0 ac 1", "vofn ofn 0 dc 0 ac 1 180",
                  "iidof vdd idof dc 0",
                  "xoff ofp ofn vref idof 0 vdd dof rof vdd 0 peak_det",
                  "* on: as during the search, 20 uA detector current", "vonp onp 0 dc 0 ac 1",
                  "vonn onn 0 dc 0 ac 1 180", "iidon vdd idon dc 20u",
                  "xon onp onn vref idon vdd 0 don ron vdd 0 peak_det",
                  "* comparator input and wire", "cdon don 0 0.25p", "cron ron 0 0.25p", "",
                  ".control", "op", "let rep = v(ron)", 'echo "rep_level = $&rep"']
        for role in ("follower", "sink"):
            path = device_path(f"xon.{self.detector_devices()[role][0]}", "nmos")
            lines += [f"let gmid = {path}[gm] / abs({path}[ids])", f'echo "{role}_gm_id = $&gmid"']
        lines += ["ac lin 1 4.5e9 4.5e9",
                  "wrdata detector_y.txt v(ofp) v(ofn) i(vofp) i(vofn) v(onp) v(onn) i(vonp) i(vonn)",
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def detector_devices(self):
        """peak_det's followers (channel between vdf and det), replica devices (vdf and rep) and det
        sink (gate on idet); drain and source either way round, as an extraction writes them."""
        return {
            "follower": find_mos(self.cells, "peak_det", "follower",
                                 lambda d, g, s, b, kind: {d, s} == {"vdf", "det"}),
            "replica": find_mos(self.cells, "peak_det", "replica device",
                                lambda d, g, s, b, kind: {d, s} == {"vdf", "rep"}),
            "sink": find_mos(self.cells, "peak_det", "det sink",
                             lambda d, g, s, b, kind: "det" in (d, s) and g == "idet"),
        }

    def detector_tran(self, temperature):
        """Two tones 0.5 dB either side of 20 dB at the outputs, det - rep 40 to 50 ns after det_en."""
        # the detector loads a 25 ohm source by about 3%
        emf = model.tone_emf() / 2 * 10 ** (model.TARGET_DB / 20) * 1.03
        lines = self.start(f"model: peak_det threshold at {temperature:g} C")
        lines += [".param ten=10n", "vsup vdd 0 {vdd}", "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                  "* det_en and det_en_b as from logic cells: 100 ps edges through 100 ohm",
                  "ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})",
                  "venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)",
                  "ren en_s en 100", "renb enb_s enb 100"]
        for tag, sign in (("lo", -1), ("hi", 1)):
            amplitude = emf * 10 ** (sign * DETECTOR_STEP_DB / 20)
            lines += [f"iid{tag} vdd id{tag} pwl(0 0 {{ten}} 0 {{ten+100p}} 20u)",
                      "* tone a side through 25 ohm: the 50 ohm port and the output network",
                      f"vtp{tag} tp{tag} 0 sin(0 {amplitude:.6e} 4.5g)",
                      f"vtn{tag} tn{tag} 0 sin(0 {-amplitude:.6e} 4.5g)",
                      f"rsp{tag} tp{tag} inp{tag} 25", f"rsn{tag} tn{tag} inn{tag} 25",
                      f"x{tag} inp{tag} inn{tag} vref id{tag} en enb det{tag} rep{tag} vdd 0 peak_det",
                      "* comparator input and wire",
                      f"cd{tag} det{tag} 0 0.25p", f"cr{tag} rep{tag} 0 0.25p"]
        lines += ["", ".control",
                  "* reltol 1e-3 moves det - rep by 2 uV against 1e-4 and takes half the time",
                  "option reltol=1e-3", f"option temp={temperature:g}",
                  "save v(detlo) v(replo) v(dethi) v(rephi) v(inplo) v(inphi)",
                  "tran 5p 60n 0 5p",
                  "let drlo = v(detlo) - v(replo)", "let drhi = v(dethi) - v(rephi)",
                  "meas tran dr_lo avg drlo from=50n to=60n", "meas tran dr_hi avg drhi from=50n to=60n",
                  "meas tran rms_lo rms v(inplo) from=50n to=60n", "meas tran rms_hi rms v(inphi) from=50n to=60n",
                  "let dlo = dr_lo * 1e3", "let dhi = dr_hi * 1e3",
                  "let alo = rms_lo * sqrt(2) * 1e3", "let ahi = rms_hi * sqrt(2) * 1e3",
                  'echo "det_lo_mv = $&dlo"', 'echo "det_hi_mv = $&dhi"',
                  'echo "amp_lo_mv = $&alo"', 'echo "amp_hi_mv = $&ahi"',
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def bias_settling(self):
        """0111 to 1000 as in the bias_dac bench: the stages' currents 30 ns after the step."""
        lines = self.start("model: bias settling of an MSB step, both stages as loads")
        lines += ["vdda vdda 0 {vdd}", "iref vdda iref 50u",
                  "vt3 t3_s 0 pwl(0 0 20n 0 20.1n {vdd})", "vt2 t2_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)",
                  "vt1 t1_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)", "vt0 t0_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)",
                  "rt3 t3_s t3 100", "rt2 t2_s t2 100", "rt1 t1_s t1 100", "rt0 t0_s t0 100",
                  "xbias iref t3 t2 t1 t0 0 vb1 vb2 vcas idet vdda 0 bias_dac",
                  "vin rin 0 dc 0",
                  self.top_line("xlgp", {"rfin_p": "rin"}), self.top_line("xlgn", {"rfin_n": "rin"}),
                  self.top_line("xcbp"), self.top_line("xcbn"),
                  "xin gp gn sp sn d1p d1n vb1 vcas vdda 0 lna_in",
                  self.top_line("xlsp"), self.top_line("xlsn"),
                  "vi1 vdda vd1p dc 0",
                  self.top_line("xld1p", {"vdda": "vd1p"}), self.top_line("xld1n"),
                  self.top_line("xrq1p", {"vdda": "vd1p"}), self.top_line("xrq1n"),
                  self.top_line("xccp"), self.top_line("xccn"),
                  "xvga g2p g2n d2p d2n vb2 vcas vdda vdda vdda vdda 0 lna_vga",
                  "vi2 vdda vd2p dc 0",
                  self.top_line("xld2p", {"vdda": "vd2p"}), self.top_line("xld2n"), "",
                  ".control", "save i(vi1) i(vi2)", "tran 50p 60n"]
        for probe in ("vi1", "vi2"):
            lines += [f"meas tran {probe}_before avg i({probe}) from=15n to=20n",
                      f"meas tran {probe}_late find i({probe}) at={20 + SETTLE_CYCLES_NS}n",
                      f"meas tran {probe}_end avg i({probe}) from=55n to=60n",
                      f'echo "{probe}_before = $&{probe}_before"', f'echo "{probe}_late = $&{probe}_late"',
                      f'echo "{probe}_end = $&{probe}_end"']
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def preamp_gates(self):
        """The preamp pair's gate nodes (p, n): inp and inn themselves, or the nodes that a
        sampling switch joins to them (a MOS with its channel between the pin and a gate node)."""
        devices = mos(self.cells, "strongarm")
        gates = {g for d, g, s, b, kind, _ in devices.values()}
        found = []
        for pin in ("inp", "inn"):
            if pin in gates:
                found.append(pin)
                continue
            sampled = sorted({(s if d == pin else d) for d, g, s, b, kind, _ in devices.values()
                              if pin in (d, s)} & gates)
            if len(sampled) != 1:
                raise BenchError(f"strongarm: {pin} reaches the gates {sampled}, expected one node")
            found.append(sampled[0])
        return tuple(found)

    def preamp_outputs(self):
        """The preamp's output nodes: the channel ends of the devices on its gate nodes that they
        do not all share (the shared end is the tail)."""
        gates = self.preamp_gates()
        # channel ends of the devices on the gate nodes; an extracted netlist may write a
        # device's drain and source either way round, so the outputs are the ends that the
        # devices do not all share (the shared one is the tail)
        ends = [{d, s} for d, g, s, b, kind, _ in mos(self.cells, "strongarm").values() if g in gates]
        shared = set.intersection(*ends) if ends else set()
        outputs = sorted(set.union(*ends) - shared) if ends else []
        if len(outputs) != 2:
            raise BenchError(f"strongarm: preamp outputs {outputs}, expected two")
        return outputs

    def comparator_devices(self):
        outputs = self.preamp_outputs()
        gate = self.preamp_gates()[0]
        preamp = find_mos(self.cells, "strongarm", "preamp device on inp", lambda d, g, s, b, kind: g == gate)
        latch = find_mos(self.cells, "strongarm", "latch input",
                         lambda d, g, s, b, kind: kind == "nmos" and g == outputs[0])
        return preamp, latch

    def comparator(self, common_mode):
        """One strobe at 1 mV: the preamp's gain when its outputs' common mode reaches the latch inputs' threshold."""
        outputs = self.preamp_outputs()
        _, latch = self.comparator_devices()
        vth = device_path(f"xsa.{latch[0]}", "nmos")
        lines = self.start("model: comparator preamp gain")
        lines += ["vsup vdds 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)", "rck ck_s ck 100",
                  f"vip inp 0 dc {common_mode + 0.5e-3:.6f}", f"vin inn 0 dc {common_mode - 0.5e-3:.6f}",
                  "xsa inp inn ck q vdds 0 strongarm", "cq q 0 10f", "",
                  ".control", "op", f"let vth = {vth}[vth]", 'echo "latch_vth = $&vth"', 'set vth = "$&vth"',
                  f"save v(xsa.{outputs[0]}) v(xsa.{outputs[1]})",
                  "tran 2p 4.5n",
                  f"let cm = (v(xsa.{outputs[0]}) + v(xsa.{outputs[1]})) / 2",
                  f"let diff = abs(v(xsa.{outputs[0]}) - v(xsa.{outputs[1]}))",
                  "meas tran t_fire when cm=$vth rise=1 from=2n",
                  "meas tran d_fire find diff at=t_fire",
                  "let gain = d_fire / 1m", 'echo "preamp_gain = $&gain"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def comparator_offset(self, common_mode):
        """The comparator's own input offset (ideal sources at the detector's level): the input
        difference where q flips, by bisection over +/-5 mV in ten strobes (10 uV). Shell
        variables carry the bisection across the transients' plots. Each strobe is high 5 ns,
        as the top's cmp_clk, and q is read 1 ns after it falls (the SR latch holds it): the
        drawn comparator takes up to 2.7 ns to decide at the slow corners (strongarm_tdec)."""
        lines = self.start("model: comparator input offset by bisection")
        lines += ["vsup vdds 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)", "rck ck_s ck 100",
                  f"vip inp 0 dc {common_mode:.6f}", f"vin inn 0 dc {common_mode:.6f}",
                  "xsa inp inn ck q vdds 0 strongarm", "cq q 0 10f", "",
                  ".control", "let supply = @vsup[dc]", 'set supply = "$&supply"']

        def strobe(difference, result):
            return [f"let vp = {common_mode:.6f} + ({difference}) / 2",
                    f"let vn = {common_mode:.6f} - ({difference}) / 2",
                    "alter vip dc = $&vp", "alter vin dc = $&vn", "tran 2p 8n",
                    f"let {result} = v(q)[length(v(q)) - 1] gt $supply / 2"]
        lines += strobe("-5m", "q_low") + ['echo "q_low = $&q_low"']
        lines += strobe("5m", "q_high") + ['echo "q_high = $&q_high"']
        lines += ["set lo = -5m", "set hi = 5m", "repeat 10", "  let mid = ($lo + $hi) / 2", '  set mid = "$&mid"']
        lines += ["  " + line for line in strobe("$mid", "qm")]
        lines += ["  if qm", '    set hi = "$mid"', "  else", '    set lo = "$mid"', "  end", "end",
                  "let offset = ($lo + $hi) / 2 * 1e3", 'echo "comparator_offset_mv = $&offset"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def search(self):
        """The power-up search on transistors as the rf bench runs it (its sources, the tone's
        integration setting, g = 00), then Sdd21 at 4.5 GHz, top level, at the code it found."""
        lines = ["model: the top's power-up search on transistors, then Sdd21 at its code",
                 f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT / 'benches' / 'tone_tran.inc'}", f".include {TOP}", "",
                 ".param tcyc=5n trel=12.5n", f".param ain={model.tone_emf():.6e}",
                 "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "iref vdda iref 50u",
                 "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                 "* clock and logic inputs through 100 ohm, 100 ps edges",
                 "vclk clk_s 0 pulse(0 {vddd} 0 100p 100p {tcyc/2-100p} {tcyc})", "rclk clk_s clk 100",
                 "vrst rst_s 0 pwl(0 0 {trel} 0 {trel+100p} {vddd})", "rrst rst_s rst_n 100"]
        for pin in ("g1", "g0", "trim_ovr", "t3", "t2", "t1", "t0"):
            lines += [f"v{pin} {pin}_s 0 dc 0", f"r{pin} {pin}_s {pin} 100"]
        lines += ["* the calibration tone, differential, 50 ohm a side; ac for Sdd21 after the search",
                  "vp1 e1 0 dc 0 ac 1 sin(0 {ain} 4.5e9)", "vp2 e2 0 dc 0 ac 1 180 sin(0 {-ain} 4.5e9)",
                  "rp1 e1 rfin_p 50", "rp2 e2 rfin_n 50", "rp3 rfout_p 0 50", "rp4 rfout_n 0 50",
                  "xdut rfin_p rfin_n rfout_p rfout_n vdda vddd 0 iref vref clk rst_n g1 g0 trim_ovr t3 t2 t1 t0",
                  "+ done sat q3 q2 q1 q0 dryad_step",
                  "cdone done 0 10f", "csat sat 0 10f", "cq3 q3 0 10f", "cq2 q2 0 10f", "cq1 q1 0 10f",
                  "cq0 q0 0 10f", "",
                  ".control", "option klu", "set xtrtol=7",
                  "save v(rst_n) v(done) v(sat) v(q3) v(q2) v(q1) v(q0) v(xdut.cmp_clk) v(xdut.cmp)",
                  "+ v(xdut.det) v(xdut.rep) v(rfout_p) v(rfout_n)",
                  "tran 5p 195n 0 $&tone_tmax",
                  "let out = v(rfout_p) - v(rfout_n)",
                  "wrdata search_tran.txt v(rst_n) v(done) v(sat) v(q3) v(q2) v(q1) v(q0) v(xdut.cmp_clk)",
                  "+ v(xdut.cmp) v(xdut.det) v(xdut.rep) out",
                  "let supply = @vddd[dc]", "let last = length(v(done)) - 1"]
        for bit in (3, 2, 1, 0):
            lines += [f"let b{bit} = (v(q{bit})[last] gt supply / 2) * supply", f'set b{bit} = "$&b{bit}"']
        lines += ['set supply = "$&supply"',
                  "* found code through the override, top level, logic held in reset (rst_n low at DC)",
                  "alter vtrim_ovr dc = $supply", "alter vg1 dc = $supply", "alter vg0 dc = $supply"]
        lines += [f"alter vt{bit} dc = $b{bit}" for bit in (3, 2, 1, 0)]
        lines += ["ac lin 1 4.5e9 4.5e9", "let s21 = db(v(rfout_p) - v(rfout_n))",
                  'echo "search_s21_db = $&s21"', ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def top_sp(self, code):
        lines = ["model: the top on transistors, Sdd21 at 4.5 GHz at four levels",
                 f".include {self.header}", f".include {self.netlist}", f".include {TOP}", "",
                 "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "iref vdda iref 50u",
                 "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                 "* logic inputs through 100 ohm: clock low, reset held, override on"]
        for pin, value in (("clk", "0"), ("rst_n", "0"), ("g1", "{vddd}"), ("g0", "{vddd}"),
                           ("trim_ovr", "{vddd}"), ("t3", "0"), ("t2", "0"), ("t1", "0"), ("t0", "0")):
            lines += [f"v{pin} {pin}_s 0 dc {value}", f"r{pin} {pin}_s {pin} 100"]
        lines += ["* ports 50 ohm each, differential drive",
                  "vp1 e1 0 dc 0 ac 1", "vp2 e2 0 dc 0 ac 1 180",
                  "rp1 e1 rfin_p 50", "rp2 e2 rfin_n 50", "rp3 rfout_p 0 50", "rp4 rfout_n 0 50",
                  "xdut rfin_p rfin_n rfout_p rfout_n vdda vddd 0 iref vref clk rst_n g1 g0 trim_ovr t3 t2 t1 t0",
                  "+ done sat q3 q2 q1 q0 dryad_step",
                  "cdone done 0 10f", "csat sat 0 10f", "cq3 q3 0 10f", "cq2 q2 0 10f", "cq1 q1 0 10f",
                  "cq0 q0 0 10f", "",
                  ".control", "option klu", "save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n)",
                  "let supply = @vddd[dc]", 'set supply = "$&supply"']
        lines += [f"alter vt{bit} dc = {(code >> bit) & 1} * $supply" for bit in (3, 2, 1, 0)]
        lines += ["foreach level 3 2 1 0",
                  "  alter vg1 dc = floor($level / 2) * $supply",
                  "  alter vg0 dc = ($level - 2 * floor($level / 2)) * $supply",
                  "  ac lin 1 4.5e9 4.5e9",
                  "  let s21 = db(v(rfout_p) - v(rfout_n))",
                  "  let s11 = db(v(rfin_p) - v(rfin_n) - 1)",
                  '  echo "top_l$level = $&s21"', '  echo "top_s11_l$level = $&s11"', "end", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def noise_stage1(self, code):
        lines = self.start("model: stage 1 noise at 4.5 GHz")
        lines += self.bias() + self.stage1_circuit()
        lines += [".control", "let supply = @vdda[dc]", 'set supply = "$&supply"'] + self.fixed_code(code)
        lines += ["ac lin 1 4.5e9 4.5e9", "wrdata noise1_h.txt v(d1p) v(d1n)",
                  "noise v(d1p, d1n) vsp lin 1 4.5e9 4.5e9 1", "setplot noise1",
                  "print all > noise1_s.txt", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def noise_stage2(self, code, y22):
        """Stage 2, its output network and the detector, driven by a current at stage 1's drains
        in parallel with stage 1's output admittance (y22 with the source on its input)."""
        lines = self.start("model: stage 2 noise at 4.5 GHz, driven at stage 1's drains")
        lines += self.bias()
        lines += ["* stage 1's output admittance, noiseless: its noise is in the stage 1 deck"]
        lines += admittance("y1p", "d1p", y22) + admittance("y1n", "d1n", y22)
        lines += ["isp 0 d1p dc 0 ac 1", "isn 0 d1n dc 0 ac 1 180"]
        for name in ("xld1p", "xld1n", "xrq1p", "xrq1n", "xwd1p", "xwd1n", "xccp", "xccn", "xwg2p", "xwg2n"):
            lines.append(self.top_line(name))
        lines += ["xvga g2p g2n d2p d2n vb2 vcas vdda vdda vdda vdda 0 lna_vga"]
        for name in ("xld2p", "xld2n", "xwd2p", "xwd2n", "xcop", "xcon", "xwop", "xwon", "xrop", "xron"):
            lines.append(self.top_line(name))
        lines += ["* port loads noiseless, as in the rf bench", "rlp rfout_p 0 50 noisy=0", "rln rfout_n 0 50 noisy=0",
                  "* detector off, as in the sp runs", "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                  "xdet rfout_p rfout_n vref idet 0 vdda det rep vdda 0 peak_det",
                  "cdet det 0 0.25p", "crep rep 0 0.25p", ""]
        lines += [".control", "let supply = @vdda[dc]", 'set supply = "$&supply"'] + self.fixed_code(code)
        lines += ["ac lin 1 4.5e9 4.5e9", "wrdata noise2_h.txt v(rfout_p) v(rfout_n)",
                  "noise v(rfout_p, rfout_n) isp lin 1 4.5e9 4.5e9 1", "setplot noise1",
                  "print all > noise2_s.txt", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def detector_at_tone(self, bias, current, y22):
        """Stage 2 driven at stage 1's drains by the tone's current (stage 1's output admittance
        beside it), into its output network, the 50 ohm ports and peak_det switched on as in the
        search: det - rep and the outputs' waveform with stage 2's harmonics, at the tone's
        integration setting (benches/tone_tran.inc)."""
        lines = self.start("model: peak_det on stage 2's output at the calibration tone")
        lines[2:2] = [f".include {ROOT / 'benches' / 'tone_tran.inc'}"]
        lines += ["vdda vdda 0 {vdd}"] + [f"v{node} {node} 0 dc {bias[node]:.9f}" for node in BIAS_NODES]
        lines += [f"isp 0 d1p dc 0 sin(0 {current:.6e} 4.5e9)", f"isn 0 d1n dc 0 sin(0 {-current:.6e} 4.5e9)"]
        lines += admittance("o1p", "d1p", y22) + admittance("o1n", "d1n", y22)
        lines += [self.top_line(name) for name in ("xld1p", "xld1n", "xrq1p", "xrq1n", "xwd1p", "xwd1n",
                                                     "xccp", "xccn", "xwg2p", "xwg2n", "xld2p", "xld2n",
                                                     "xwd2p", "xwd2n", "xcop", "xcon", "xwop", "xwon",
                                                     "xrop", "xron")]
        lines += ["xvga g2p g2n d2p d2n vb2 vcas vdda vdda vdda vdda 0 lna_vga",
                  "rlp rfout_p 0 50", "rln rfout_n 0 50",
                  "* the detector as in the search: det_en from logic cells at 10 ns, 20 uA",
                  ".param ten=10n", "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
                  "ven en_s 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})",
                  "venb enb_s 0 pwl(0 {vdd} {ten} {vdd} {ten+100p} 0)",
                  "ren en_s en 100", "renb enb_s enb 100",
                  "iid vdda idet pwl(0 0 {ten} 0 {ten+100p} 20u)",
                  "xdet rfout_p rfout_n vref idet en enb det rep vdda 0 peak_det",
                  "* comparator input and wire", "cdet det 0 0.25p", "crep rep 0 0.25p", "",
                  ".control", "save v(det) v(rep) v(rfout_p) v(rfout_n)",
                  "tran 5p 60n 0 $&tone_tmax",
                  "let dr = v(det) - v(rep)", "let out = v(rfout_p) - v(rfout_n)",
                  "wrdata detector_tone.txt dr out", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def large_signal(self, code, bias, emfs, currents, y_in2, y22, y_port):
        """Each stage at 4.5 GHz in a transient, one copy for each tone level.

        Stage 1 with its input network and Ld1 || Rq1, loaded by stage 2's input through Cc;
        stage 2 driven by a current at stage 1's drains through the interstage network, into
        its output network and the port with the detector's input.
        """
        cascode1, x1 = self.x_nodes("lna_in", "dp")
        cascode2, x2 = self.x_nodes("lna_vga", "dp")
        lines = self.start("model: both stages' large-signal sweeps at 4.5 GHz")
        # bias_dac's operating point at the code on sources: with all the copies on bias_dac the
        # transient's own operating point did not converge; the bias nodes carry only the
        # pairs' common mode, so the sources stand in for DC
        lines += ["vdda vdda 0 {vdd}"] + [f"v{node} {node} 0 dc {bias[node]:.9f}" for node in BIAS_NODES]
        shared = {"vdda": "vdda", "gnd": "0"}

        def copy(name, k):
            old_nodes, cell_type, params = top_instance(self.top, name)
            mapped = {n: shared.get(n, f"{n}_{k}") for n in old_nodes}
            return instance_line(f"{name}_{k}", (old_nodes, cell_type, params), mapped)

        outputs = []
        for k, emf in enumerate(emfs):
            lines += [f"* stage 1 at {emf * 1e3:.3f} mV EMF a side",
                      f"vsp_{k} ep_{k} 0 dc 0 sin(0 {emf:.6e} 4.5e9)", f"vsn_{k} en_{k} 0 dc 0 sin(0 {-emf:.6e} 4.5e9)",
                      f"rsp_{k} ep_{k} rfin_p_{k} 50", f"rsn_{k} en_{k} rfin_n_{k} 50"]
            lines += [copy(n, k) for n in ("xlgp", "xlgn", "xwgap", "xwgan", "xcbp", "xcbn", "xlsp", "xlsn",
                                             "xld1p", "xld1n", "xrq1p", "xrq1n", "xwd1p", "xwd1n", "xccp", "xccn",
                                             "xwg2p", "xwg2n")]
            lines += [f"xin_{k} gp_{k} gn_{k} sp_{k} sn_{k} d1p_{k} d1n_{k} vb1 vcas vdda 0 lna_in"]
            lines += admittance(f"i2p_{k}", f"g2p_{k}", y_in2, dc_path=True)
            lines += admittance(f"i2n_{k}", f"g2n_{k}", y_in2, dc_path=True)
            outputs.append(f"v(d1p_{k}) - v(d1n_{k})")
        for k, current in enumerate(currents):
            k2 = k + len(emfs)
            lines += [f"* stage 2 at {current * 1e3:.3f} mA a side",
                      f"isp_{k2} 0 d1p_{k2} dc 0 sin(0 {current:.6e} 4.5e9)",
                      f"isn_{k2} 0 d1n_{k2} dc 0 sin(0 {-current:.6e} 4.5e9)"]
            lines += admittance(f"o1p_{k2}", f"d1p_{k2}", y22) + admittance(f"o1n_{k2}", f"d1n_{k2}", y22)
            lines += [copy(n, k2) for n in ("xld1p", "xld1n", "xrq1p", "xrq1n", "xwd1p", "xwd1n", "xccp", "xccn",
                                              "xwg2p", "xwg2n", "xld2p", "xld2n", "xwd2p", "xwd2n", "xcop", "xcon",
                                              "xwop", "xwon", "xrop", "xron")]
            lines += [f"xvga_{k2} g2p_{k2} g2n_{k2} d2p_{k2} d2n_{k2} vb2 vcas vdda vdda vdda vdda 0 lna_vga",
                      f"rlp_{k2} rfout_p_{k2} 0 50", f"rln_{k2} rfout_n_{k2} 0 50"]
            lines += admittance(f"dtp_{k2}", f"rfout_p_{k2}", y_port) + admittance(f"dtn_{k2}", f"rfout_n_{k2}", y_port)
            outputs.append(f"v(rfout_p_{k2}) - v(rfout_n_{k2})")
        lines += ["", ".control", "op"]
        for stage, (instance, cascode, x, drain) in {1: ("xin_0", cascode1, x1, "d1p_0"),
                                                      2: (f"xvga_{len(emfs)}", cascode2, x2, f"d2p_{len(emfs)}")}.items():
            path = device_path(f"{instance}.{cascode}", "nmos")
            lines += [f"let room = v({drain}) - v({instance}.{x}) - {path}[vdss]",
                      f'echo "headroom{stage}_v = $&room"']
        lines += ["* reltol 1e-3: the stages' gains within 0.05 dB of the small-signal model at the lowest level",
                  "option reltol=1e-3", "tran 2p 6n 4.5n"]
        lines += [f"let out{k} = {expression}" for k, expression in enumerate(outputs)]
        lines += ["wrdata large_signal.txt " + " ".join(f"out{k}" for k in range(len(outputs))), ".endc", ".end"]
        return "\n".join(lines) + "\n"


def admittance(name, node, y, dc_path=False):
    """Noiseless elements from node to ground with admittance y at 4.5 GHz; DC-blocked unless
    dc_path, which leaves the resistor's DC path (for a node that has no other)."""
    omega = 2 * math.pi * model.FREQ
    lines = []
    if y.real > 0 and dc_path:
        lines += [f"r{name} {node} 0 {1 / y.real:.6e} noisy=0"]
    elif y.real > 0:
        lines += [f"r{name} {node} {name}_r {1 / y.real:.6e} noisy=0", f"c{name}_r {name}_r 0 1u"]
    if y.imag > 0:
        lines += [f"c{name} {node} 0 {y.imag / omega:.6e}"]
    elif y.imag < 0:
        lines += [f"l{name} {node} {name}_l {-1 / (y.imag * omega):.6e}", f"c{name}_l {name}_l 0 1u"]
    return lines


# reading the decks' outputs

def complex_rows(path, vectors, rows):
    _, values = wrdata_read(path, vectors, rows)
    return values


def wrdata_read(path, vectors, rows, complex_values=True):
    """Scale and values of a wrdata file; rows None takes any number from two."""
    scale, values = wrdata.read(path, vectors, complex_values=complex_values, min_rows=rows or 2)
    if rows is not None and len(scale) != rows:
        raise BenchError(f"{path}: {len(scale)} rows, expected {rows}")
    return scale, values


def printed_vectors(path):
    """{name: value} of a file written by 'print all' of a one-point plot ('name = value' lines)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        if " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: '{line.strip()}' is not 'name = number'") from None
    if not values:
        raise BenchError(f"{path}: no vectors")
    return values


def ports(rows, columns):
    """Half-circuit [port 1, port 2] voltages and currents, and the inner node, of each row.

    columns: v1p v1n v2p v2n i1p i1n i2p i2n nodep noden.
    """
    h = [model.half(rows[:, k], rows[:, k + 1]) for k in range(0, columns, 2)]
    return np.stack([h[0], h[1]], axis=1), np.stack([h[2], h[3]], axis=1), h[4]


def stage_parameters(first, second):
    """Y and the inner node's gains, row by row, from the two excitations' files."""
    v_a, i_a, node_a = ports(first, 10)
    v_b, i_b, node_b = ports(second, 10)
    y = [model.two_port(v_a[k], i_a[k], v_b[k], i_b[k]) for k in range(len(first))]
    node = [model.node_gains(node_a[k], node_b[k], v_a[k], v_b[k]) for k in range(len(first))]
    return y, node


def encode(value):
    """JSON form: complex as [re, im], arrays as lists."""
    if isinstance(value, dict):
        return {str(k): encode(v) for k, v in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [encode(v) for v in value]
    if isinstance(value, (complex, np.complexfloating)):
        return [float(value.real), float(value.imag)]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def kit_mismatch(header):
    """A_VT of the kit's lv NMOS and PMOS (mV um), from the mismatch library beside its corner files."""
    text = pathlib.Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{header}: no cornerMOSlv.lib")
    library = pathlib.Path(match.group(1)) / "sg13g2_moslv_mismatch.lib"
    if not library.is_file():
        raise BenchError(f"{library}: missing")
    avt = {}
    for kind in ("nmos", "pmos"):
        found = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", library.read_text())
        if not found:
            raise BenchError(f"{library}: no delvto of lv {kind}")
        avt[kind] = float(found.group(1)) * 1e3
    return avt


# noise groups

def classify_stage1(cells):
    inner = cells["lna_in"]["instances"]
    devices = mos(cells, "lna_in")
    top = {"xlgp": "gate_inductor", "xlgn": "gate_inductor", "xcbp": "dc_block", "xcbn": "dc_block",
           "xlsp": "degeneration", "xlsn": "degeneration", "xld1p": "load", "xld1n": "load",
           "xrq1p": "load", "xrq1n": "load", "xbias": "bias"}

    def classify(path):
        if path[0] == "xin":
            name = path[1]
            if name in devices:
                d, g, s, b, kind, _ = devices[name]
                if g == "vcas":
                    return "cascode"
                return "other" if g == "gnd" else "input_pair"
            if name in inner and inner[name][1] == "rppd":
                return "gate_bias"
            return "gate_metal"
        return top.get(path[0], None if path[0] in ("rsp", "rsn") else "other")
    return classify


def classify_stage2(path):
    groups = {"xvga": "stage2", "xccp": "interstage", "xccn": "interstage",
              "xld2p": "output", "xld2n": "output", "xcop": "output", "xcon": "output",
              "xrop": "output", "xron": "output", "xdet": "detector", "rvref": "detector",
              "xbias": "bias2"}
    if path[0] in ("xld1p", "xld1n", "xrq1p", "xrq1n") or path[0].startswith(("ry", "isp", "isn", "rl")):
        return None
    return groups.get(path[0], "other2")


# the run

def pass_one(decks, folder, pool, temperature):
    temperatures = sorted(set(DETECTOR_TEMPERATURES) | {temperature})
    jobs = {f"det{t:+.0f}": pool.submit(run_deck, folder, f"model_det_{i}", decks.detector_tran(t))
            for i, t in enumerate(temperatures)}
    jobs["settle"] = pool.submit(run_deck, folder, "model_settle", decks.bias_settling())
    jobs["stage2"] = pool.submit(run_deck, folder, "model_stage2", decks.stage2())
    jobs["stage1"] = pool.submit(run_deck, folder, "model_stage1", decks.stage1())
    jobs["passives"] = pool.submit(run_deck, folder, "model_passives", decks.passives())
    jobs["det_ac"] = pool.submit(run_deck, folder, "model_det_ac", decks.detector_ac())
    logs = {name: job.result() for name, job in jobs.items()}

    passives = complex_rows(folder / "passives_z.txt", len(ROLES), 1)[0]
    params = {"passives": {role: -1 / passives[k] for k, role in enumerate(ROLES)}}

    y1, source = stage_parameters(complex_rows(folder / "stage1_in.txt", 10, 16),
                                  complex_rows(folder / "stage1_out.txt", 10, 16))
    bias = echoed(logs["stage1"][0], [f"{node}_c{c}" for node in BIAS_NODES for c in range(16)], "model_stage1")
    params["stage1"] = {"y": y1, "source_gain": source,
                        "bias_v": [{node: bias[f"{node}_c{c}"] for node in BIAS_NODES} for c in range(16)]}

    y2, x_gain = stage_parameters(complex_rows(folder / "stage2_in.txt", 10, 64),
                                  complex_rows(folder / "stage2_out.txt", 10, 64))
    gm = echoed(logs["stage2"][0], [f"gm2_c{c}" for c in range(16)], "model_stage2")
    params["stage2"] = {"y": [[y2[4 * c + level] for level in range(4)] for c in range(16)],
                        "x_gain": [[x_gain[4 * c + level][0] for level in range(4)] for c in range(16)],
                        "gm": [gm[f"gm2_c{c}"] for c in range(16)]}

    rows = complex_rows(folder / "detector_y.txt", 8, 1)[0]
    detector = {"y_in_off": -model.half(rows[2], rows[3]) / model.half(rows[0], rows[1]),
                "y_in_on": -model.half(rows[6], rows[7]) / model.half(rows[4], rows[5]),
                "threshold_mv": {}, "slope_mv_per_db": {}}
    operating = echoed(logs["det_ac"][0], ["rep_level", "follower_gm_id", "sink_gm_id"], "model_det_ac")
    for t in temperatures:
        f = echoed(logs[f"det{t:+.0f}"][0], ["det_lo_mv", "det_hi_mv", "amp_lo_mv", "amp_hi_mv"], f"detector at {t:g} C")
        amplitude, slope = model.tone_crossing((f["amp_lo_mv"], f["det_lo_mv"]), (f["amp_hi_mv"], f["det_hi_mv"]))
        detector["threshold_mv"][f"{t:g}"] = amplitude
        detector["slope_mv_per_db"][f"{t:g}"] = slope
    params["detector"] = detector

    settle = echoed(logs["settle"][0], [f"{p}_{w}" for p in ("vi1", "vi2") for w in ("before", "late", "end")],
                    "model_settle")
    residual = model.msb_residual_pct({p: (settle[f"{p}_before"], settle[f"{p}_late"], settle[f"{p}_end"])
                                       for p in ("vi1", "vi2")})
    params["settling"] = {"msb_residual_pct": residual}
    times = {name: log[1] for name, log in logs.items()}
    return params, operating, times


def pass_two(decks, folder, pool, params, code, operating):
    y22 = model.stage1_output_admittance(params, code)
    y_in2 = model.chain(params, code, 3)["y_in2"]
    y_det = model.detector_admittance(params, "off")
    emfs = [math.sqrt(200 * 10 ** (p / 10) * 1e-3) for p in LARGE_SIGNAL_DBM]
    currents = [abs(model.drain_current_per_emf(params, code)) * e for e in emfs]
    jobs = {"top": pool.submit(run_deck, folder, "model_top", decks.top_sp(code)),
            "noise1": pool.submit(run_deck, folder, "model_noise1", decks.noise_stage1(code)),
            "noise2": pool.submit(run_deck, folder, "model_noise2", decks.noise_stage2(code, y22)),
            "large": pool.submit(run_deck, folder, "model_large", decks.large_signal(
                code, params["stage1"]["bias_v"][code], emfs, currents, y_in2, y22, y_det)),
            "cmp": pool.submit(run_deck, folder, "model_cmp", decks.comparator(operating["rep_level"])),
            "cmp_offset": pool.submit(run_deck, folder, "model_cmp_offset",
                                      decks.comparator_offset(operating["rep_level"]))}
    logs = {name: job.result() for name, job in jobs.items()}

    top = echoed(logs["top"][0], [f"top{kind}_l{level}" for level in model.LEVELS for kind in ("", "_s11")],
                 "model_top")

    h1 = complex_rows(folder / "noise1_h.txt", 2, 1)[0]
    h2 = complex_rows(folder / "noise2_h.txt", 2, 1)[0]
    params["noise"] = {
        "stage1": {"transfer": h1[0] - h1[1],
                   "terms": model.noise_groups(printed_vectors(folder / "noise1_s.txt"), classify_stage1(decks.cells))},
        "stage2": {"transfer": h2[0] - h2[1],
                   "terms": model.noise_groups(printed_vectors(folder / "noise2_s.txt"), classify_stage2)},
    }

    time_s, outputs = wrdata_read(folder / "large_signal.txt", 2 * len(emfs), None, complex_values=False)
    amplitude = [model.fundamental(time_s, outputs[:, k]) for k in range(2 * len(emfs))]
    room = echoed(logs["large"][0], ["headroom1_v", "headroom2_v"], "model_large")
    params["large_signal"] = {"emf_v": emfs, "stage1_out_v": amplitude[:len(emfs)],
                              "current_a": currents, "stage2_out_v": amplitude[len(emfs):], **room}

    comparator = echoed(logs["cmp"][0], ["latch_vth", "preamp_gain"], "model_cmp")
    offset = echoed(logs["cmp_offset"][0], ["q_low", "q_high", "comparator_offset_mv"], "model_cmp_offset")
    if (offset["q_low"], offset["q_high"]) != (0, 1):
        raise BenchError(f"model_cmp_offset: q is {offset['q_low']:g} at -5 mV and {offset['q_high']:g} "
                         f"at +5 mV, expected 0 and 1 (no flip within +/-5 mV, or a swapped sense)")
    # the model's own search terms: its large-signal prediction at the tone, the gain's from the
    # stages' sweeps and the detector's from stage 2's own output at the tone (the detected
    # level against the fundamental there), and the comparator's offset
    gain_part = model.tone_compression_db(params, code)
    c1 = model.compression_db(np.array(emfs), np.array(amplitude[:len(emfs)]), model.tone_emf())
    tone_current = abs(model.drain_current_per_emf(params, code)) * model.tone_emf() * 10 ** (c1 / 20)
    _, seconds = pool.submit(run_deck, folder, "model_det_tone", decks.detector_at_tone(
        params["stage1"]["bias_v"][code], tone_current, y22)).result()
    logs["det_tone"] = (None, seconds)
    time_s, values = wrdata_read(folder / "detector_tone.txt", 2, None, complex_values=False)
    start, stop = DETECTOR_WINDOW_S
    dr_mv = 1e3 * model.window_mean(time_s, values[:, 0], start, stop)
    # the fundamental as a top gain against the tone's EMF: the same E on both sides
    detector_part = (model.detected_level_db(params, dr_mv)
                     - model.tone_gain_db(time_s, values[:, 1], start, stop, model.tone_emf()))
    params["search"] = {"large_signal_db": gain_part + detector_part, "large_signal_gain_db": gain_part,
                        "large_signal_detector_db": detector_part,
                        "comparator_offset_mv": offset["comparator_offset_mv"]}
    avt = kit_mismatch(decks.header)
    detector = decks.detector_devices()
    preamp, latch = decks.comparator_devices()

    def area(cell_name, names):
        return sum(area_um2(mos(decks.cells, cell_name)[n][5], f"{cell_name} {n}") for n in names)

    params["mismatch"] = {
        "avt_nmos": avt["nmos"], "avt_pmos": avt["pmos"],
        "follower_det_um2": area("peak_det", detector["follower"]),
        "follower_rep_um2": area("peak_det", detector["replica"]),
        "sink_um2": area("peak_det", detector["sink"]),
        "sink_gm_id": operating["sink_gm_id"], "follower_gm_id": operating["follower_gm_id"],
        "preamp_um2": area("strongarm", preamp), "latch_um2": area("strongarm", latch),
        "preamp_gain": comparator["preamp_gain"],
    }
    # the offset term's spread, measured on the drawn blocks (`make offset-sigma`)
    sigma, where = model.corner_sigma_mv(read_measured_offsets(), params["corner"])
    params["mismatch"].update(measured_sigma_mv=sigma, measured_sigma_from=where)
    return top, {name: log[1] for name, log in logs.items()}


def search_pass(decks, folder, pool):
    """The top's search on transistors: its code, its strobes and Sdd21 at its code."""
    log, seconds = pool.submit(run_deck, folder, "model_search", decks.search()).result()
    s21 = echoed(log, ["search_s21_db"], "model_search")["search_s21_db"]
    names = ["rst_n", "done", "sat", "q3", "q2", "q1", "q0", "cmp_clk", "cmp", "det", "rep", "out"]
    time_s, values = wrdata_read(folder / "search_tran.txt", len(names), None, complex_values=False)
    # a repeated time point (a breakpoint written twice) keeps its last sample
    keep = np.append(np.diff(time_s) > 0, True)
    waves = {name: values[keep, k] for k, name in enumerate(names)}
    found = model.transistor_search(time_s[keep], waves, float(decks.vddd), SEARCH_CYCLE_S, model.tone_emf())
    found["s21_db"] = s21
    return found, seconds


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(environ["SIGNOFF_DIR"])
    started = time.monotonic()
    try:
        decks = Decks(environ)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            params, operating, times1 = pass_one(decks, folder, pool, float(environ["SIGNOFF_TEMP"]))
            params.update(corner=environ["SIGNOFF_CORNER"], temp=float(environ["SIGNOFF_TEMP"]),
                          vdd=float(environ["SIGNOFF_VDD"]))
            (folder / "model_params.json").write_text(json.dumps(encode(params), indent=1))
            params = model.load_params(folder / "model_params.json")
            gains = model.top_gain_per_code(params)
            threshold = model.threshold_db(params)
            code = model.trim_search(gains, threshold)
            top, times2 = pass_two(decks, folder, pool, params, code, operating)
            found, times2["search"] = search_pass(decks, folder, pool)
        params["code"] = code
        (folder / "model_params.json").write_text(json.dumps(encode(params), indent=1))
        params = model.load_params(folder / "model_params.json")

        levels = {level: model.sdd21_db(params, code, level) for level in model.LEVELS}
        agreement = model.agreement_db(levels, {level: top[f"top_l{level}"] for level in model.LEVELS})
        nf, nf_terms = model.noise_figure(params, code)
        compression = model.p1db(params, code)
        gm2, gm_cas, y_x, legs = model.x_node(params, code)
        factors = model.chain(params, code, 3)
        sigma = model.offsets(params)

        # the model's own search against the transistors' (code, trimmed Sdd21 with the
        # detector off, as after done)
        model_code = model.model_search(params)
        model_s21 = model.sdd21_db(params, model_code, 3, "off")
        code_diff = model.code_diff(model_code, found["code"])
        gain_diff = abs(model_s21 - found["s21_db"])
        for strobe in found["strobes"]:
            strobe["model_det_rep_mv"] = model.det_rep_mv(params, strobe["trial"])
            strobe["large_signal"] = model.large_signal_parts(params, strobe["trial"], strobe["det_rep_mv"],
                                                              strobe["tone_gain_db"])
        # the measured large-signal term: at the strobe nearest the decision (det - rep nearest
        # 0), where the detector's law is fitted (0.5 dB either side of the threshold)
        nearest = min(found["strobes"], key=lambda strobe: abs(strobe["det_rep_mv"]))
        measured = nearest["large_signal"]
        cal = model.calibration(params, measured["total"])
        sums = model.calibration_sums(cal)
        lower = model.lower_tone(measured["total"], model.offset_db(params))
    except (BenchError, ModelError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figure("code", code)
    figure("threshold_db", threshold)
    for c, gain in enumerate(gains):
        figure(f"gain_c{c}_db", gain)
    for level in model.LEVELS:
        figure(f"s21_model_l{level}_db", levels[level])
        figure(f"s21_top_l{level}_db", top[f"top_l{level}"])
    figure("s21_err_db", agreement)
    figure("sdd11_model_db", model.db(factors["sdd11"]))
    figure("sdd11_top_db", top["top_s11_l3"])
    figure("gm1_ms", abs(factors["gm1"]) * 1e3)
    figure("gm2_ms", gm2 * 1e3)
    figure("gm_cas_ms", abs(gm_cas) * 1e3)
    for leg in (0, 1, 2):
        figure(f"leg{leg}_g_ms", legs[leg].real * 1e3)
        figure(f"leg{leg}_b_ms", legs[leg].imag * 1e3)
    for level in (2, 1, 0):
        figure(f"legs_l{level}_over_gm_cas", abs(model.legs_admittance(legs, level) / gm_cas))
    figure("nf_db", nf)
    total = sum(nf_terms.values())
    for name, value in sorted(nf_terms.items()):
        figure(f"nf_{name}_pct", 100 * value / total)
    # not compressed by 1 dB within the sweeps: their top, a lower bound (p1db_reached = 0)
    figure("p1db_dbm", compression["gm_dbm"] if compression["gm_dbm"] is not None else compression["reach_dbm"])
    figure("p1db_reached", int(compression["gm_dbm"] is not None))
    figure("ls_small_signal_db", compression["small_signal_db"])
    for stage in ("stage1", "stage2"):
        figure(f"a1_{stage}", compression[stage][0])
        figure(f"a3_{stage}", compression[stage][1])
    for name in ("headroom1_v", "headroom2_v"):
        figure(name, params["large_signal"][name])
    for t, mv in params["detector"]["threshold_mv"].items():
        figure(f"threshold_{t.replace('-', 'm')}c_db", model.threshold_gain_db(mv))
    figure("det_slope_mv_per_db", model.detector_slope(params))
    for name, value in sigma.items():
        figure(f"offset_{name}_mv", value)
    # the Pelgrom parts above are printed for comparison; the offset term takes this spread
    figure("offset_measured_mv", model.measured_sigma_mv(params))
    print(f"offset_measured_from: {params['mismatch']['measured_sigma_from']}")
    figure("settle_residual_pct", params["settling"]["msb_residual_pct"])
    # the transistors' search (model_search deck) and the model's
    figure("search_code", found["code"])
    figure("search_sat", found["sat"])
    figure("search_s21_db", found["s21_db"])
    figure("model_code", model_code)
    figure("model_s21_db", model_s21)
    figure("model_code_diff", code_diff)
    figure("model_gain_diff_db", gain_diff)
    figure("model_ls_predicted_db", params["search"]["large_signal_db"])
    figure("model_ls_gain_db", params["search"]["large_signal_gain_db"])
    figure("model_ls_detector_db", params["search"]["large_signal_detector_db"])
    figure("comparator_offset_mv", params["search"]["comparator_offset_mv"])
    figure("decision_threshold_db", model.decision_threshold_db(params))
    for k, strobe in enumerate(found["strobes"]):
        figure(f"strobe{k}_trial", strobe["trial"])
        figure(f"strobe{k}_decision", strobe["decision"])
        figure(f"strobe{k}_det_rep_mv", strobe["det_rep_mv"])
        figure(f"strobe{k}_model_det_rep_mv", strobe["model_det_rep_mv"])
        figure(f"strobe{k}_tone_gain_db", strobe["tone_gain_db"])
        for part, value in strobe["large_signal"].items():
            figure(f"strobe{k}_ls_{part}_db", value)
    figure("det_rep_err_max_mv", max(abs(s["det_rep_mv"] - s["model_det_rep_mv"]) for s in found["strobes"]))
    figure("ls_trial", nearest["trial"])
    for part, value in measured.items():
        figure(f"ls_{part}_db", value)
    if lower is not None:
        # estimate: the term as the tone's power, the offset term as 1 / the tone's amplitude
        figure("ls_tone_needed_dbm", lower[0])
        figure("ls_offset_cost_db", lower[1])
    for name, (low, high) in cal.items():
        figure(f"cal_{name}_low_db", low)
        figure(f"cal_{name}_high_db", high)
    for name, (low, high, worst) in sums.items():
        figure(f"cal_{name}_low_db", low)
        figure(f"cal_{name}_high_db", high)
        figure(f"cal_{name}_db", worst)
    onchip = {name: cal[name] for name in model.ON_CHIP}
    print(f"model: largest term {model.largest_term(cal)} (all), {model.largest_term(onchip)} (on-chip)",
          file=sys.stderr)
    figure("ngspice_s", sum(times1.values()) + sum(times2.values()))
    figure("run_s", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))

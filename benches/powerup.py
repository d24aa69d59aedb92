#!/usr/bin/env python3
"""Command bench powerup: the power-up search as a restart, against the search from a settled start.

Three decks of the whole top (spice/dryad_step.spice), at the corner of $SIGNOFF_HEADER:
  A  vdda, vddd, iref and vref ramp from 0 V over RAMP_S, clk is held low (in reset a running
     clock only toggles the logic's pin cells, and the supplies are ideal), rst_n is held low;
     gear with reltol 1e-3 and a 500 ps step ceiling,
     to RESTART_LEAD_S before the release (ramp + hold); no tone (in reset the detector is
     clamped off). Every node voltage at its last point goes to an ascii raw file.
  B  the same top with .ic for every node of A's end (subcircuit-internal nodes included; one
     side of each coil is left free, so the coils' currents come from the DC solution under the
     .ic), supplies at their final values, the tone on from t = 0, rst_n low until
     RESTART_LEAD_S, then the search to done at benches/tone_tran.inc's integration (on
     Sparse: KLU cannot take the .ic).
  C  the search from a settled start (benches/rf.sp's transient: operating point, rst_n
     released at 12.5 ns).
A and C run side by side (one thread each), B after A.

Prints powerup_code (B), settled_code (C), powerup_code_diff (|difference|), powerup_hold_us,
powerup_restart_jump_mv (largest |mean of B over its first JUMP_WINDOW_S - A's end| of vdb,
vr2, det, rep and the bias lines; the mean leaves out the tone's ripple, which starts with B;
powerup_peak_*_mv keep it), vdb's and vr2's distance from the settled start at the release
(powerup_vdb_err_mv, powerup_vr2_err_mv; B at its release less C at its release), the
threshold's residue there ((vdb - vr2) less the settled start's) and det - rep before the first
strobe (B less C). A search that never reaches done fails the bench (exit 1).

For the least-hold sweep only: POWERUP_HOLD_US replaces the hold, and POWERUP_SETTLED_FROM
names a folder of an earlier run at the same corner whose c_tran.txt stands for C. The bench
row sets neither and runs at HOLD_S.
"""
import concurrent.futures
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

from dryad_step import powerup, wrdata  # noqa: E402
from dryad_step.wrdata import MeasurementError  # noqa: E402

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDDD")
TOP = ROOT / "spice" / "dryad_step.spice"
TONE = ROOT / "benches" / "tone_tran.inc"
# A and C side by side, then B (POWERUP_WORKERS=1: one after another, for two corners at once)
WORKERS = int(os.environ.get("POWERUP_WORKERS", "2"))

RAMP_S = 1e-6
# the reset hold after the ramp (supplies, iref and vref valid at RAMP_S), the least that the
# datasheet states: at vref 0.608 V, 2.0 us left the code two high at ss_cold and 3.0 us one
# high (vdb - vr2 -1.5 mV at release, falling 3.2x a us), so 4.0 us
HOLD_S = 4.0e-6
CYCLE_S = 5e-9
# A ends a whole number of cycles after t = 0 (B starts the clock at its t = 0) and
# at least this long before the release; B releases rst_n at the same point of the clock cycle
# as C (12.5 ns: mid-cycle; a release on a clock edge ended the search a cycle early)
RESTART_LEAD_S = 12.5e-9
# A's step ceiling, and the last stretch of A that is written (the last point is used)
A_TMAX_S = 500e-12
A_SAVED_S = 1e-9
# the search: 34 cycles from the release to done, run to 182.5 ns after the release (as rf.sp)
SEARCH_S = 182.5e-9
# the settled start: rf.sp's release
SETTLED_RELEASE_S = 12.5e-9
JUMP_WINDOW_S = 2e-9
TONE_EMF = 14.142e-3

# top nodes kept in the .ic (the DUT's pins not driven straight by a source)
PINS = ("rfin_p", "rfin_n", "rfout_p", "rfout_n", "iref", "vref", "clk", "rst_n", "g1", "g0",
        "trim_ovr", "t3", "t2", "t1", "t0", "done", "sat", "q3", "q2", "q1", "q0")
# nodes whose restart jump is measured
JUMP_NODES = ("xdut.xdet.vdb", "xdut.xdet.vr2", "xdut.det", "xdut.rep", "xdut.vb1", "xdut.vb2",
              "xdut.vcas")
WAVES = ("rst_n", "done", "sat", "q3", "q2", "q1", "q0", "xdut.cmp_clk") + JUMP_NODES
SHORT = {"xdut.cmp_clk": "cmp_clk", "xdut.det": "det", "xdut.rep": "rep",
         "xdut.xdet.vdb": "vdb", "xdut.xdet.vr2": "vr2"}

FAILURES = ("simulation interrupted", "doanalyses", "aborted", "timestep too small", " failed!")


class BenchError(Exception):
    """A simulation that failed or an output the bench cannot read."""


def run_deck(folder, name, text):
    """Writes the deck, runs it, and returns its log and seconds; a failed run is a BenchError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or any(mark in line.lower() for mark in FAILURES)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {result.returncode}): {errors[:3]}; see {folder / (name + '.log')}")
    return log, time.monotonic() - started


def top_lines(header, netlist, tone):
    lines = [f".include {header}", f".include {netlist}"]
    if tone:
        lines.append(f".include {TONE}")
    return lines + [f".include {TOP}", ""]


def pins_and_loads(ain):
    lines = []
    for pin in ("g1", "g0", "trim_ovr", "t3", "t2", "t1", "t0"):
        lines += [f"v{pin} {pin}_s 0 dc 0", f"r{pin} {pin}_s {pin} 100"]
    lines += ["* the calibration tone, -30 dBm available, differential, 4.5 GHz, 50 ohm a side",
              f"vp1 e1 0 dc 0 sin(0 {ain} 4.5e9)", f"vp2 e2 0 dc 0 sin(0 {-ain} 4.5e9)",
              "rp1 e1 rfin_p 50", "rp2 e2 rfin_n 50", "rp3 rfout_p 0 50", "rp4 rfout_n 0 50",
              "xdut rfin_p rfin_n rfout_p rfout_n vdda vddd 0 iref vref clk rst_n g1 g0 trim_ovr t3 t2 t1 t0",
              "+ done sat q3 q2 q1 q0 dryad_step",
              "cdone done 0 10f", "csat sat 0 10f", "cq3 q3 0 10f", "cq2 q2 0 10f", "cq1 q1 0 10f",
              "cq0 q0 0 10f", ""]
    return lines


def settled_sources(release_s):
    return ["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "iref vdda iref 50u",
            "vvref vref_s 0 0.650", "rvref vref_s vref 1k",
            "vclk clk_s 0 pulse(0 {vddd} 0 100p 100p %g %g)" % (CYCLE_S / 2 - 100e-12, CYCLE_S),
            "rclk clk_s clk 100",
            f"vrst rst_s 0 pwl(0 0 {release_s:g} 0 {release_s + 100e-12:g} {{vddd}})", "rrst rst_s rst_n 100"]


def search_control(stop_s, out, solver="klu"):
    saved = " ".join(f"v({w})" for w in WAVES)
    return [".control", f"option {solver}",
            "* XSPICE gates cut trtol to 1; 7 as the rf bench",
            "set xtrtol=7", f"save {saved}", f"tran 5p {stop_s:g} 0 $&tone_tmax",
            f"wrdata {out} {saved}", ".endc", ".end"]


def deck_a(header, netlist, end_s):
    lines = [f"powerup A: ramp from 0 V over {RAMP_S * 1e6:g} us, rst_n low, to {end_s * 1e6:g} us"]
    lines += top_lines(header, netlist, tone=False)
    lines += ["* supplies and references ramp from 0 V; iref and vref follow (an off-chip source)",
              f"vdda vdda 0 pwl(0 0 {RAMP_S:g} {{vdd}})", f"vddd vddd 0 pwl(0 0 {RAMP_S:g} {{vddd}})",
              f"iref vdda iref pwl(0 0 {RAMP_S:g} 50u)", f"vvref vref_s 0 pwl(0 0 {RAMP_S:g} 0.650)",
              "rvref vref_s vref 1k",
              "* clk held low through the ramp and the hold; B starts it",
              "vclk clk_s 0 dc 0", "rclk clk_s clk 100",
              "* rst_n held low", "vrst rst_s 0 dc 0", "rrst rst_s rst_n 100"]
    lines += pins_and_loads(0)
    # gear (the configuration's method) at reltol 1e-3: at 1e-4 the ramp took 17 minutes to
    # 1.19 us at tt, at 1e-3 108 s, and vdb and vb1 at 1.19 us agreed to 10 nV
    lines += [".options reltol=1e-3"]
    lines += [".control", "option klu", "set xtrtol=7",
              f"* gear (the configuration's options), {A_TMAX_S * 1e12:g} ps ceiling; only the last "
              f"{A_SAVED_S * 1e9:g} ns kept",
              f"tran {A_TMAX_S:g} {end_s:g} {end_s - A_SAVED_S:g} {A_TMAX_S:g}",
              "set filetype=ascii", "write a_end.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_b(header, netlist, ic):
    lines = ["powerup B: restart from A's end under .ic, release, the search to done"]
    lines += top_lines(header, netlist, tone=True)
    lines += settled_sources(RESTART_LEAD_S)
    lines += pins_and_loads(TONE_EMF)
    lines += ["* every node of A's end (one side of each coil left free)"]
    lines += [f".ic v({node})={value:.12g}" for node, value in sorted(ic.items())]
    # Sparse: KLU cannot put the .ic's entries on every node ("the needed element doesn't
    # exist in the matrix, but KLU mode cannot create a new element")
    lines += search_control(RESTART_LEAD_S + SEARCH_S, "b_tran.txt", solver="sparse")
    return "\n".join(lines) + "\n"


def deck_c(header, netlist):
    lines = ["powerup C: the search from a settled start (rf bench's transient)"]
    lines += top_lines(header, netlist, tone=True)
    lines += settled_sources(SETTLED_RELEASE_S)
    lines += pins_and_loads(TONE_EMF)
    lines += search_control(SETTLED_RELEASE_S + SEARCH_S, "c_tran.txt")
    return "\n".join(lines) + "\n"


def read_waves(path):
    time_s, values = wrdata.read(path, len(WAVES))
    # a repeated time point (a breakpoint written twice) keeps its last sample
    keep = np.append(np.diff(time_s) > 0, True)
    return time_s[keep], {SHORT.get(w, w): values[keep, k] for k, w in enumerate(WAVES)}


def at(time_s, wave, t):
    return float(np.interp(t, time_s, wave))


def figure(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        print(f"powerup: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(environ["SIGNOFF_DIR"])
    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    vddd = float(environ["SIGNOFF_VDDD"])
    hold_s = float(environ["POWERUP_HOLD_US"]) * 1e-6 if environ.get("POWERUP_HOLD_US") else HOLD_S
    end_a = math.floor((RAMP_S + hold_s - RESTART_LEAD_S) / CYCLE_S + 1e-6) * CYCLE_S
    # the hold as run: from the ramp's end to B's release
    hold_s = end_a + RESTART_LEAD_S - RAMP_S
    if end_a <= RAMP_S:
        print(f"powerup: hold {hold_s * 1e6:g} us too short", file=sys.stderr)
        return 2
    # POWERUP_SETTLED_FROM: a folder whose c_tran.txt (the settled start, same corner) is
    # reused, for the least-hold sweep; the bench row always runs C
    settled_from = environ.get("POWERUP_SETTLED_FROM")
    started = time.monotonic()
    try:
        seconds = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            job_a = pool.submit(run_deck, folder, "powerup_a", deck_a(header, netlist, end_a))
            job_c = None if settled_from else pool.submit(run_deck, folder, "powerup_c", deck_c(header, netlist))
            seconds["a"] = job_a.result()[1]
            last = powerup.read_raw_last(folder / "a_end.raw")
            skip = powerup.coil_inner_nodes(TOP.read_text())
            ic = powerup.initial_conditions(last, PINS, skip)
            seconds["b"] = pool.submit(run_deck, folder, "powerup_b", deck_b(header, netlist, ic)).result()[1]
            if job_c is not None:
                seconds["c"] = job_c.result()[1]
        tb, wb = read_waves(folder / "b_tran.txt")
        tc, wc = read_waves(pathlib.Path(settled_from or folder) / "c_tran.txt")
        code_b, done_b = powerup.found_code(tb, wb, vddd)
        code_c, done_c = powerup.found_code(tc, wc, vddd)
        rel_b = powerup.release_time(tb, wb["rst_n"], vddd)
        rel_c = powerup.release_time(tc, wc["rst_n"], vddd)
        jumps, peaks = {}, {}
        for node in JUMP_NODES:
            if node not in ic:
                raise BenchError(f"{node} not among A's nodes")
            jumps[node] = powerup.mean_jump_mv(tb, wb[SHORT.get(node, node)], ic[node], JUMP_WINDOW_S)
            peaks[node] = powerup.jump_mv(tb, wb[SHORT.get(node, node)], ic[node], JUMP_WINDOW_S)
        worst = max(jumps, key=jumps.get)
        vdb_err = 1e3 * (at(tb, wb["vdb"], rel_b) - at(tc, wc["vdb"], rel_c))
        vr2_err = 1e3 * (at(tb, wb["vr2"], rel_b) - at(tc, wc["vr2"], rel_c))
        strobe_b = powerup.first_strobe_det_rep_mv(tb, wb, vddd)
        strobe_c = powerup.first_strobe_det_rep_mv(tc, wc, vddd)
    except (BenchError, MeasurementError, OSError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    figure("powerup_code", code_b)
    figure("settled_code", code_c)
    figure("powerup_code_diff", abs(code_b - code_c))
    figure("powerup_hold_us", hold_s * 1e6)
    figure("powerup_ramp_us", RAMP_S * 1e6)
    figure("powerup_restart_jump_mv", jumps[worst])
    for node, value in jumps.items():
        figure(f"powerup_jump_{node.split('.')[-1]}_mv", value)
    # the largest excursion, the tone's ripple (on from B's t = 0, off in A) included
    for node, value in peaks.items():
        figure(f"powerup_peak_{node.split('.')[-1]}_mv", value)
    figure("powerup_vdb_err_mv", vdb_err)
    figure("powerup_vr2_err_mv", vr2_err)
    figure("powerup_residue_mv", vdb_err - vr2_err)
    figure("powerup_strobe0_det_rep_mv", strobe_b)
    figure("settled_strobe0_det_rep_mv", strobe_c)
    figure("powerup_strobe0_diff_mv", strobe_b - strobe_c)
    figure("powerup_done_cycles", int(round((done_b - rel_b) / CYCLE_S)))
    figure("settled_done_cycles", int(round((done_c - rel_c) / CYCLE_S)))
    figure("powerup_ic_nodes", len(ic))
    for name, value in seconds.items():
        figure(f"ngspice_{name}_s", value)
    figure("run_s", time.monotonic() - started)
    print(f"powerup: largest jump at {worst}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))

#!/usr/bin/env python3
"""The logic bench: dryad_ctrl's cocotb bench and its reset test, in Icarus.

Run from the project's root; build files go to $SIGNOFF_DIR. Prints
  failures = N       failed checks of the cocotb bench (tests/logic/cocotb_ctrl.py) on the RTL
  reset_unknown = N  output bits X or Z in reset (tests/logic/tb_ctrl_reset.sv), on the RTL and
                     on its cell netlist (scripts/synth_ctrl.tcl, the kit's Verilog cell models)
and counts beside them. Exits non-zero, printing neither, when a simulation could not run.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
LOGIC = ROOT / "tests" / "logic"
RTL = ROOT / "rtl" / "dryad_ctrl.sv"
RESET_BENCH = LOGIC / "tb_ctrl_reset.sv"
COCOTB_TESTS = ["corner_curves", "every_code", "range_ends", "no_tone_and_stuck", "release_phases",
                "reset_during_search"]
MIN_CHECKS = 5000
MIN_RESET_CHECKS = 100
TIMEOUT = 600


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path


def run(command, what, log, **kwargs):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, **kwargs)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{what} failed (exit {done.returncode}), log {log}:\n{text[-3000:]}")
    return text


def run_cocotb(rtl, work):
    """The cocotb bench on the RTL: {'checks', 'failures', 'cases'}."""
    need(rtl)
    tool("iverilog")
    tool("vvp")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    result = work / "cocotb_counts.json"
    xml = work / "cocotb_results.xml"
    for stale in (result, xml):
        stale.unlink(missing_ok=True)
    if str(LOGIC) not in sys.path:
        sys.path.insert(0, str(LOGIC))
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel="dryad_ctrl", build_dir=work / "cocotb_build",
                     always=True, timescale=("1ns", "1ps"), log_file=work / "cocotb_build.log")
        runner.test(test_module="cocotb_ctrl", hdl_toplevel="dryad_ctrl", build_dir=work / "cocotb_build",
                    test_dir=work, results_xml=str(xml), seed=1, log_file=work / "cocotb_test.log",
                    extra_env={"DRYAD_LOGIC_RESULT": str(result), "COCOTB_ANSI_OUTPUT": "0"})
    except SystemExit as stop:
        raise BenchError(f"cocotb simulation failed (exit {stop.code}); see {work}/cocotb_*.log") from None
    except Exception as error:  # noqa: BLE001 - the runner raises several kinds
        raise BenchError(f"cocotb could not run: {error!r}") from None
    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    if failed or tests != len(COCOTB_TESTS):
        raise BenchError(f"{failed} of {tests} cocotb tests raised (expected {len(COCOTB_TESTS)} run "
                         f"to the end); see {work}/cocotb_test.log")
    try:
        counts = json.loads(result.read_text())["tests"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"no counts from the cocotb bench: {error}") from None
    missing = [name for name in COCOTB_TESTS if name not in counts]
    if missing:
        raise BenchError(f"cocotb tests {missing} wrote no counts")
    last = counts[COCOTB_TESTS[-1]]
    if last["checks"] < MIN_CHECKS:
        raise BenchError(f"the cocotb bench made {last['checks']} checks, fewer than {MIN_CHECKS}")
    return last


def cocotb_failures(work):
    """FAIL lines of the last cocotb run."""
    log = pathlib.Path(work) / "cocotb_test.log"
    if not log.is_file():
        return []
    return [line.strip() for line in log.read_text().splitlines() if "FAIL " in line]


def synth_cells(rtl, work):
    """The cell netlist of this RTL (scripts/synth_ctrl.tcl) and the kit's cell models."""
    need(rtl)
    out = pathlib.Path(work) / "cells"
    env = dict(os.environ, LOGIC_OUT=str(out), LOGIC_RTL=str(rtl))
    env.setdefault("TMPDIR", "/tmp")
    run([tool("yosys"), "-q", "-c", "scripts/synth_ctrl.tcl"], "yosys", pathlib.Path(work) / "synth.log",
        cwd=ROOT, env=env)
    netlist = need(out / "dryad_ctrl.v")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's cell models are needed")
    folder = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [netlist, need(folder / "sg13g2_stdcell.v"), need(folder / "sg13g2_udp.v")]


def run_reset(sources, work, name):
    """The reset test on these sources: (unknown output bits, checks)."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"reset_{name}.vvp"
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         *map(str, sources), str(need(RESET_BENCH))], f"iverilog ({name})", work / f"reset_{name}_build.log")
    text = run([tool("vvp"), "-n", str(image)], f"reset test ({name})", work / f"reset_{name}.log")
    found = {key: re.findall(rf"^{key} = (\d+)$", text, re.M) for key in ("reset_checks", "reset_unknown")}
    for key, values in found.items():
        if len(values) != 1:
            raise BenchError(f"reset test ({name}) printed {key} {len(values)} times; it did not finish")
    checks, unknown = int(found["reset_checks"][0]), int(found["reset_unknown"][0])
    if checks < MIN_RESET_CHECKS:
        raise BenchError(f"reset test ({name}) made {checks} checks, fewer than {MIN_RESET_CHECKS}")
    return unknown, checks


def measure(rtl, work):
    """Every figure of the bench for this RTL, as {name: number}."""
    work = pathlib.Path(work)
    counts = run_cocotb(rtl, work / "cocotb")
    rtl_unknown, rtl_checks = run_reset([rtl], work / "reset", "rtl")
    cell_unknown, cell_checks = run_reset(synth_cells(rtl, work / "reset"), work / "reset", "cells")
    return {
        "failures": counts["failures"],
        "checks": counts["checks"],
        "cases": counts["cases"],
        "reset_unknown": rtl_unknown + cell_unknown,
        "reset_unknown_rtl": rtl_unknown,
        "reset_unknown_cells": cell_unknown,
        "reset_checks": rtl_checks + cell_checks,
    }


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        sys.exit("logic: SIGNOFF_DIR is not set")
    try:
        figures = measure(need(RTL), pathlib.Path(work))
    except BenchError as error:
        sys.exit(f"logic: {error}")
    for line in cocotb_failures(pathlib.Path(work) / "cocotb")[:20]:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

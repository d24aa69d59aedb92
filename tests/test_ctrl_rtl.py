import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "dryad_ctrl.sv"
BENCH = ROOT / "tests" / "logic" / "tb_dryad_ctrl.sv"
CASES = 39


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH: the control logic's bench cannot run")
    return path


def kit_verilog():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the kit's cell models are needed for the gate-level run")
    folder = pathlib.Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            pytest.fail(f"kit cell model missing: {path}")
    return files


def run_bench(sources, work):
    image = work / "bench.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale",
         "-o", str(image), *map(str, sources), str(BENCH)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = ran.stdout + ran.stderr
    assert ran.returncode == 0, f"vvp failed:\n{log}"
    return log


def judge(log):
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    found = {key: re.search(rf"^{key} = (\d+)$", log, re.M) for key in ("cases", "checks", "failures")}
    for key, match in found.items():
        assert match, f"bench printed no '{key} = N'; it did not finish:\n{log[-2000:]}"
    assert int(found["cases"].group(1)) == CASES, f"bench ran {found['cases'].group(1)} cases, expected {CASES}"
    assert int(found["checks"].group(1)) > 5000, "bench made too few checks"
    assert not failed and int(found["failures"].group(1)) == 0, "\n".join(failed[:40])


def test_rtl(tmp_path):
    judge(run_bench([RTL], tmp_path))


def test_cell_netlist(tmp_path):
    # the synthesised cells, on the kit's Verilog models
    yosys = tool("yosys")
    out = tmp_path / "logic"
    env = dict(os.environ, LOGIC_OUT=str(out), TMPDIR="/tmp")
    synth = subprocess.run([yosys, "-q", "-c", "scripts/synth_ctrl.tcl"], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=300)
    assert synth.returncode == 0, f"yosys failed:\n{synth.stdout}{synth.stderr}"
    netlist = out / "dryad_ctrl.v"
    assert netlist.is_file(), f"yosys wrote no {netlist}"
    text = netlist.read_text()
    assert "module dryad_ctrl(" in text.replace(" (", "("), "cell netlist has no module dryad_ctrl"
    assert not re.search(r"\\\$|sg13g2_(sdf|lgcp|slgcp|dl)", text), "generic, scan, gating or latch cells left"
    judge(run_bench([netlist, *kit_verilog()], tmp_path))


def test_bench_catches_a_kept_bit(tmp_path):
    # the search keeps the bit on cmp = 1
    broken = tmp_path / "dryad_ctrl.sv"
    text = RTL.read_text()
    assert "code_next[i] = ~cmp;" in text
    broken.write_text(text.replace("code_next[i] = ~cmp;", "code_next[i] = 1'b1;"))
    log = run_bench([broken], tmp_path)
    assert re.search(r"^failures = [1-9]\d*$", log, re.M), "bench missed a search that keeps every bit"

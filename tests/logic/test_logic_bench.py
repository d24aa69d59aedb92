"""benches/logic.py on the RTL, on planted slips, and on inputs it cannot run."""
import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "dryad_ctrl.sv"
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def slipped(tmp_path, old, new):
    """The RTL with one text slip, in tmp_path."""
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in the RTL"
    path = tmp_path / "dryad_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def test_clean_rtl(tmp_path):
    figures = logic.measure(RTL, tmp_path)
    assert figures["failures"] == 0, logic.cocotb_failures(tmp_path / "cocotb")[:10]
    assert figures["reset_unknown"] == 0
    assert figures["checks"] > 5000
    assert figures["cases"] == 35


def test_planted_fault_patch(tmp_path):
    # tests/faults/search_keeps_bit.patch applied to a copy of the RTL
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "search_keeps_bit.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    counts = logic.run_cocotb(tmp_path / "rtl" / "dryad_ctrl.sv", tmp_path / "cocotb")
    assert counts["failures"] > 0


def test_clock_left_running(tmp_path):
    rtl = slipped(tmp_path, "else        clk_en <= ~done;", "else        clk_en <= 1'b1;")
    counts = logic.run_cocotb(rtl, tmp_path / "cocotb")
    assert counts["failures"] > 0
    assert any("gated clock edges after done" in line for line in logic.cocotb_failures(tmp_path / "cocotb"))


def test_sh_follows_g_in_the_search(tmp_path):
    rtl = slipped(tmp_path, "assign sh[1] = search | g[1];", "assign sh[1] = g[1];")
    counts = logic.run_cocotb(rtl, tmp_path / "cocotb")
    assert counts["failures"] > 0
    assert any("sh at g=" in line for line in logic.cocotb_failures(tmp_path / "cocotb"))


def test_sat_not_raised(tmp_path):
    rtl = slipped(tmp_path, "(code_next == 4'b0000) || (code_next == 4'b1111)", "(code_next == 4'b0000)")
    counts = logic.run_cocotb(rtl, tmp_path / "cocotb")
    assert counts["failures"] > 0


def test_flop_left_out_of_reset(tmp_path):
    rtl = slipped(tmp_path, "      sat       <= 1'b0;\n", "")
    unknown, checks = logic.run_reset([rtl], tmp_path, "rtl")
    assert unknown >= checks                       # sat unknown at every check
    unknown, _ = logic.run_reset(logic.synth_cells(rtl, tmp_path), tmp_path, "cells")
    assert unknown > 0


def test_garbled_rtl_cannot_run(tmp_path):
    rtl = slipped(tmp_path, "endmodule", "endmodul")
    with pytest.raises(logic.BenchError):
        logic.run_cocotb(rtl, tmp_path / "cocotb")
    with pytest.raises(logic.BenchError):
        logic.run_reset([rtl], tmp_path, "rtl")
    with pytest.raises(logic.BenchError):
        logic.run_cocotb(tmp_path / "missing.sv", tmp_path / "cocotb")


def test_command_line(tmp_path):
    bench = [sys.executable, str(ROOT / "benches" / "logic.py")]
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    done = subprocess.run(bench, cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "failures" not in done.stdout
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run(bench, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines and "reset_unknown = 0" in lines


def test_missing_signal_cannot_run(tmp_path):
    # the bench watches the gated clock by name: without it the bench cannot run, and says so
    rtl = tmp_path / "dryad_ctrl.sv"
    rtl.write_text(RTL.read_text().replace("gclk", "clk_g"))
    with pytest.raises(logic.BenchError, match="failed|raised"):
        logic.run_cocotb(rtl, tmp_path / "cocotb")

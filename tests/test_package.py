import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, single_ended, write_state
from dryad_step import package
from dryad_step.wrdata import MeasurementError

SCRIPT = ROOT / "benches" / "package_post.py"

# a grid wider than the deck's: points outside 0.5 to 20 GHz must not count
GRID = 0.3e9 + 50e6 * np.arange(399)
OUTSIDE = (GRID < 0.5e9 - 1e3) | (GRID > 20e9 + 1e3)

STEP_V = 0.05
STEP_AT_S = 5.05e-9


def unilateral(s21, s22, frequency=GRID):
    """Matched-input unilateral two-ports: mu = 1 / |S22|."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    s[:, 1, 1] = s22
    return s


def write_package_states(folder, dd_s22=None, cc_s22=None):
    """Every state of the deck; dd_s22 / cc_s22 map a state to its |S22| in the band."""
    for state in package.STATES:
        sdd = unilateral(10, (dd_s22 or {}).get(state, 0.5))
        scc = unilateral(3, (cc_s22 or {}).get(state, 0.4))
        # far outside the span both modes are unstable; the figures must not see it
        sdd[OUTSIDE, 1, 1] = 2.0
        scc[OUTSIDE, 1, 1] = 2.0
        write_state(folder, state, GRID, single_ended(sdd, scc))


def board_and_chip(tau_s, time=None):
    """The board's 50 mV step at 5 ns (100 ps ramp) and the chip's supply ringing after it:
    chip = 1.19 V + step (1 - exp(-t / tau) cos(2 pi 500 MHz t)), t from the step's midpoint."""
    if time is None:
        time = np.arange(0, 110e-9 + 1e-15, 10e-12)
    board = 1.2 + STEP_V * np.clip((time - 5e-9) / 100e-12, 0, 1)
    after = np.clip(time - STEP_AT_S, 0, None)
    chip = 1.19 + np.where(time >= STEP_AT_S,
                           STEP_V * (1 - np.exp(-after / tau_s) * np.cos(2 * np.pi * 500e6 * after)), 0)
    return time, chip, board


def write_step(folder, time, chip, board):
    np.savetxt(folder / "pkg_step.txt", np.column_stack([time, chip, time, board]), fmt="%.12e")


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


@pytest.fixture
def package_folder(tmp_path):
    write_package_states(tmp_path, dd_s22={"c15_l3": 0.8}, cc_s22={"c0_l1": 1.25})
    write_step(tmp_path, *board_and_chip(20e-9))
    return tmp_path


def test_least_mu_of_each_mode_and_where(tmp_path):
    write_package_states(tmp_path, dd_s22={"c15_l3": 0.8, "c0_l2": 0.7}, cc_s22={"c0_l1": 1.25})
    figures = package.mu_figures(tmp_path)
    assert figures["pkg_mu_dd_min"] == pytest.approx(1.25, rel=1e-6)
    assert figures["pkg_mu_cc_min"] == pytest.approx(0.8, rel=1e-6)
    assert (figures["pkg_mu_dd_code"], figures["pkg_mu_dd_level"]) == (15, 3)
    assert (figures["pkg_mu_cc_code"], figures["pkg_mu_cc_level"]) == (0, 1)


def test_mu_needs_every_state(tmp_path):
    write_package_states(tmp_path)
    (tmp_path / "sp_c0_l0_e3.txt").unlink()
    with pytest.raises(MeasurementError, match="sp_c0_l0_e3.txt: missing"):
        package.mu_figures(tmp_path)


def test_mu_needs_the_whole_span(tmp_path):
    write_package_states(tmp_path)
    for path in tmp_path.glob("sp_c15_l1_e*.txt"):
        rows = path.read_text().splitlines()
        path.write_text("\n".join(rows[:300]) + "\n")
    with pytest.raises(MeasurementError, match="no point at 20 GHz"):
        package.mu_figures(tmp_path)


def test_decaying_ring():
    # deviation e^(-t / 20 ns) of the step: e^-2.5 at 50 ns, the whole step at 0 ns
    figures = package.step_figures(*board_and_chip(20e-9))
    assert figures["pkg_step_ring_pct"] == pytest.approx(100 * np.exp(-2.5), rel=0.01)
    assert figures["pkg_step_growth"] == pytest.approx(np.exp(-2.5), rel=0.01)
    assert figures["pkg_step_peak_pct"] == pytest.approx(100, rel=0.01)


def test_growing_ring():
    # e^(+t / 40 ns): 12.2 steps at 100 ns against 3.49 at 50 ns
    figures = package.step_figures(*board_and_chip(-40e-9))
    assert figures["pkg_step_growth"] == pytest.approx(np.exp(1.25), rel=0.02)
    assert figures["pkg_step_ring_pct"] == pytest.approx(100 * np.exp(2.5), rel=0.02)


def test_downward_step_reads_the_same():
    time, chip, board = board_and_chip(20e-9)
    figures = package.step_figures(time, 2.4 - chip, 2.4 - board)
    assert figures["pkg_step_ring_pct"] == pytest.approx(100 * np.exp(-2.5), rel=0.01)
    assert figures["pkg_step_growth"] == pytest.approx(np.exp(-2.5), rel=0.01)


def test_run_too_short_for_the_late_window():
    time, chip, board = board_and_chip(20e-9, np.arange(0, 95e-9, 10e-12))
    with pytest.raises(MeasurementError, match="short of 100 ns"):
        package.step_figures(time, chip, board)


def test_no_step_on_the_board():
    time, chip, _ = board_and_chip(20e-9)
    with pytest.raises(MeasurementError, match="no step"):
        package.step_figures(time, chip, np.full_like(time, 1.2))


def test_every_figure_through_the_script(package_folder):
    result, figures = run_post(package_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figures == pytest.approx({
        "pkg_mu_dd_min": 1.25, "pkg_mu_cc_min": 0.8,
        "pkg_mu_dd_code": 15, "pkg_mu_dd_level": 3, "pkg_mu_cc_code": 0, "pkg_mu_cc_level": 1,
        "pkg_step_ring_pct": 100 * np.exp(-2.5), "pkg_step_growth": np.exp(-2.5), "pkg_step_peak_pct": 100,
    }, rel=0.01)


def test_garbled_step_file(package_folder):
    shutil.copy(CASES / "package_step_garbled.txt", package_folder / "pkg_step.txt")
    result, figures = run_post(package_folder)
    assert result.returncode != 0
    assert "pkg_step.txt, row 3" in result.stderr and "is not a number" in result.stderr
    assert not any(name.startswith("pkg_step") for name in figures)
    assert figures["pkg_mu_dd_min"] == pytest.approx(1.25, rel=1e-6)


def test_step_file_with_a_column_missing(package_folder):
    data = np.loadtxt(package_folder / "pkg_step.txt")
    np.savetxt(package_folder / "pkg_step.txt", data[:, :3], fmt="%.12e")
    result, figures = run_post(package_folder)
    assert result.returncode != 0
    assert "3 columns, expected 4 for 2 real vectors" in result.stderr
    assert not any(name.startswith("pkg_step") for name in figures)


def test_missing_step_file(package_folder):
    (package_folder / "pkg_step.txt").unlink()
    result, figures = run_post(package_folder)
    assert result.returncode != 0
    assert "pkg_step.txt: missing" in result.stderr
    assert "pkg_mu_cc_min" in figures


def test_no_run_folder():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR not set" in result.stderr

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import RF_EXPECTED, ROOT

SCRIPT = ROOT / "benches" / "rf_post.py"


def run_post(folder, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.1"})
    env.update(environment)
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_every_figure_of_a_planned_run(rf_folder):
    result, figures = run_post(rf_folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figures == pytest.approx(RF_EXPECTED, abs=1e-4)


@pytest.mark.parametrize("name, noise_left", [("sp_pre_e1.txt", True), ("sp_l3_e4.txt", False),
                                              ("sp_l0_e2.txt", True)])
def test_missing_sp_file(rf_folder, name, noise_left):
    (rf_folder / name).unlink()
    result, figures = run_post(rf_folder)
    assert result.returncode != 0
    assert f"{name}: missing" in result.stderr
    assert not any(figure.startswith(("s21", "step", "s11", "s22", "scc", "mu")) for figure in figures)
    assert ("nf_max_db" in figures) == noise_left
    assert figures["settle_cycles"] == 12


def test_sweep_stopping_short_of_the_band(rf_folder):
    for path in rf_folder.glob("sp_*_e*.txt"):
        rows = path.read_text().splitlines()
        path.write_text("\n".join(rows[:80]) + "\n")
    result, figures = run_post(rf_folder)
    assert result.returncode != 0
    assert "no point at 4.5 GHz" in result.stderr
    assert not any(figure.startswith(("s21", "step", "s11", "s22", "scc", "mu")) for figure in figures)


def test_garbled_noise_file(rf_folder):
    text = (rf_folder / "noise_l3.txt").read_text()
    (rf_folder / "noise_l3.txt").write_text(text.replace("e-", "x-", 1))
    result, figures = run_post(rf_folder)
    assert result.returncode != 0
    assert "noise_l3.txt, row 1" in result.stderr and "is not a number" in result.stderr
    assert "nf_max_db" not in figures
    assert figures["s21_cal_db"] == pytest.approx(20.0)


def test_empty_noise_file(rf_folder):
    (rf_folder / "noise_l3.txt").write_text("")
    result, figures = run_post(rf_folder)
    assert result.returncode != 0
    assert "noise_l3.txt: empty" in result.stderr
    assert "nf_max_db" not in figures


def test_tran_with_a_column_missing(rf_folder):
    data = np.loadtxt(rf_folder / "tran.txt")
    np.savetxt(rf_folder / "tran.txt", data[:, :-2], fmt="%.6g")
    result, figures = run_post(rf_folder)
    assert result.returncode != 0
    assert "24 columns, expected 26 for 13 real vectors" in result.stderr
    assert "settle_cycles" not in figures and "power_mw" not in figures


def test_logic_supply_not_given(rf_folder):
    result, figures = run_post(rf_folder, SIGNOFF_VDDD=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDDD not set" in result.stderr
    assert "power_mw" not in figures and "settle_cycles" not in figures


def test_run_folder_not_given(rf_folder):
    result, figures = run_post(rf_folder, SIGNOFF_DIR=None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR not set" in result.stderr
    assert figures == {}

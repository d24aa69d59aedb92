import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

# the rf deck's grids
SP_GRID = 0.5e9 + 50e6 * np.arange(391)
NOISE_GRID = 4.2e9 + 50e6 * np.arange(13)

# (ad1, ad2, ac1, ac2) from (a1, a2, a3, a4), pairs (rfin_p, rfin_n) and (rfout_p, rfout_n)
MODES = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(sdd, scc):
    """Four-port S (n, 4, 4) with the given mode two-ports and no mode conversion."""
    mixed = np.zeros(sdd.shape[:-2] + (4, 4), dtype=complex)
    mixed[..., :2, :2] = sdd
    mixed[..., 2:, 2:] = scc
    return MODES.T @ mixed @ MODES


def write_state(folder, state, frequency, s):
    """sp_<state>_e<j>.txt as the rf deck writes them: port voltages v = (S + I) / 2."""
    voltage = (s + np.eye(4)) / 2
    for port in range(4):
        columns = []
        for row in range(4):
            columns += [frequency, voltage[:, row, port].real, voltage[:, row, port].imag]
        np.savetxt(pathlib.Path(folder) / f"sp_{state}_e{port + 1}.txt", np.column_stack(columns), fmt="%.10e")


def onoise_for(nf_db, sdd21):
    """Output noise density of the circuit alone that gives nf_db with this Sdd21."""
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * 4 * BOLTZMANN * 290 * 100) * np.abs(sdd21) / 2


# planned rf run: its figures, and the Sdd that gives them
RF_EXPECTED = {
    "s21_pre_db": 17.0, "s21_cal_db": 20.0, "s21_l2_db": 16.0, "s21_l1_db": 12.5, "s21_l0_db": 8.0,
    "s21_min_db": 19.5, "step_min_db": 3.5, "step_max_db": 4.5, "s11_max_db": 20 * np.log10(0.25),
    "mu_min": 2.5, "nf_max_db": 3.4,
    "s22_max_db": 20 * np.log10(0.4), "scc21_db": 20 * np.log10(abs(0.2 + 0.1j)), "mu_cc_min": 2.4594113,
    "settle_cycles": 12, "code": 11, "sat": 0, "power_mw": 14.2, "det_rep_first_mv": 3.0,
}
LEVEL_OFFSET_DB = {"pre": -3.0, "l3": 0.0, "l2": -4.0, "l1": -7.5, "l0": -12.0}


def planned_sdd(state, frequency=SP_GRID):
    top = 20 - 0.5 * np.minimum(((frequency - 4.5e9) / 0.3e9) ** 2, 20)
    sdd = np.zeros((len(frequency), 2, 2), dtype=complex)
    sdd[:, 1, 0] = 10 ** ((top + LEVEL_OFFSET_DB[state]) / 20) * np.exp(-1j * frequency / 1e9)
    sdd[:, 0, 0] = 0.25 if state == "l0" else 0.2
    sdd[:, 1, 1] = 0.4 if state == "l1" else 0.3
    return sdd


def planned_scc(frequency=SP_GRID):
    return np.broadcast_to(np.array([[0.5, 0.04], [0.2 + 0.1j, -0.4]]), (len(frequency), 2, 2))


def make_rf_folder(folder):
    folder = pathlib.Path(folder)
    for state in LEVEL_OFFSET_DB:
        write_state(folder, state, SP_GRID, single_ended(planned_sdd(state), planned_scc()))
    nf = np.where(np.isclose(NOISE_GRID, 4.65e9), 3.4, 3.0)
    onoise = onoise_for(nf, planned_sdd("l3", NOISE_GRID)[:, 1, 0])
    np.savetxt(folder / "noise_l3.txt", np.column_stack([NOISE_GRID, onoise]), fmt="%.10e")
    shutil.copy(CASES / "tran_search.txt", folder / "tran.txt")
    return folder


@pytest.fixture
def rf_folder(tmp_path):
    return make_rf_folder(tmp_path)


def run_ngspice(name, folder):
    """Runs a deck of tests/cases with plain ngspice in folder and returns the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice {name} failed:\n{log}")
    return pathlib.Path(folder)


@pytest.fixture
def run_deck(tmp_path):
    return lambda name: run_ngspice(name, tmp_path)

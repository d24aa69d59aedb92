import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from dryad_step import MeasurementError, tone

SCRIPT = ROOT / "benches" / "tone_post.py"
FREQ = 4.5e9


def write_run(folder, gain=10.0, ac_gain=10.0, phase=0.7, stop=25e-9, step=4e-12, jitter=True):
    """tone.txt and ac.txt as the deck writes them: a source e1 and outputs of Sdd21 = gain."""
    rng = np.random.default_rng(5)
    time = np.arange(0, stop, step)
    if jitter:
        # uneven steps, as the step control leaves them
        time = np.sort(np.concatenate([time, rng.uniform(0, stop, len(time) // 3)]))
    time[-1] = stop
    source = 4.4721e-3 * np.sin(2 * np.pi * FREQ * time)
    out = gain * 4.4721e-3 * np.sin(2 * np.pi * FREQ * time + phase)
    np.savetxt(folder / "tone.txt", np.column_stack([time, 0.6 + out / 2, time, 0.6 - out / 2, time, source]))
    ac_out = ac_gain * np.exp(1j * phase)
    row = [FREQ, (ac_out / 2).real, (ac_out / 2).imag, FREQ, (-ac_out / 2).real, (-ac_out / 2).imag, FREQ, 1, 0]
    np.savetxt(folder / "ac.txt", np.array([row]))


def run_post(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_known_gain(tmp_path):
    write_run(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["s21_ac_db"] == pytest.approx(20.0, abs=1e-4)
    assert figures["s21_tone_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["tone_err_db"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("gain, ac_gain, error", [(20.0, 10.0, 6.0206), (10.0, 20.0, -6.0206),
                                                  (9.9, 10.0, -0.0873), (10.0, 9.9, 0.0873)])
def test_error_keeps_its_sign(tmp_path, gain, ac_gain, error):
    write_run(tmp_path, gain=gain, ac_gain=ac_gain)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tone_err_db"] == pytest.approx(error, abs=2e-3)


def test_only_the_last_window_counts():
    # the first half of the run at twice the gain: a settling transient the fit must skip
    time = np.linspace(0, 25e-9, 25001)
    source = np.sin(2 * np.pi * FREQ * time)
    out = np.where(time < 15e-9 - 1e-12, 2, 1) * source
    assert tone.gain_db(time, out, 0 * out, source) == pytest.approx(0.0, abs=1e-3)


def test_common_mode_output_is_no_gain():
    time = np.linspace(0, 25e-9, 25001)
    source = np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(MeasurementError, match="no tone"):
        tone.gain_db(time, source, source, source)


def test_short_or_sparse_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="shorter"):
        tone.window(np.linspace(0, 8e-9, 10000))
    with pytest.raises(MeasurementError, match="too few"):
        tone.window(np.linspace(0, 25e-9, 200))


@pytest.mark.parametrize("name", ["tone.txt", "ac.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert f"{name}: missing" in result.stderr
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    rows = (tmp_path / "tone.txt").read_text().splitlines()
    rows[100] = rows[100].replace("e-", "x-", 1)
    (tmp_path / "tone.txt").write_text("\n".join(rows) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr

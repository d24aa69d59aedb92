import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
PLOTS = ("sdd21.png", "match.png", "nf.png", "mu.png", "search.png")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_plots_of_a_planned_run(rf_folder, tmp_path):
    out = tmp_path / "plots"
    result = run(rf_folder, out, "--label", "planned run")
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        assert (out / name).stat().st_size > 1000


def test_missing_run_folder(tmp_path):
    result = run(tmp_path / "nothing", tmp_path / "plots")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr


def test_garbled_noise_file(rf_folder, tmp_path):
    (rf_folder / "noise_l3.txt").write_text("4.2e9 not-a-number\n4.25e9 1e-9\n")
    result = run(rf_folder, tmp_path / "plots")
    assert result.returncode != 0
    assert "noise_l3.txt" in result.stderr


def test_missing_transient(rf_folder, tmp_path):
    (rf_folder / "tran.txt").unlink()
    result = run(rf_folder, tmp_path / "plots")
    assert result.returncode != 0
    assert "tran.txt: missing" in result.stderr

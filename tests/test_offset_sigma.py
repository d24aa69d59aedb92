"""scripts/offset_sigma.py: the measured offset spread that the model's offset term takes."""
import json
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "offset_sigma.py"


def runs(tmp_path, corners):
    base = tmp_path / "run" / "spec" / "det_offset"
    for corner, values in corners.items():
        for k, value in enumerate(values, 1):
            folder = base / f"{corner}_sample_{k}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"ngspice\ndo_hyst_mv = 0.04\ndo_offset_mv = {value}\n")
    return tmp_path / "run"


def call(tmp_path, run):
    out = tmp_path / "out.json"
    r = subprocess.run([sys.executable, str(SCRIPT), str(run), str(out), "--run", "test"],
                       capture_output=True, text=True)
    return r, out


def test_sigma_is_the_sample_deviation_by_corner(tmp_path):
    # tt: +-1 mV about +0.5 (stdev of 1.5, -0.5, 1.5, -0.5 is 2/sqrt(3)); ss_hot twice as wide
    run = runs(tmp_path, {"tt": [1.5, -0.5, 1.5, -0.5], "ss_hot": [3.0, -1.0, 3.0, -1.0]})
    r, out = call(tmp_path, run)
    assert r.returncode == 0, r.stderr
    data = json.loads(out.read_text())
    tt, hot = data["corners"]["tt"], data["corners"]["ss_hot"]
    assert tt["sigma_mv"] == round(2 / 3 ** 0.5, 4) and tt["mean_mv"] == 0.5
    assert hot["sigma_mv"] == round(2 * tt["sigma_mv"], 4) and hot["mean_mv"] == 1.0
    assert tt["offsets_mv"] == [1.5, -0.5, 1.5, -0.5]
    assert data["run"] == "test"


def test_seeds_in_numeric_order(tmp_path):
    values = [0.1 * k for k in range(1, 11)]
    r, out = call(tmp_path, runs(tmp_path, {"tt": values}))
    assert r.returncode == 0, r.stderr
    assert json.loads(out.read_text())["corners"]["tt"]["offsets_mv"] == [round(v, 4) for v in values]
    assert json.loads(out.read_text())["corners"]["tt"]["sigma_mv"] == round(statistics.stdev(values), 4)


def test_missing_or_garbled_figure_fails(tmp_path):
    run = runs(tmp_path, {"tt": [0.1, 0.2, 0.3]})
    log = run / "spec" / "det_offset" / "tt_sample_2" / "run.log"
    log.write_text("do_offset_mv = nan\n")
    r, out = call(tmp_path, run)
    assert r.returncode != 0 and "nan" in r.stderr and not out.exists()
    log.write_text("det_offset: no upward flip found\n")
    r, out = call(tmp_path, run)
    assert r.returncode != 0 and "0 do_offset_mv" in r.stderr
    log.unlink()
    r, out = call(tmp_path, run)
    assert r.returncode != 0 and "cannot read" in r.stderr


def test_uneven_or_single_seeds_fail(tmp_path):
    r, _ = call(tmp_path, runs(tmp_path / "a", {"tt": [0.1, 0.2], "ss_hot": [0.1, 0.2, 0.3]}))
    assert r.returncode != 0 and "different numbers" in r.stderr
    r, _ = call(tmp_path, runs(tmp_path / "b", {"tt": [0.1]}))
    assert r.returncode != 0 and "fewer than two" in r.stderr
    r, _ = call(tmp_path, tmp_path / "nothing")
    assert r.returncode != 0

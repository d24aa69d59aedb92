"""The power-up bench's measurements (dryad_step/powerup.py) on known answers and garbled input."""
import numpy as np
import pytest

from dryad_step import powerup
from dryad_step.wrdata import MeasurementError

from conftest import CASES

VDDD = 1.2
# tests/cases/powerup_a_end_raw.txt: ngspice-45 `write` of tests/cases/powerup_raw_sample.sp (a
# 1.2 V source through 1k / 3k, a coil of ind_q10's form from the divider to 1k); its deck
# printed v(xdut.mid) = 0.5130429 and v(o) = 0.5115864 at the last point
RAW = CASES / "powerup_a_end_raw.txt"


def test_raw_last_point():
    last = powerup.read_raw_last(RAW)
    assert last["v(xdut.mid)"][0] == pytest.approx(0.5130429, abs=1e-7)
    assert last["v(o)"][0] == pytest.approx(0.5115864, abs=1e-7)
    assert last["v(xdut.mid)"][1] == "voltage"
    assert last["time"][0] == pytest.approx(3e-9, rel=1e-6)


def test_initial_conditions_skip_currents_and_coil_side():
    last = powerup.read_raw_last(RAW)
    skip = powerup.coil_inner_nodes("xl mid out ind_q10 l=2n\n")
    assert skip == {"xdut.xl.m"}
    ic = powerup.initial_conditions(last, ("o",), skip)
    # vdd is driven by a source and not a kept pin; the coil's current and inner node left out
    assert set(ic) == {"xdut.mid", "o"}
    assert ic["xdut.mid"] == pytest.approx(0.5130429, abs=1e-7)


@pytest.mark.parametrize("cut", ["Values:", "No. Points", "\t6\tv(xdut.xl.m)\tvoltage\n"])
def test_garbled_raw_fails(tmp_path, cut):
    text = RAW.read_text()
    path = tmp_path / "a.raw"
    path.write_text(text.replace(cut, "", 1) if cut != "Values:" else text.split("Values:")[0])
    with pytest.raises(MeasurementError):
        powerup.read_raw_last(path)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW.read_text()[:-200])
    with pytest.raises(MeasurementError):
        powerup.read_raw_last(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        powerup.read_raw_last(tmp_path / "none.raw")


@pytest.mark.parametrize("levels, code", [
    ((1.2, 0.0, 0.0, 0.0), 8), ((0.0, 0.0, 0.0, 1.19), 1), ((0.01, 1.2, 1.2, 0.0), 6),
    ((1.2, 1.2, 1.2, 1.2), 15), ((0, 0, 0, 0), 0)])
def test_code_from_levels(levels, code):
    assert powerup.code_from_levels(levels, VDDD) == code


@pytest.mark.parametrize("levels", [(0.6, 0, 0, 0), (0, 0, 0, float("nan")), (1.2, 0, 0)])
def test_undecided_code_fails(levels):
    with pytest.raises(MeasurementError):
        powerup.code_from_levels(levels, VDDD)


def search_waves(done_at=None, end=100e-9, release=10e-9):
    t = np.linspace(0, end, 1001)
    rst = np.where(t >= release, VDDD, 0.0)
    done = np.where((done_at is not None) & (t >= (done_at or 0)), VDDD, 0.0)
    return t, {"rst_n": rst, "done": done}


def test_done_time():
    t, w = search_waves(done_at=60e-9)
    assert powerup.done_time(t, w["rst_n"], w["done"], VDDD) == pytest.approx(60e-9, abs=0.2e-9)
    assert powerup.release_time(t, w["rst_n"], VDDD) == pytest.approx(10e-9, abs=0.2e-9)


def test_done_never_reached():
    t, w = search_waves(done_at=None)
    assert powerup.done_time(t, w["rst_n"], w["done"], VDDD) is None
    w.update({f"q{k}": np.zeros_like(t) for k in range(4)})
    with pytest.raises(MeasurementError, match="never reaches done"):
        powerup.found_code(t, w, VDDD)


def test_found_code():
    t, w = search_waves(done_at=60e-9)
    w.update(q3=np.full_like(t, VDDD), q2=np.zeros_like(t), q1=np.full_like(t, VDDD), q0=np.zeros_like(t))
    code, done = powerup.found_code(t, w, VDDD)
    assert code == 10 and done == pytest.approx(60e-9, abs=0.2e-9)


def test_done_high_at_release_fails():
    t, w = search_waves(done_at=0.0)
    with pytest.raises(MeasurementError, match="already high"):
        powerup.done_time(t, w["rst_n"], w["done"], VDDD)


def test_unequal_waves_fail():
    t, w = search_waves(done_at=60e-9)
    with pytest.raises(MeasurementError):
        powerup.done_time(t, w["rst_n"][:-1], w["done"], VDDD)


def test_jump():
    t = np.linspace(0, 5e-9, 501)
    # 0.40 V at the end of A, B starts 0.3 mV above and relaxes; a later step outside the window
    wave = 0.4 + 0.3e-3 * np.exp(-t / 1e-9) + np.where(t > 3e-9, 0.01, 0)
    assert powerup.jump_mv(t, wave, 0.4, 2e-9) == pytest.approx(0.3, rel=1e-6)
    # a swapped sign reads the same size
    assert powerup.jump_mv(t, 0.8 - wave, 0.4, 2e-9) == pytest.approx(0.3, rel=1e-6)


def test_jump_window_outside_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        powerup.jump_mv(t, np.zeros_like(t), 0.0, 2e-9)


def test_first_strobe_det_rep():
    t = np.linspace(0, 50e-9, 5001)
    rst = np.where(t >= 10e-9, VDDD, 0.0)
    # a strobe before the release (ignored), then the first at 20 ns
    clk = np.where(((t > 5e-9) & (t < 6e-9)) | ((t > 20e-9) & (t < 22e-9)), VDDD, 0.0)
    det = np.full_like(t, 0.30)
    rep = np.where(t < 15e-9, 0.30, 0.2988)
    waves = {"rst_n": rst, "cmp_clk": clk, "det": det, "rep": rep}
    assert powerup.first_strobe_det_rep_mv(t, waves, VDDD) == pytest.approx(1.2, rel=1e-6)
    waves["cmp_clk"] = np.zeros_like(t)
    with pytest.raises(MeasurementError, match="no strobe"):
        powerup.first_strobe_det_rep_mv(t, waves, VDDD)


def test_mean_jump_leaves_out_ripple():
    t = np.linspace(0, 2e-9, 4001)
    # 3 mV of 4.5 GHz ripple (nine periods) on a 0.2 mV step: the mean keeps the step only
    wave = 0.5 + 0.2e-3 + 3e-3 * np.sin(2 * np.pi * 4.5e9 * t)
    assert powerup.mean_jump_mv(t, wave, 0.5, 2e-9) == pytest.approx(0.2, abs=0.01)
    assert powerup.jump_mv(t, wave, 0.5, 2e-9) == pytest.approx(3.2, abs=0.01)
    with pytest.raises(MeasurementError):
        powerup.mean_jump_mv(t, wave, 0.5, 3e-9)

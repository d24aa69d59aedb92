import numpy as np
import pytest

from conftest import NOISE_GRID, SP_GRID, onoise_for
from dryad_step import MeasurementError
from dryad_step.figures import gain_figures, noise_figures, output_figures


def flat(s21_db, s11=0.1, s22=0.2, frequency=SP_GRID):
    sdd = np.zeros((len(frequency), 2, 2), dtype=complex)
    sdd[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(-1j * frequency / 1e9)
    sdd[:, 0, 0] = s11
    sdd[:, 1, 1] = s22
    return sdd


def levels(frequency=SP_GRID):
    return {state: flat(gain, frequency=frequency)
            for state, gain in (("pre", 18), ("l3", 20), ("l2", 16), ("l1", 12), ("l0", 8))}


def at(f, frequency=SP_GRID):
    return int(np.argmin(abs(frequency - f)))


def set_gain(sdd, f, gain_db):
    sdd[at(f), 1, 0] = 10 ** (gain_db / 20)


def test_flat_levels():
    figures = gain_figures(SP_GRID, levels())
    expected = {"s21_pre_db": 18, "s21_cal_db": 20, "s21_l2_db": 16, "s21_l1_db": 12, "s21_l0_db": 8,
                "s21_min_db": 20, "step_min_db": 4, "step_max_db": 4, "s11_max_db": -20, "mu_min": 5}
    assert figures == pytest.approx(expected)


@pytest.mark.parametrize("low_edge, high_edge", [(18.0, 18.5), (18.5, 18.0)])
def test_least_gain_at_either_band_edge(low_edge, high_edge):
    sdd = levels()
    set_gain(sdd["l3"], 4.2e9, low_edge)
    set_gain(sdd["l3"], 4.8e9, high_edge)
    set_gain(sdd["l3"], 4.15e9, 10)
    set_gain(sdd["l3"], 4.85e9, 10)
    figures = gain_figures(SP_GRID, sdd)
    assert figures["s21_min_db"] == pytest.approx(18.0)
    assert figures["s21_cal_db"] == pytest.approx(20.0)


@pytest.mark.parametrize("mirrored", [False, True])
def test_steps_at_either_band_edge(mirrored):
    sdd = levels()
    low, high = (4.8e9, 4.2e9) if mirrored else (4.2e9, 4.8e9)
    set_gain(sdd["l2"], low, 17.0)
    set_gain(sdd["l1"], high, 10.5)
    set_gain(sdd["l0"], 4.15e9, 14)
    set_gain(sdd["pre"], 4.5e9, 0)
    figures = gain_figures(SP_GRID, sdd)
    assert figures["step_min_db"] == pytest.approx(2.5)
    assert figures["step_max_db"] == pytest.approx(5.5)


@pytest.mark.parametrize("first, last", [(0.5, 0.45), (0.45, 0.5)])
def test_worst_match_in_first_or_last_level(first, last):
    sdd = levels()
    sdd["l3"][at(4.2e9), 0, 0] = first
    sdd["l0"][at(4.8e9), 0, 0] = last
    sdd["pre"][at(4.5e9), 0, 0] = 0.9
    sdd["l2"][at(4.85e9), 0, 0] = 0.95
    assert gain_figures(SP_GRID, sdd)["s11_max_db"] == pytest.approx(20 * np.log10(0.5))


@pytest.mark.parametrize("first, last", [(1.25, 1.1), (1.1, 1.25)])
def test_least_mu_in_first_or_last_level(first, last):
    sdd = levels()
    sdd["l3"][at(0.5e9), 1, 1] = first
    sdd["l0"][at(20e9), 1, 1] = last
    sdd["pre"][at(4.5e9), 1, 1] = 2.0
    assert gain_figures(SP_GRID, sdd)["mu_min"] == pytest.approx(0.8)


@pytest.mark.parametrize("grid, message", [
    (SP_GRID[SP_GRID != 4.5e9], "no point at 4.5 GHz"),
    (SP_GRID[SP_GRID <= 4.6e9], "no point at 4.8 GHz"),
    (SP_GRID[SP_GRID >= 1e9], "no point at 0.5 GHz"),
    (SP_GRID[::2], "steps wider than 50 MHz"),
])
def test_grid_that_misses_the_band(grid, message):
    with pytest.raises(MeasurementError, match=message):
        gain_figures(grid, levels(grid))


def common(frequency=SP_GRID):
    """Unilateral common-mode two-ports: Scc21 0.5 (-6.02 dB), Scc22 0.8 (mu 1.25); pre far off."""
    scc = {}
    for state in ("pre", "l3", "l2", "l1", "l0"):
        scc[state] = np.zeros((len(frequency), 2, 2), dtype=complex)
        scc[state][:, 1, 0] = 3.0 if state == "pre" else 0.5
        scc[state][:, 1, 1] = 2.0 if state == "pre" else 0.8
    return scc


def test_output_and_common_mode_of_flat_levels():
    figures = output_figures(SP_GRID, levels(), common())
    expected = {"s22_max_db": 20 * np.log10(0.2), "scc21_db": 20 * np.log10(0.5), "mu_cc_min": 1.25}
    assert figures == pytest.approx(expected)


def test_common_mode_gain_of_the_top_level_at_the_centre():
    scc = common()
    scc["l3"][at(4.5e9), 1, 0] = 0.25
    scc["l2"][at(4.5e9), 1, 0] = 1.0
    scc["l3"][at(4.55e9), 1, 0] = 1.0
    assert output_figures(SP_GRID, levels(), scc)["scc21_db"] == pytest.approx(20 * np.log10(0.25))


def test_output_match_read_from_the_differential_mode():
    # a large Scc22 must not reach s22_max_db, nor a large Sdd22 reach mu_cc_min
    sdd, scc = levels(), common()
    scc["l3"][at(4.5e9), 1, 1] = 0.95
    sdd["l3"][at(4.5e9), 1, 1] = 0.9
    figures = output_figures(SP_GRID, sdd, scc)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.9))
    assert figures["mu_cc_min"] == pytest.approx(1 / 0.95)


@pytest.mark.parametrize("first, last", [(0.6, 0.5), (0.5, 0.6)])
def test_worst_output_match_in_first_or_last_level(first, last):
    sdd = levels()
    sdd["l3"][at(4.2e9), 1, 1] = first
    sdd["l0"][at(4.8e9), 1, 1] = last
    sdd["pre"][at(4.5e9), 1, 1] = 0.99
    sdd["l2"][at(4.15e9), 1, 1] = 0.99
    assert output_figures(SP_GRID, sdd, common())["s22_max_db"] == pytest.approx(20 * np.log10(0.6))


@pytest.mark.parametrize("first, last", [(1.25, 1.1), (1.1, 1.25)])
def test_least_common_mode_mu_in_first_or_last_level(first, last):
    scc = common()
    scc["l3"][at(0.5e9), 1, 1] = first
    scc["l0"][at(20e9), 1, 1] = last
    assert output_figures(SP_GRID, levels(), scc)["mu_cc_min"] == pytest.approx(0.8)


def test_common_mode_grid_that_stops_short():
    grid = SP_GRID[SP_GRID <= 10e9]
    with pytest.raises(MeasurementError, match="no point at 20 GHz"):
        output_figures(grid, levels(grid), common(grid))


def top_level_at_noise_points():
    return levels()["l3"][[at(f) for f in NOISE_GRID], 1, 0]


@pytest.mark.parametrize("low_edge, high_edge", [(3.5, 3.2), (3.2, 3.5)])
def test_greatest_noise_figure_at_either_band_edge(low_edge, high_edge):
    frequency = np.concatenate([[4.15e9], NOISE_GRID])
    nf = np.concatenate([[9.0], np.full(len(NOISE_GRID), 3.0)])
    nf[1], nf[-1] = low_edge, high_edge
    sdd21 = np.concatenate([[levels()["l3"][at(4.15e9), 1, 0]], top_level_at_noise_points()])
    figures = noise_figures(frequency, onoise_for(nf, sdd21), SP_GRID, levels()["l3"])
    assert figures["nf_max_db"] == pytest.approx(3.5)


def test_noise_points_off_the_sp_grid():
    frequency = 4.2e9 + 25e6 * np.arange(25)
    onoise = np.full(len(frequency), 1e-8)
    with pytest.raises(MeasurementError, match="noise points: no point at 4.225 GHz"):
        noise_figures(frequency, onoise, SP_GRID, levels()["l3"])


def test_zero_noise_is_refused():
    onoise = np.zeros(len(NOISE_GRID))
    with pytest.raises(MeasurementError, match="not positive"):
        noise_figures(NOISE_GRID, onoise, SP_GRID, levels()["l3"])

import numpy as np
import pytest

from conftest import CASES
from dryad_step import MeasurementError, wrdata
from dryad_step.transient import VECTORS, mean_power_mw, tran_figures

VDDA, VDDD = 1.2, 1.1


@pytest.fixture
def search():
    """tran_search.txt: rst_n up at 12.5 ns, clk up at 5.1 + 5 k ns, done up at 70.5 ns, code 1011."""
    time, values = wrdata.read(CASES / "tran_search.txt", len(VECTORS))
    return time, values.copy()


def column(name):
    return VECTORS.index(name)


def edge(time, at_ns, rising=True):
    ramp = VDDD * np.clip((time * 1e9 - (at_ns - 0.1)) / 0.2, 0, 1)
    return ramp if rising else VDDD - ramp


def test_planned_start_up(search):
    # twelfth edge after the release (70.1 ns) raised done; 1.2 V x 10 mA + 1.1 V x 2 mA
    figures = tran_figures(*search, VDDA, VDDD)
    assert figures == pytest.approx({"settle_cycles": 12, "code": 11, "sat": 0,
                                     "power_mw": 14.2, "det_rep_first_mv": 3.0})


def test_code_change_after_done_extends_the_count(search):
    time, values = search
    values[:, column("q0")] -= VDDD - edge(time, 75.5, rising=False)
    figures = tran_figures(time, values, VDDA, VDDD)
    assert figures["settle_cycles"] == 13
    assert figures["code"] == 10


def test_falling_done_is_not_counted(search):
    # done high out of reset, low at 15.5 ns, up again at 70.5 ns
    time, values = search
    values[:, column("done")] += edge(time, 15.5, rising=False)
    assert tran_figures(time, values, VDDA, VDDD)["settle_cycles"] == 12


def test_done_that_only_falls_is_refused(search):
    time, values = search
    values[:, column("done")] = VDDD - values[:, column("done")]
    with pytest.raises(MeasurementError, match="done never rises"):
        tran_figures(time, values, VDDA, VDDD)


def test_done_rising_before_the_release_is_refused(search):
    time, values = search
    values[:, column("done")] = edge(time, 8.5)
    with pytest.raises(MeasurementError, match="done never rises after the rst_n release"):
        tran_figures(time, values, VDDA, VDDD)


def test_reset_never_released(search):
    time, values = search
    values[:, column("rst_n")] = 0
    with pytest.raises(MeasurementError, match="rst_n never rises"):
        tran_figures(time, values, VDDA, VDDD)


def test_saturated_flag_read_at_the_end(search):
    time, values = search
    values[:, column("sat")] = edge(time, 72.5)
    assert tran_figures(time, values, VDDA, VDDD)["sat"] == 1


def test_supplies_are_not_swapped(search):
    # vdda and vddd exchanged would give 1.1 V x 10 mA + 1.2 V x 2 mA = 13.4 mW
    assert tran_figures(*search, VDDD, VDDA)["power_mw"] == pytest.approx(13.4)


def test_offset_read_at_the_rising_strobe_only(search):
    # det - rep is -1 mV at the falling edge (41.3 ns) and every later strobe
    time, values = search
    values[:, column("cmp_clk")] = np.where(time < 40e-9, 0, values[:, column("cmp_clk")])
    assert tran_figures(time, values, VDDA, VDDD)["det_rep_first_mv"] == pytest.approx(3.0)
    values[:, column("cmp_clk")] = np.where(time < 42e-9, 0, values[:, column("cmp_clk")])
    assert tran_figures(time, values, VDDA, VDDD)["det_rep_first_mv"] == pytest.approx(-1.0)


def test_no_strobe_is_refused(search):
    time, values = search
    values[:, column("cmp_clk")] = 0
    with pytest.raises(MeasurementError, match="cmp_clk never rises"):
        tran_figures(time, values, VDDA, VDDD)


def test_run_cut_before_done_is_refused(search):
    time, values = search
    cut = time < 60e-9
    with pytest.raises(MeasurementError, match="done never rises"):
        tran_figures(time[cut], values[cut], VDDA, VDDD)


def test_power_window_longer_than_the_run(search):
    time, values = search
    short = time < 4e-9
    with pytest.raises(MeasurementError, match="shorter than 5 ns"):
        mean_power_mw(time[short], dict(zip(VECTORS, values[short].T)), VDDA, VDDD)

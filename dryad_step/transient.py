"""Start-up figures from the rf bench's transient: trim search, code, power, first strobe."""
import numpy as np

from dryad_step.wrdata import MeasurementError

VECTORS = ("clk", "rst_n", "done", "sat", "q3", "q2", "q1", "q0",
           "cmp_clk", "det", "rep", "i_vdda", "i_vddd")
CODE_BITS = ("q3", "q2", "q1", "q0")
POWER_WINDOW_S = 5e-9


def crossings(time, signal, threshold, direction):
    """Interpolated times where signal crosses threshold: direction +1 rising, -1 falling, 0 both."""
    above = signal >= threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def settle_cycles(time, waves, threshold):
    """Rising clk edges after the rst_n release, up to the rise of done or the last later q change."""
    releases = crossings(time, waves["rst_n"], threshold, +1)
    if releases.size == 0:
        raise MeasurementError("tran: rst_n never rises")
    release = releases[0]

    rises = crossings(time, waves["done"], threshold, +1)
    rises = rises[rises > release]
    if rises.size == 0:
        raise MeasurementError("tran: done never rises after the rst_n release")
    end = rises[0]
    for bit in CODE_BITS:
        changes = crossings(time, waves[bit], threshold, 0)
        if changes.size and changes[-1] > end:
            end = changes[-1]

    edges = crossings(time, waves["clk"], threshold, +1)
    return int(np.count_nonzero((edges > release) & (edges <= end)))


def mean_power_mw(time, waves, vdda, vddd):
    """Mean supply power over the last 5 ns; i(.) flows into the source's + terminal."""
    start = time[-1] - POWER_WINDOW_S
    if start < time[0]:
        raise MeasurementError(f"tran: run shorter than {POWER_WINDOW_S * 1e9:g} ns")
    power = vdda * -waves["i_vdda"] + vddd * -waves["i_vddd"]
    inside = time > start
    window_time = np.concatenate([[start], time[inside]])
    window_power = np.concatenate([[np.interp(start, time, power)], power[inside]])
    return np.trapezoid(window_power, window_time) / POWER_WINDOW_S * 1e3


def tran_figures(time, values, vdda, vddd):
    """Figures from the transient's vectors (columns in VECTORS order); logic threshold vddd / 2."""
    waves = dict(zip(VECTORS, values.T))
    threshold = vddd / 2

    strobes = crossings(time, waves["cmp_clk"], threshold, +1)
    if strobes.size == 0:
        raise MeasurementError("tran: cmp_clk never rises")
    offset = waves["det"] - waves["rep"]

    code = 0
    for bit in CODE_BITS:
        code = 2 * code + int(waves[bit][-1] > threshold)

    return {
        "settle_cycles": settle_cycles(time, waves, threshold),
        "code": code,
        "sat": int(waves["sat"][-1] > threshold),
        "power_mw": mean_power_mw(time, waves, vdda, vddd),
        "det_rep_first_mv": np.interp(strobes[0], time, offset) * 1e3,
    }

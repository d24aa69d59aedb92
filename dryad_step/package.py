"""Figures of the package bench: mixed-mode mu with the package, and the supply step's ringing."""
import pathlib
import sys

import numpy as np

from dryad_step import sparams, wrdata
from dryad_step.figures import MU_SPAN_HZ, span
from dryad_step.stability import mu
from dryad_step.wrdata import MeasurementError

# trim codes and levels of the deck's S-parameter runs: files sp_c<code>_l<level>_e<port>.txt
CODES = (15, 0)
LEVELS = (3, 2, 1, 0)
STATES = tuple(f"c{code}_l{level}" for code in CODES for level in LEVELS)

# the step's windows, from the board's step (its 50% crossing)
EARLY_S = (0.0, 50e-9)
LATE_S = (50e-9, 100e-9)
# the final value: mean of the chip's supply over the last 10 ns of the late window
FINAL_S = (90e-9, 100e-9)
# a board step smaller than this is no step
MIN_STEP_V = 1e-3


def mu_figures(folder, states=STATES):
    """Least mu of Sdd and of Scc over 0.5 to 20 GHz and every state, and the state of each."""
    least = {"dd": (np.inf, None), "cc": (np.inf, None)}
    for state in states:
        frequency, s = sparams.read_state(folder, state)
        stability_span = span(frequency, *MU_SPAN_HZ, f"sp_{state}")
        sdd, scc = sparams.mixed_mode(frequency, s)
        for mode, two_port in (("dd", sdd), ("cc", scc)):
            value = float(mu(two_port[stability_span]).min())
            if not np.isfinite(value):
                raise MeasurementError(f"sp_{state}: mu_{mode} is not finite")
            if value < least[mode][0]:
                least[mode] = (value, state)
    return {
        "pkg_mu_dd_min": least["dd"][0],
        "pkg_mu_cc_min": least["cc"][0],
        "pkg_mu_dd_code": int(least["dd"][1].split("_")[0][1:]),
        "pkg_mu_cc_code": int(least["cc"][1].split("_")[0][1:]),
        "pkg_mu_dd_level": int(least["dd"][1].split("_l")[1]),
        "pkg_mu_cc_level": int(least["cc"][1].split("_l")[1]),
    }


def window(time, start, low, high):
    mask = (time >= start + low) & (time <= start + high)
    if mask.sum() < 10:
        raise MeasurementError(f"fewer than 10 points from {low * 1e9:g} to {high * 1e9:g} ns after the step")
    return mask


def step_figures(time, chip, board):
    """The chip's supply (vdda - gnd) after a step on the board's vdda.

    The step starts where the board's voltage first passes halfway from its first to its last
    value. Figures: the largest deviation from the final value 50 to 100 ns after the step, in
    percent of the board's step; the ratio of the largest deviations 50 to 100 ns and 0 to
    50 ns after it (a decaying ring is well under 1, a growing one over 1); the largest
    deviation 0 to 50 ns, in percent of the step.
    """
    time, chip, board = (np.asarray(x, dtype=float) for x in (time, chip, board))
    if not (time.shape == chip.shape == board.shape) or time.ndim != 1:
        raise MeasurementError("time, chip and board vectors differ in shape")
    step = board[-1] - board[0]
    if abs(step) < MIN_STEP_V:
        raise MeasurementError(f"the board's supply steps {step * 1e3:.3g} mV: no step")
    crossed = np.flatnonzero((board - board[0]) / step >= 0.5)
    start = time[crossed[0]]
    if time[-1] < start + LATE_S[1] - 1e-12:
        raise MeasurementError(f"the run ends {(time[-1] - start) * 1e9:.3g} ns after the step, "
                               f"short of {LATE_S[1] * 1e9:g} ns")

    final = chip[window(time, start, *FINAL_S)].mean()
    deviation = np.abs(chip - final)
    early = deviation[window(time, start, *EARLY_S)].max()
    late = deviation[window(time, start, *LATE_S)].max()
    if early == 0:
        raise MeasurementError("the chip's supply does not move after the step")
    return {
        "pkg_step_ring_pct": 100 * late / abs(step),
        "pkg_step_growth": late / early,
        "pkg_step_peak_pct": 100 * early / abs(step),
    }


def measure(folder):
    """Yields (group, figures or the error that stopped it)."""
    folder = pathlib.Path(folder)
    try:
        yield "sp", mu_figures(folder)
    except MeasurementError as error:
        yield "sp", error
    try:
        time, values = wrdata.read(folder / "pkg_step.txt", 2)
        yield "step", step_figures(time, values[:, 0], values[:, 1])
    except MeasurementError as error:
        yield "step", error


def main(environ, out=sys.stdout, err=sys.stderr):
    if not environ.get("SIGNOFF_DIR"):
        print("package_post: SIGNOFF_DIR not set", file=err)
        return 2
    failed = False
    for group, result in measure(environ["SIGNOFF_DIR"]):
        if isinstance(result, MeasurementError):
            print(f"package_post: {group}: {result}", file=err)
            failed = True
            continue
        for name, value in result.items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", file=out)
    return 1 if failed else 0

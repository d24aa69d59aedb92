"""Gain of a small tone through the top, read from the transient, against the AC analysis."""
import pathlib
import sys

import numpy as np

from dryad_step import wrdata
from dryad_step.wrdata import MeasurementError

FREQ_HZ = 4.5e9
WINDOW_S = 10e-9
# least samples a period in the window: fewer cannot resolve the fundamental
MIN_POINTS_PER_PERIOD = 8


def fundamental(time, value, freq=FREQ_HZ):
    """Complex amplitude at freq (value = Re(A exp(j w t)) + offset), least squares on the samples."""
    omega = 2 * np.pi * freq
    basis = np.column_stack([np.cos(omega * time), -np.sin(omega * time), np.ones_like(time)])
    (real, imag, _), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(real, imag)


def window(time, length=WINDOW_S, freq=FREQ_HZ):
    """Mask of the last `length` of the run, which must hold whole periods and enough samples."""
    periods = length * freq
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"tone: a {length * 1e9:g} ns window is not whole periods at {freq / 1e9:g} GHz")
    start = time[-1] - length
    if start < time[0]:
        raise MeasurementError(f"tone: run of {(time[-1] - time[0]) * 1e9:.3g} ns, shorter than the "
                               f"{length * 1e9:g} ns window")
    inside = time >= start - 1e-15
    if np.count_nonzero(inside) < MIN_POINTS_PER_PERIOD * round(periods):
        raise MeasurementError(f"tone: {np.count_nonzero(inside)} samples in the window, too few")
    return inside


def gain_db(time, out_p, out_n, source):
    """Sdd21 from the transient: differential output fundamental over the source's (e1 = EMF_d / 2)."""
    inside = window(time)
    out = fundamental(time[inside], out_p[inside] - out_n[inside])
    drive = fundamental(time[inside], source[inside])
    if abs(drive) == 0 or abs(out) == 0:
        raise MeasurementError("tone: no tone at the source or at the output")
    return 20 * np.log10(abs(out) / abs(drive))


def ac_gain_db(frequency, out_p, out_n, source, freq=FREQ_HZ):
    index = int(np.argmin(np.abs(frequency - freq)))
    if abs(frequency[index] - freq) > 1e3:
        raise MeasurementError(f"tone: AC run has no point at {freq / 1e9:g} GHz")
    if source[index] == 0:
        raise MeasurementError("tone: AC run with no drive")
    return 20 * np.log10(abs((out_p[index] - out_n[index]) / source[index]))


def figures(folder):
    """s21_ac_db, s21_tone_db and tone_err_db (tone less AC) from tone.txt and ac.txt."""
    folder = pathlib.Path(folder)
    time, wave = wrdata.read(folder / "tone.txt", 3)
    frequency, ac = wrdata.read(folder / "ac.txt", 3, complex_values=True, min_rows=1)
    tone = gain_db(time, wave[:, 0], wave[:, 1], wave[:, 2])
    reference = ac_gain_db(frequency.real, ac[:, 0], ac[:, 1], ac[:, 2])
    return {"s21_ac_db": reference, "s21_tone_db": tone, "tone_err_db": tone - reference}


def main(environ, out=sys.stdout, err=sys.stderr):
    if not environ.get("SIGNOFF_DIR"):
        print("tone_post: SIGNOFF_DIR not set", file=err)
        return 2
    try:
        result = figures(environ["SIGNOFF_DIR"])
    except MeasurementError as error:
        print(f"tone_post: {error}", file=err)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", file=out)
    return 0

"""RF figures of the rf bench: gain, gain steps, match, mu, common mode and noise figure."""
import numpy as np

from dryad_step.noise import noise_figure_db
from dryad_step.sparams import db
from dryad_step.stability import mu
from dryad_step.wrdata import MeasurementError

BAND_HZ = (4.2e9, 4.8e9)
CENTRE_HZ = 4.5e9
MU_SPAN_HZ = (0.5e9, 20e9)
MAX_STEP_HZ = 50e6
TOLERANCE_HZ = 1e3
LEVELS = ("l3", "l2", "l1", "l0")


def point(frequency, target, what="grid"):
    """Index of the grid point at target."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > TOLERANCE_HZ:
        raise MeasurementError(f"{what}: no point at {target / 1e9:g} GHz")
    return index


def span(frequency, low, high, what="grid"):
    """Mask of the grid points from low to high, both of which must be on the grid."""
    first, last = point(frequency, low, what), point(frequency, high, what)
    if np.any(np.diff(frequency[first:last + 1]) > MAX_STEP_HZ + TOLERANCE_HZ):
        raise MeasurementError(f"{what}: steps wider than {MAX_STEP_HZ / 1e6:g} MHz "
                               f"between {low / 1e9:g} and {high / 1e9:g} GHz")
    return (frequency >= low - TOLERANCE_HZ) & (frequency <= high + TOLERANCE_HZ)


def gain_figures(frequency, sdd):
    """Figures from the differential-mode two-ports sdd[state] (n, 2, 2) on one grid."""
    centre = point(frequency, CENTRE_HZ, "S-parameters")
    band = span(frequency, *BAND_HZ, "S-parameters")
    stability_span = span(frequency, *MU_SPAN_HZ, "S-parameters")
    s21 = {state: db(sdd[state][:, 1, 0]) for state in sdd}

    # adjacent levels at every band point
    steps = np.array([s21[upper][band] - s21[lower][band] for upper, lower in zip(LEVELS, LEVELS[1:])])

    return {
        "s21_pre_db": s21["pre"][centre],
        "s21_cal_db": s21["l3"][centre],
        "s21_l2_db": s21["l2"][centre],
        "s21_l1_db": s21["l1"][centre],
        "s21_l0_db": s21["l0"][centre],
        "s21_min_db": s21["l3"][band].min(),
        "step_min_db": steps.min(),
        "step_max_db": steps.max(),
        "s11_max_db": max(db(sdd[level][band, 0, 0]).max() for level in LEVELS),
        "mu_min": min(mu(sdd[level][stability_span]).min() for level in LEVELS),
    }


def output_figures(frequency, sdd, scc):
    """Output match of the differential two-ports and the common-mode two-ports scc[state]."""
    centre = point(frequency, CENTRE_HZ, "S-parameters")
    band = span(frequency, *BAND_HZ, "S-parameters")
    stability_span = span(frequency, *MU_SPAN_HZ, "S-parameters")
    return {
        "s22_max_db": max(db(sdd[level][band, 1, 1]).max() for level in LEVELS),
        "scc21_db": db(scc["l3"][centre, 1, 0]),
        "mu_cc_min": min(mu(scc[level][stability_span]).min() for level in LEVELS),
    }


def noise_figures(noise_frequency, onoise, frequency, sdd_top):
    """Greatest NF over the band; Sdd21 of the top level at the noise points."""
    band = span(noise_frequency, *BAND_HZ, "noise")
    if np.any(onoise[band] <= 0):
        raise MeasurementError("noise: output noise density not positive")
    indices = [point(frequency, f, "S-parameters at the noise points") for f in noise_frequency[band]]
    nf = noise_figure_db(onoise[band], sdd_top[indices, 1, 0])
    return {"nf_max_db": nf.max()}

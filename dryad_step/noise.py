"""Noise figure from ngspice .noise, referred to a 2 x 50 ohm source at 290 K."""
import numpy as np
from scipy.constants import k as BOLTZMANN

T0 = 290.0
SOURCE_OHM = 100.0


def source_noise(sdd21):
    """Output noise power density (V^2/Hz) of the 100 ohm differential source at T0.

    With 100 ohm differential terminations V_out / E_source = Sdd21 / 2.
    """
    return 4 * BOLTZMANN * T0 * SOURCE_OHM * np.abs(np.asarray(sdd21) / 2) ** 2


def noise_figure_db(onoise, sdd21):
    """NF from the output noise density (V/sqrt(Hz)) of the circuit alone and Sdd21.

    The bench's source resistors are noiseless (ngspice-45 does not hold a resistor at a
    fixed temperature: with temp= it makes noise at temp + TNOM), so the source's own
    4 k T0 R is added here.
    """
    added = np.asarray(onoise) ** 2
    return 10 * np.log10(1 + added / source_noise(sdd21))

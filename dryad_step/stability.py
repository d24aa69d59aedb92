"""Edwards-Sinsky stability factor of a two-port."""
import numpy as np


def mu(s):
    """mu of two-ports s (..., 2, 2); above 1 means unconditionally stable.

    "A 2~8 GHz UWB Low Noise Amplifier using 0.15 um GaAs pHEMT Technology for Multiband
    Wireless Application", section 2.2, eq. 3. The paper prints the numerator as 1 - |S11|;
    we use 1 - |S11|^2 as Edwards and Sinsky define it.
    """
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))

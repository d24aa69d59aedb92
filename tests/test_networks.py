import numpy as np
import pytest

from dryad_step import sparams
from dryad_step.stability import mu

Z0 = 50.0


def half_amplifier(frequency):
    """S of one half of balanced_pair.sp by nodal analysis (in, out)."""
    omega = 2 * np.pi * frequency
    gin, cin, gm, gload, gfeedback = 1 / 100, 0.3e-12, 40e-3, 1 / 100, 1 / 2e3
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = gin + 1j * omega * cin + gfeedback
    y[:, 0, 1] = -gfeedback
    y[:, 1, 0] = gm - gfeedback
    y[:, 1, 1] = gload + gfeedback
    unit = np.eye(2)
    return (unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)


def test_independent_halves_give_equal_modes(run_deck, tmp_path):
    run_deck("balanced_pair.sp")
    frequency, s = sparams.read_state(tmp_path, "balanced")
    sdd, scc = sparams.mixed_mode(frequency, s)
    expected = half_amplifier(frequency)

    np.testing.assert_allclose(sdd, expected, rtol=1e-5, atol=1e-7)
    np.testing.assert_allclose(scc, expected, rtol=1e-5, atol=1e-7)
    at_centre = np.argmin(abs(frequency - 4.5e9))
    assert abs(sdd[at_centre, 1, 0]) > 10 * abs(sdd[at_centre, 0, 1])


def test_tailed_pair_rejects_common_mode(run_deck, tmp_path):
    run_deck("tailed_pair.sp")
    frequency, s = sparams.read_state(tmp_path, "tailed")
    sdd, scc = sparams.mixed_mode(frequency, s)

    # differential half circuit: tail at ac ground, gate 100 ohm || 0.2 pF, drain 200 ohm || 50 ohm
    gate = 1 / (1 / 100 + 2j * np.pi * frequency * 0.2e-12)
    sdd21 = -2 * 60e-3 * 40 * gate / (gate + Z0)
    np.testing.assert_allclose(sdd[:, 1, 0], sdd21, rtol=1e-5)
    np.testing.assert_allclose(sdd[:, 0, 0], (gate - Z0) / (gate + Z0), rtol=1e-5, atol=1e-7)
    np.testing.assert_allclose(sdd[:, 1, 1], 0.6, atol=1e-7)
    assert np.abs(sdd[:, 0, 1]).max() < 1e-7
    assert np.abs(scc[:, 1, 0]).max() < 1e-6
    np.testing.assert_allclose(mu(sdd), 1 / 0.6, rtol=1e-5)

import numpy as np
import pytest

from dryad_step.stability import mu


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_matched_unilateral_amplifier():
    assert mu(two_port(0, 0, 10, 0.5)) == pytest.approx(2.0)


def test_unilateral_reads_the_output_reflection():
    # 1 / |S22| whatever S11; the squared numerator matters here, and S11, S22 swapped give 1 / 0.6
    assert mu(two_port(0.6, 0, 10, 0.5)) == pytest.approx(2.0)
    assert mu(two_port(0.5, 0, 10, 0.6)) == pytest.approx(1 / 0.6)


def test_output_reflection_above_one_is_unstable():
    assert mu(two_port(0, 0, 10, 1.25)) == pytest.approx(0.8)


def test_lossless_passive_is_on_the_edge():
    # series reactance j 0.8 in 50 ohm, normalised z = j 0.8
    z = 0.8j
    s = two_port(z / (z + 2), 2 / (z + 2), 2 / (z + 2), z / (z + 2))
    assert mu(s) == pytest.approx(1.0, abs=1e-12)


def test_matched_attenuator():
    # 6 dB pad: S21 = S12 = 0.5, mu = 1 / |S21|^2
    assert mu(two_port(0, 0.5, 0.5, 0)) == pytest.approx(4.0)


def test_feedback_case_by_hand():
    # delta = 0.12 - 0.5j; |S22 - delta S11*| = |0.364 + 0.15j| = 0.393695; |S12 S21| = 0.5
    assert mu(two_port(0.3, 0.1j, 5, 0.4)) == pytest.approx(0.91 / 0.893695, rel=1e-6)


def test_vectorised_over_frequency():
    s = np.stack([two_port(0, 0, 10, 0.5), two_port(0, 0, 10, 0.25)])
    np.testing.assert_allclose(mu(s), [2.0, 4.0])

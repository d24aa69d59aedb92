import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from conftest import run_ngspice
from dryad_step import sparams, wrdata
from dryad_step.noise import noise_figure_db, source_noise

KELVIN = 273.15


def test_noise_figure_by_hand():
    # F = 2 with Sdd21 = 10: the circuit adds as much as the source, sqrt(4 k 290 K 100 ohm) x 10 / 2
    assert noise_figure_db(6.3276e-9, 10) == pytest.approx(3.0103, abs=0.001)
    assert noise_figure_db(6.3276e-9, 10j) == pytest.approx(3.0103, abs=0.001)
    # twice the gain, same added noise: F = 1.25
    assert noise_figure_db(6.3276e-9, 20) == pytest.approx(0.9691, abs=0.001)
    assert noise_figure_db(0.0, 10) == pytest.approx(0.0, abs=1e-12)


def total_noise_figure_db(onoise, sdd21):
    """NF when the source's noise is already in onoise (source resistors noisy in the deck)."""
    return 10 * np.log10(np.asarray(onoise) ** 2 / source_noise(sdd21))


def pad_noise_figure(folder, source, celsius, figure=noise_figure_db):
    frequency, s = sparams.read_state(folder, f"pad{celsius}")
    sdd, _ = sparams.mixed_mode(frequency, s)
    noise_frequency, onoise = wrdata.read(folder / f"noise_{source}_{celsius}.txt", 1)
    np.testing.assert_allclose(noise_frequency, frequency)
    loss = 1 / np.abs(sdd[:, 1, 0]) ** 2
    np.testing.assert_allclose(loss, 4.0, rtol=1e-5)
    return figure(onoise[:, 0], sdd[:, 1, 0]), loss


def expected_db(loss, celsius):
    return 10 * np.log10(1 + (loss - 1) * (celsius + KELVIN) / 290)


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    return run_ngspice("pad_noise.sp", tmp_path_factory.mktemp("pad"))


@pytest.mark.parametrize("celsius", [27, 85])
def test_pad_with_noiseless_source(pad, celsius):
    # the rf bench's convention: source resistors noisy=0, their 4 k T0 R added by noise_figure_db
    nf, loss = pad_noise_figure(pad, "quiet", celsius)
    np.testing.assert_allclose(nf, expected_db(loss, celsius), atol=0.05)


LISTED_MISS_TEMP = ("listed miss: ngspice-45 makes a resistor with temp=16.85 noise at 16.85 C + TNOM "
                    "(317 K), so a source cannot be held at 290 K that way; the rf bench uses "
                    "noiseless source resistors instead (docs/failures.md)")


@pytest.mark.xfail(strict=True, reason=LISTED_MISS_TEMP)
@pytest.mark.parametrize("celsius", [27, 85])
def test_pad_with_source_held_by_temp(pad, celsius):
    nf, loss = pad_noise_figure(pad, "held", celsius, total_noise_figure_db)
    np.testing.assert_allclose(nf, expected_db(loss, celsius), atol=0.05)


@pytest.mark.parametrize("celsius", [27, 85])
def test_pad_with_source_offset_by_dtemp(pad, celsius):
    nf, loss = pad_noise_figure(pad, "offset", celsius, total_noise_figure_db)
    np.testing.assert_allclose(nf, expected_db(loss, celsius), atol=0.05)


def test_pad_with_source_at_circuit_temperature_reads_wrong_when_hot(pad):
    nf, loss = pad_noise_figure(pad, "ambient", 85, total_noise_figure_db)
    assert np.all(nf - expected_db(loss, 85) > 0.15)


def test_noiseless_source_reads_wrong_without_its_noise_added(pad):
    # the quiet bench read as if the source were in onoise: 10 log(3.7 / 4.7), 1 dB low at 85 C
    nf, loss = pad_noise_figure(pad, "quiet", 85, total_noise_figure_db)
    assert np.all(expected_db(loss, 85) - nf > 0.8)


@pytest.mark.xfail(strict=True, reason=LISTED_MISS_TEMP)
def test_source_resistor_held_at_290_kelvin(tmp_path):
    # ngspice-45 reads 317 K here: with temp= it takes temp + TNOM in kelvin as the noise temperature
    run_ngspice("source_temperature.sp", tmp_path)
    _, onoise = wrdata.read(tmp_path / "noise_source.txt", 1)
    # 50 ohm source into a noiseless 50 ohm load: onoise = sqrt(4 k T 50) / 2
    kelvin = (2 * onoise[:, 0]) ** 2 / (4 * BOLTZMANN * 50)
    np.testing.assert_allclose(kelvin, 290.0, atol=0.5)

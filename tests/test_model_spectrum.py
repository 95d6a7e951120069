"""Sine-wave figures of the model's records, on signals with known answers."""

import numpy as np
import pytest

from pundel.model import spectrum
from pundel.waves import WaveError

RATE = 100e6
SAMPLES = 4096


def tone(amplitude, cycles, phase=0.3, offset=15.5, samples=SAMPLES):
    index = np.arange(samples)
    return offset + amplitude * np.sin(2 * np.pi * cycles * index / samples + phase)


def test_coherent_frequency_near_9_1_mhz():
    frequency, cycles = spectrum.coherent(9.1e6, RATE, SAMPLES)
    assert cycles == 373
    assert frequency == pytest.approx(9.10644531e6, rel=1e-8)


def test_coherent_frequency_is_odd_and_prime_to_the_record():
    frequency, cycles = spectrum.coherent(25e6, RATE, 1000)
    assert cycles % 2 == 1 and np.gcd(cycles, 1000) == 1
    assert abs(frequency - 25e6) <= 2 * RATE / 1000


def test_ideal_five_bit_quantizer_at_minus_1_dbfs():
    amplitude = 16 * 10 ** (-1 / 20)
    codes = np.clip(np.floor(tone(amplitude, 373) + 0.5), 0, 31)
    figures = spectrum.coherent_figures(codes, 373)
    ideal = 6.02 * 5 + 1.76 - 1
    assert figures["sinad_db"] == pytest.approx(ideal, abs=0.5)
    assert figures["amplitude"] == pytest.approx(amplitude, rel=0.01)


def test_known_noise_and_second_harmonic():
    generator = np.random.default_rng(7)
    index = np.arange(SAMPLES)
    clean = tone(10.0, 373) + 0.3 * np.sin(2 * np.pi * 2 * 373 * index / SAMPLES)
    noisy = clean + generator.normal(0, 0.1, SAMPLES)
    figures = spectrum.coherent_figures(noisy, 373)
    assert figures["snr_db"] == pytest.approx(10 * np.log10(50 / 0.01), abs=0.3)
    assert figures["hd2"] == pytest.approx(0.3, abs=0.01)
    assert figures["sinad_db"] == pytest.approx(10 * np.log10(50 / (0.01 + 0.045)), abs=0.3)
    assert figures["sinad_db"] < figures["snr_db"]


def test_harmonic_folds_into_the_first_zone():
    assert spectrum.harmonic_bins(1500, SAMPLES, 3) == [SAMPLES - 3000, 4500 - SAMPLES]


def test_record_that_is_not_coherent_or_is_garbled_fails():
    with pytest.raises(WaveError):
        spectrum.coherent_figures(tone(10, 372), 372)
    garbled = tone(10, 373)
    garbled[100] = np.nan
    with pytest.raises(WaveError):
        spectrum.coherent_figures(garbled, 373)
    with pytest.raises(WaveError):
        spectrum.coherent_figures(tone(10, 3, samples=8), 3)
    with pytest.raises(WaveError):
        spectrum.coherent_figures(tone(10, 373), 373)


def test_sine_fit_of_a_short_record():
    times = np.arange(22) * 10e-9
    values = 3.0 + 14.0 * np.sin(2 * np.pi * 9.1e6 * times + 1.1)
    amplitude, phase, offset, residuals = spectrum.sine_fit(times, values, 9.1e6)
    assert amplitude == pytest.approx(14.0, rel=1e-9)
    assert phase == pytest.approx(1.1, abs=1e-9)
    assert offset == pytest.approx(3.0, abs=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_fitted_sinad_of_a_short_noisy_record():
    generator = np.random.default_rng(3)
    times = np.arange(400) * 10e-9
    values = 14.0 * np.sin(2 * np.pi * 9.1e6 * times) + generator.normal(0, 0.5, len(times))
    assert spectrum.fitted_sinad(times, values, 9.1e6) == pytest.approx(10 * np.log10(98 / 0.25), abs=0.5)
    with pytest.raises(WaveError):
        spectrum.fitted_sinad(times[:3], values[:3], 9.1e6)


def test_jitter_snr_formula():
    assert spectrum.jitter_snr_db(1e6, 1e-9) == pytest.approx(44.036, abs=0.001)
    assert spectrum.jitter_snr_db(9.1e6, 2e-9) == pytest.approx(spectrum.jitter_snr_db(9.1e6, 1e-9) - 6.0206, abs=1e-3)
    with pytest.raises(WaveError):
        spectrum.jitter_snr_db(9.1e6, 0)

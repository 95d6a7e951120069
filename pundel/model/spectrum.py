"""Sine-wave figures of a converter's output codes: coherent spectra and sine fits."""

import math

import numpy as np

from ..waves import WaveError


def coherent(frequency, rate, samples):
    """The coherent frequency nearest the one asked for: an odd number of cycles, prime to the record."""
    target = frequency / rate * samples
    best = None
    for cycles in range(1, samples // 2):
        if cycles % 2 == 1 and math.gcd(cycles, samples) == 1:
            if best is None or abs(cycles - target) < abs(best - target):
                best = cycles
    if best is None:
        raise WaveError(f"no coherent frequency for a record of {samples} samples")
    return best * rate / samples, best


def _record(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 16:
        raise WaveError("a spectrum needs a record of 16 or more samples")
    if not np.all(np.isfinite(codes)):
        raise WaveError("the record holds a value that is not a number")
    return codes


def harmonic_bins(cycles, samples, count):
    """Bins of harmonics 2 to count of a tone in bin `cycles`, folded into the first Nyquist zone."""
    found = []
    for order in range(2, count + 1):
        place = (order * cycles) % samples
        found.append(min(place, samples - place))
    return found


def coherent_figures(codes, cycles, harmonics=5):
    """SINAD, SNR and the tone's and second harmonic's amplitudes of a coherent record, with no window.

    Returns a dict: sinad_db, snr_db (harmonics 2 to `harmonics` left out of
    the noise), amplitude and hd2 (peak, in the codes' unit).
    """
    codes = _record(codes)
    samples = len(codes)
    if not 0 < cycles < samples / 2:
        raise WaveError(f"{cycles} cycles do not fit a record of {samples} samples")
    if math.gcd(int(cycles), samples) != 1:
        raise WaveError(f"{cycles} cycles share a factor with {samples} samples, so the record is not coherent")
    spectrum = np.fft.rfft(codes - np.mean(codes)) / samples
    power = 2 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if samples % 2 == 0:
        power[-1] /= 2
    tone = power[cycles]
    if tone <= 0:
        raise WaveError("the record holds no tone at its frequency")
    rest = np.sum(power) - tone
    distortion = sum(power[place] for place in set(harmonic_bins(cycles, samples, harmonics)) if place != cycles)
    noise = rest - distortion
    if rest <= 0 or noise <= 0:
        raise WaveError("the record holds no noise at all, so its SINAD is undefined")
    hd2 = power[harmonic_bins(cycles, samples, 2)[0]]
    return {
        "sinad_db": 10 * np.log10(tone / rest),
        "snr_db": 10 * np.log10(tone / noise),
        "amplitude": math.sqrt(2 * tone),
        "hd2": math.sqrt(2 * hd2),
    }


def sine_fit(times, values, frequency):
    """Least-squares fit of A sin(w t) + B cos(w t) + C at a known frequency: (amplitude, phase, offset, residuals)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(values) < 4:
        raise WaveError("a sine fit needs four or more samples, one time each")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(times)):
        raise WaveError("a sine fit got a value that is not a number")
    angle = 2 * np.pi * frequency * times
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(times)))
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residuals = values - basis @ solution
    return math.hypot(solution[0], solution[1]), math.atan2(solution[1], solution[0]), solution[2], residuals


def fitted_sinad(times, values, frequency):
    """SINAD of a short record against its own three-parameter sine fit, in dB."""
    amplitude, _, _, residuals = sine_fit(times, values, frequency)
    error = np.mean(residuals ** 2)
    if error <= 0:
        raise WaveError("the record fits its sine exactly, so its SINAD is undefined")
    return 10 * np.log10(amplitude ** 2 / 2 / error)


def jitter_snr_db(frequency, jitter):
    """SNR that a sampling jitter of `jitter` seconds rms leaves on a sine of that frequency."""
    if frequency <= 0 or jitter <= 0:
        raise WaveError("jitter SNR needs a positive frequency and jitter")
    return -20 * np.log10(2 * np.pi * frequency * jitter)

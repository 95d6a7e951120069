"""Static transfer from arrival times over a stepped input: transitions, DNL, gain error."""

import dataclasses

import numpy as np

from .waves import WaveError

CODES = 32


@dataclasses.dataclass
class Linearity:
    transitions: np.ndarray     # input at transition k, k = 1..31, in volts (nan where not reached)
    dnl: np.ndarray             # codes 1..30, in LSB
    dnl_min: float
    dnl_max: float
    missing_codes: int
    gain_error_pct: float
    hd2_lsb: float


def transitions(levels, delays):
    """Input at which each tap's delay crosses zero.

    levels: input of each level (volts). delays: per level, SIG arrival less
    each tap's arrival less the latch's sampling offset (seconds), shape
    (levels, taps). Between levels the delay is taken as piecewise linear.
    A tap whose delay never crosses zero in the stepped range gives nan.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if levels.ndim != 1 or delays.shape[0] != len(levels) or len(levels) < 2:
        raise WaveError("transitions need two or more levels, one row of delays each")
    if len(np.unique(levels)) != len(levels):
        raise WaveError("two levels have the same input")
    order = np.argsort(levels)
    levels, delays = levels[order], delays[order]
    found = np.full(delays.shape[1], np.nan)
    for tap in range(delays.shape[1]):
        column = delays[:, tap]
        for index in range(len(levels) - 1):
            low, high = column[index], column[index + 1]
            if low <= 0 < high or (low < 0 and high == 0):
                found[tap] = levels[index] + (0 - low) / (high - low) * (levels[index + 1] - levels[index])
                break
    return found


def linearity(found, lsb):
    """DNL of codes 1 to 30, missing codes, gain error and the bow's second harmonic.

    Gain error is positive when the transitions span less input than the
    ideal 30 LSB, so the converter gives more codes per volt than nominal.
    """
    found = np.asarray(found, dtype=float)
    if len(found) != CODES - 1:
        raise WaveError(f"{len(found)} transitions, not {CODES - 1}")
    reached = np.isfinite(found)
    if not reached[0] or not reached[-1]:
        raise WaveError("transition 1 or 31 lies outside the stepped input, so the gain is unknown")
    span = found[-1] - found[0]
    if span <= 0:
        raise WaveError("transition 31 lies below transition 1")
    average = span / (CODES - 2)
    widths = np.diff(found)
    dnl = widths / average - 1
    missing = int(np.sum(~np.isfinite(widths)) + np.sum(np.isfinite(widths) & (widths <= 0)))
    finite = dnl[np.isfinite(dnl)]
    gain = 100 * ((CODES - 2) * lsb / span - 1)

    # Second harmonic of a -1 dBFS tone from the quadratic part of the INL
    codes = np.arange(1, CODES)
    x = (codes - 16) / 15.0
    inl = (found - (found[0] + (codes - 1) * average)) / average
    bow = np.polyfit(x[reached], inl[reached], 2)[0]
    amplitude = 10 ** (-1 / 20) * 16 / 15
    hd2 = abs(bow) * amplitude ** 2 / 2
    return Linearity(found, dnl, float(np.min(finite)), float(np.max(finite)), missing, float(gain), float(hd2))


@dataclasses.dataclass
class RampCodes:
    flips: dict                 # latch: first conversion from which it reads 1 to the end, or None
    missing: list               # codes


def ramp_segments(inputs, lsb, rate=0.5, rise=4.0):
    """Runs of conversions over which the input never falls and rises by at most `rate` LSB a conversion.

    Only runs that rise by `rise` LSB or more in all are kept, as index arrays.
    """
    steps = np.diff(np.asarray(inputs, dtype=float)) / lsb
    slow = (steps >= -1e-6) & (steps <= rate * (1 + 1e-3))
    found, start = [], 0
    for index in range(len(steps) + 1):
        if index == len(steps) or not slow[index]:
            part = np.arange(start, index + 1)
            if (inputs[part[-1]] - inputs[part[0]]) / lsb >= rise:
                found.append(part)
            start = index + 1
    return found


def ramp_missing(bits, latches):
    """Missing codes between the given latches, from their bits over a rising ramp.

    A latch flips at the first conversion from which it reads 1 to the end of
    the ramp. Code k, between latches k and k+1, is missing when latch k+1
    flips at an earlier conversion than latch k, or either never flips. Code 0
    is missing when latch 1 never reads 0, and code 31 when latch 31 never
    reads 1.
    """
    bits = np.asarray(bits, dtype=int)
    latches = list(latches)
    flips = {}
    for latch in latches:
        column = bits[:, latch - 1]
        zeros = np.nonzero(column == 0)[0]
        if column[-1] == 0:
            flips[latch] = None
        else:
            flips[latch] = int(zeros[-1]) + 1 if len(zeros) else 0
    missing = []
    if latches[0] == 1 and not np.any(bits[:, 0] == 0):
        missing.append(0)
    for low, high in zip(latches[:-1], latches[1:]):
        if flips[low] is None or flips[high] is None or flips[high] < flips[low]:
            missing.append(low)
    if latches[-1] == CODES - 1 and not np.any(bits[:, CODES - 2] == 1):
        missing.append(CODES - 1)
    return RampCodes(flips, missing)

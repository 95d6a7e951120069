"""Conversions of a run: tap and SIG arrival times, latch bits, codes."""

import dataclasses

import numpy as np

from .waves import WaveError, at, crossings, signal

TAPS = 31


@dataclasses.dataclass
class Conversion:
    index: int
    launch: float
    taps: np.ndarray            # arrival time at each latch clock, tap 1 first
    sig: float                  # SIG's rising crossing of VREF nearest tap 16, or nan
    bits: np.ndarray            # latch outputs at the capture clock, or None when not read
    capture: float              # capture clock edge of this conversion

    @property
    def unit(self):
        return (self.taps[-1] - self.taps[0]) / (TAPS - 1)


def majority(bits):
    """Majority-of-three bubble filter, with a 1 below the first bit and a 0 above the last."""
    padded = np.concatenate(([1], bits, [0]))
    return ((padded[:-2] + padded[1:-1] + padded[2:]) >= 2).astype(int)


def code(bits):
    return int(np.sum(majority(np.asarray(bits, dtype=int))))


def nth_edges(time, value, level, count, name):
    edges = crossings(time, value, level)
    if len(edges) < count:
        raise WaveError(f"{name} rose {len(edges)} times, fewer than the {count} conversions")
    return edges[:count]


def conversions(waves, vdd, vref, latches=True):
    """Every conversion whose tap edges and capture clock edge are all in the run.

    Conversions overlap in time: the n-th rising edge of LAUNCH, of each tap
    and of the capture clock belong to conversion n, counted from the start
    of the run, when the lines are idle.
    """
    time = signal(waves, "time")
    half = vdd / 2
    launches = crossings(time, signal(waves, "launch"), half)
    captures = crossings(time, signal(waves, "capclk"), half)
    count = len(captures)
    if count == 0:
        raise WaveError("the capture clock never rose")
    if len(launches) < count:
        raise WaveError(f"{count} capture edges but only {len(launches)} launches")
    taps = np.array([nth_edges(time, signal(waves, f"tap{k}"), half, count, f"TAP{k}") for k in range(1, TAPS + 1)]).T
    if np.any(np.diff(taps, axis=1) <= 0):
        raise WaveError("the taps do not fire in order")
    if np.any(captures <= taps[:, -1]):
        raise WaveError("a capture edge comes before its tap 31")
    sig_edges = crossings(time, signal(waves, "sig"), vref)
    found = []
    for index in range(count):
        middle = taps[index, TAPS // 2]
        near = sig_edges[np.abs(sig_edges - middle) < 5e-9]
        sig = near[np.argmin(np.abs(near - middle))] if len(near) else np.nan
        bits = None
        if latches:
            bits = np.array([at(time, signal(waves, f"t{k}"), captures[index])[0] > half for k in range(1, TAPS + 1)], dtype=int)
        found.append(Conversion(index, launches[index], taps[index], sig, bits, captures[index]))
    return found


def predicted_bits(waves, conversion, vref, offset):
    """Bits from SIG sampled at each tap edge plus the latch's sampling offset.

    Returns (bits, ties): a tie is a tap whose sampling time lies within a
    quarter unit of a SIG crossing, where either bit is right.
    """
    time, sig = signal(waves, "time"), signal(waves, "sig")
    moments = conversion.taps + offset
    bits = (at(time, sig, moments) < vref).astype(int)
    edges = np.concatenate((crossings(time, sig, vref), crossings(time, sig, vref, rising=False)))
    ties = np.zeros(TAPS, dtype=bool)
    if len(edges):
        distance = np.min(np.abs(moments[:, None] - edges[None, :]), axis=1)
        ties = distance < conversion.unit / 4
    return bits, ties


def code_range(bits, ties):
    low, high = bits.copy(), bits.copy()
    low[ties], high[ties] = 0, 1
    return code(low), code(high)


def sampling_offset(pairs):
    """The latch's sampling offset from (SIG edge minus tap edge, latch bit) pairs.

    A latch reads 1 when SIG's edge came more than the offset after its tap
    edge. Every midpoint between two measured delays is tried, and the offset
    is the median of those that leave the fewest pairs on the wrong side, so
    that two pairs a few ps apart with opposite bits pull it to their middle.
    """
    pairs = [(delay, bit) for delay, bit in pairs if np.isfinite(delay)]
    ones = np.array(sorted(delay for delay, bit in pairs if bit))
    zeros = np.array(sorted(delay for delay, bit in pairs if not bit))
    if not len(ones) or not len(zeros):
        raise WaveError("the latch sampling offset needs taps on both sides of the SIG edge")
    delays = np.unique(np.concatenate((ones, zeros)))
    candidates = (delays[:-1] + delays[1:]) / 2
    wrong = np.array([np.sum(ones <= c) + np.sum(zeros > c) for c in candidates])
    return float(np.median(candidates[wrong == wrong.min()]))


def offset_pairs(conversions, window_units=2.0):
    pairs = []
    for conversion in conversions:
        if not np.isfinite(conversion.sig):
            continue
        delays = conversion.sig - conversion.taps
        near = np.abs(delays) < window_units * conversion.unit
        pairs += list(zip(delays[near], conversion.bits[near]))
    return pairs

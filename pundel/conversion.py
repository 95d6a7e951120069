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
    sig: float                  # SIG's rising crossing of VREF from this conversion's edge, or nan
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


def sig_near_tap16(sig_edges, taps, launches):
    """Each conversion's SIG edge as the one nearest its tap 16, within half a clock period."""
    period = np.median(np.diff(launches)) if len(launches) > 1 else np.inf
    found = []
    for middle in taps[:, TAPS // 2]:
        near = sig_edges[np.abs(sig_edges - middle) < period / 2]
        found.append(near[np.argmin(np.abs(near - middle))] if len(near) else np.nan)
    return np.array(found)


def sig_after_send(sig_edges, send_edges, count, end):
    """Each conversion's SIG edge as the first one after its own SEND edge and before the next.

    The signal line passes its edges in order, so the n-th rising SEND edge is
    conversion n's. A conversion whose SEND came while SIG was still held
    high from the one before has no SIG edge of its own (nan).
    """
    if len(send_edges) < count:
        raise WaveError(f"SEND rose {len(send_edges)} times, fewer than the {count} conversions")
    bounds = np.append(send_edges, end)
    found = []
    for index in range(count):
        after = sig_edges[(sig_edges >= bounds[index]) & (sig_edges < bounds[index + 1])]
        found.append(after[0] if len(after) else np.nan)
    return np.array(found)


def conversions(waves, vdd, vref, latches=True, send=False):
    """Every conversion whose tap edges and capture clock edge are all in the run.

    Conversions overlap in time: the n-th rising edge of LAUNCH, of each tap
    and of the capture clock belong to conversion n, counted from the start
    of the run, when the lines are idle. With send, SIG edges are paired
    through the signal end (SEND), which the run must hold; otherwise each
    conversion takes the SIG edge nearest its tap 16.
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
    if send:
        sigs = sig_after_send(sig_edges, crossings(time, signal(waves, "send"), half), count, time[-1])
    else:
        sigs = sig_near_tap16(sig_edges, taps, launches[:count])
    found = []
    for index, sig in enumerate(sigs):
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


def offset_pairs(conversions, falls=(), window_units=2.0):
    """(SIG edge minus tap edge, latch bit) for the taps near each conversion's SIG edge.

    conversions must be consecutive. A tap is left out when SIG falls (falls)
    within a unit of the span between the tap and the SIG edge, or when the
    next conversion's same tap came before this capture edge, because its
    latch then did not decide on this SIG edge alone.
    """
    falls = np.asarray(falls, dtype=float)
    pairs = []
    for position, conversion in enumerate(conversions):
        if not np.isfinite(conversion.sig):
            continue
        delays = conversion.sig - conversion.taps
        near = np.abs(delays) < window_units * conversion.unit
        first = np.minimum(conversion.sig, conversion.taps) - conversion.unit
        last = np.maximum(conversion.sig, conversion.taps) + conversion.unit
        near &= ~np.any((falls[None, :] > first[:, None]) & (falls[None, :] < last[:, None]), axis=1)
        if position + 1 < len(conversions):
            near &= conversions[position + 1].taps > conversion.capture
        pairs += list(zip(delays[near], conversion.bits[near]))
    return pairs

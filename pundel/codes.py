"""Output-code checks of the whole-circuit run."""

import dataclasses

import numpy as np

from .conversion import TAPS, code_range, offset_pairs, predicted_bits, sampling_offset
from .levels import WARMUP
from .waves import WaveError, at, crossings, signal

SETTLE = 20e-9


@dataclasses.dataclass
class Check:
    index: int
    vin: float
    lsb: float
    output: int
    low: int                    # predicted from arrival times; ties give a range
    high: int
    ideal: int
    settled: bool
    errors: list
    middle: float               # mid-line time, where the input is read


def ideal_code(vin, lsb):
    return int(np.clip(np.floor(vin / lsb + 1e-9) + 16, 0, 31))


def range_lsb(rng_level, vdd):
    """RNG high selects +-50 mV (LSB 3.125 mV), low +-200 mV (LSB 12.5 mV)."""
    return 3.125e-3 if rng_level > vdd / 2 else 12.5e-3


def settled(time, command, rng, moment, lsb, vdd, until=None):
    """Whether the input has moved by at most 1 LSB, and RNG not at all, from 20 ns before
    the moment until the given end (the moment itself by default), and the run is past its
    warm-up after the operating point."""
    end = moment if until is None else max(moment, until)
    if moment - SETTLE < time[0] or moment - WARMUP < time[0]:
        return False
    window = (time >= moment - SETTLE) & (time <= end)
    levels = at(time, command, np.array([moment - SETTLE, end]))
    inside = command[window]
    moved = max(np.max(np.abs(inside - levels[1])), abs(levels[0] - levels[1])) if len(inside) else abs(levels[0] - levels[1])
    rng_inside = np.concatenate((rng[window], at(time, rng, np.array([moment - SETTLE, end]))))
    high = rng_inside > vdd / 2
    rng_moved = bool(high.any() and not high.all())
    return moved <= lsb * (1 + 1e-6) and not rng_moved


def output_codes(waves, vdd, count):
    """D as a receiver reads it on each rising DCLK edge.

    The encoder loads D on the rising capture clock edge of conversion m with
    the code of conversion m-1, so the DCLK edge that follows capture edge m
    reads conversion m-1.
    """
    time = signal(waves, "time")
    captures = crossings(time, signal(waves, "capclk"), vdd / 2)
    codes = {}
    for edge in crossings(time, signal(waves, "dclk"), vdd / 2):
        m = int(np.searchsorted(captures, edge)) - 1
        if m < 1:
            continue
        bits = [at(time, signal(waves, f"d{b}"), edge)[0] > vdd / 2 for b in range(5)]
        codes[m - 1] = sum(int(bit) << b for b, bit in enumerate(bits))
    return {n: value for n, value in codes.items() if n < count}


def output_timing(waves, vdd, conversions, first_valid):
    """Least setup and hold of D against the rising DCLK edges that read valid conversions.

    Setup runs from the last change of any D bit before the edge, hold from
    the edge to the next change.
    """
    time = signal(waves, "time")
    changes = np.sort(np.concatenate([crossings(time, signal(waves, f"d{b}"), vdd / 2, rising=rising)
                                      for b in range(5) for rising in (True, False)]))
    captures = np.array([item.capture for item in conversions])
    setups, holds = [], []
    for edge in crossings(time, signal(waves, "dclk"), vdd / 2):
        m = int(np.searchsorted(captures, edge)) - 1
        if m - 1 < first_valid:
            continue
        before, after = changes[changes < edge], changes[changes > edge]
        if len(before):
            setups.append(edge - before[-1])
        if len(after):
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise WaveError("D never changed around a DCLK edge, so its setup and hold are unknown")
    return min(setups), min(holds)


def check(conversions, waves, vdd, vref, first_valid):
    """Compare each conversion's output code with its arrival-time prediction and the ideal code.

    Returns the checks and the latch sampling offset. When no tap gives a
    clean measure of the offset, it is None and every conversion fails its
    arrival-time check, since nothing predicts its code.
    """
    time = signal(waves, "time")
    command, rng = signal(waves, "vcmd"), signal(waves, "rng")
    falls = crossings(time, signal(waves, "sig"), vref, rising=False)
    try:
        offset = sampling_offset(offset_pairs(conversions, falls))
    except WaveError:
        offset = None
    outputs = output_codes(waves, vdd, len(conversions))
    last = max(outputs, default=-1)
    checks = []
    for conversion in conversions:
        if conversion.index < first_valid or conversion.index > last:
            continue
        middle = (conversion.launch + conversion.taps[TAPS // 2]) / 2
        vin = float(at(time, command, middle)[0])
        lsb = range_lsb(at(time, rng, middle)[0], vdd)
        low, high = -1, -1
        if offset is not None:
            low, high = code_range(*predicted_bits(waves, conversion, vref, offset))
        output = outputs.get(conversion.index, -1)
        ideal = ideal_code(vin, lsb)
        # An input change while the edge is still in the signal line moves its code
        flight = max(conversion.taps[TAPS // 2], conversion.sig if np.isfinite(conversion.sig) else -np.inf)
        calm = settled(time, command, rng, middle, lsb, vdd, until=flight)
        errors = []
        if output < 0:
            errors.append("no DCLK edge read its D")
        elif offset is None:
            errors.append("no arrival-time code, the latch sampling offset is unknown")
        elif not low <= output <= high:
            errors.append(f"D={output}, arrival times give {low}" + (f" to {high}" if high != low else ""))
        if calm and output >= 0:
            scaled = vin / lsb
            if abs(scaled) <= 8 and abs(output - ideal) > 2:
                errors.append(f"D={output} more than 2 LSB from the ideal {ideal}")
            elif 8 < abs(scaled) <= 16 and (output >= 16) != (scaled > 0):
                errors.append(f"D={output} on the wrong side of mid-scale")
            elif abs(scaled) > 16 and output != (31 if scaled > 0 else 0):
                errors.append(f"D={output} not clipped in overrange")
        checks.append(Check(conversion.index, vin, lsb, output, low, high, ideal, calm, errors, middle))
    if not checks:
        raise WaveError("no conversion had a valid output code")
    return checks, offset


def level_readers(checks, held):
    """The settled checks whose mid-line time lies in each held level, or an error naming a level that has none."""
    if not held:
        raise WaveError("the input is never held for the settling time")
    found = []
    for level in held:
        readers = [item for item in checks if item.settled and level.start <= item.middle <= level.end]
        if not readers:
            raise WaveError(f"the level {level.value * 1e3:+.3f} mV from {level.start * 1e9:.2f} ns to {level.end * 1e9:.2f} ns "
                            f"has no settled conversion whose D was read")
        found.append(readers)
    return found


def capture_margin(conversions, waves, vdd):
    """Least time from the last latch output change of a conversion to its capture edge."""
    time = signal(waves, "time")
    margins = []
    for conversion in conversions:
        start = conversion.taps[0]
        last = -np.inf
        for k in range(1, TAPS + 1):
            value = signal(waves, f"t{k}")
            edges = np.concatenate((crossings(time, value, vdd / 2), crossings(time, value, vdd / 2, rising=False)))
            edges = edges[(edges > start) & (edges < conversion.capture)]
            if len(edges):
                last = max(last, edges.max())
        if np.isfinite(last):
            margins.append(conversion.capture - last)
    if not margins:
        raise WaveError("no latch output changed, so the capture margin is unknown")
    return min(margins)

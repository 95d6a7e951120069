"""Recovery of the code after a ringing burst or a range change on a held input."""

import numpy as np

from .conversion import TAPS
from .levels import Level, settled
from .waves import WaveError

THRESHOLD = 20e-3               # ringing at INN that marks a burst; an input step rings INN by about 10 mV
QUIET = 40e-9                   # held input before a burst
VALID = 1.0                     # LSB from the settled code


def bursts(time, ringing, threshold=THRESHOLD, quiet=QUIET):
    """Start of each ringing burst.

    A burst is the first sample above threshold after at least `quiet` below
    it, and starts at the last sample before that within a tenth of the
    threshold of zero.
    """
    size = np.abs(ringing)
    found = []
    previous = -np.inf
    for index in np.nonzero(size > threshold)[0]:
        if time[index] - previous >= quiet:
            calm = np.nonzero(size[:index] < threshold / 10)[0]
            found.append(float(time[calm[-1]] if len(calm) else time[index]))
        previous = time[index]
    return found


def code(item):
    """SIG against tap 16 in tap spacings, or nan when SIG did not rise near tap 16."""
    if not np.isfinite(item.sig):
        return np.nan
    return (item.sig - item.taps[TAPS // 2]) / item.unit


def level_at(held, moment):
    for level in held:
        if level.start <= moment <= level.end:
            return level
    raise WaveError(f"the input is not held at {moment * 1e9:.2f} ns")


def span(held, moment, events):
    """The held level around an event, cut at the events before and after it."""
    level = level_at(held, moment)
    start = max([level.start] + [event for event in events if event < moment])
    stop = min([level.end] + [event for event in events if event > moment])
    return level, start, stop


def finished(item, stop):
    """Whether the conversion's signal edge left the line before `stop`."""
    edge = item.sig if np.isfinite(item.sig) else item.taps[-1]
    return edge < stop


def ring_error(conversions, held, burst, events, quiet=QUIET, least=3):
    """Largest distance in LSB of any conversion from the burst on to the code settled just before it."""
    level, start, stop = span(held, burst, events)
    if burst - level.start < quiet:
        raise WaveError(f"the burst at {burst * 1e9:.2f} ns follows only {(burst - level.start) * 1e9:.1f} ns of held input")
    before = settled(conversions, Level(start, level.end, level.value), burst)
    if not before:
        raise WaveError(f"no settled conversion before the burst at {burst * 1e9:.2f} ns")
    reference = np.mean([code(item) for item in before])
    after = [item for item in conversions if np.isfinite(item.sig) and item.sig > burst and finished(item, stop)]
    after += [item for item in conversions if not np.isfinite(item.sig) and item.taps[-1] > burst and finished(item, stop)]
    if len(after) < least:
        raise WaveError(f"only {len(after)} conversions follow the burst at {burst * 1e9:.2f} ns on the held input")
    distances = [abs(code(item) - reference) for item in after]
    if not np.all(np.isfinite(distances)):
        raise WaveError(f"SIG did not rise near tap 16 in a conversion after the burst at {burst * 1e9:.2f} ns")
    return float(max(distances))


def range_recovery(conversions, held, edge, events, valid=VALID):
    """Time from an RNG edge to the launch of the first conversion from which every code is within 1 LSB of the settled code.

    The settled code is the mean of the last two conversions before the input
    or another event moves; it is undecided, and an error, unless at least
    one conversion before those two is valid too.
    """
    _, _, stop = span(held, edge, events)
    after = [item for item in conversions if item.launch > edge and finished(item, stop)]
    if len(after) < 4:
        raise WaveError(f"only {len(after)} conversions follow the RNG edge at {edge * 1e9:.2f} ns on the held input")
    found = np.array([code(item) for item in after])
    if not np.all(np.isfinite(found[-2:])):
        raise WaveError(f"SIG did not rise near tap 16 at the end of the hold after the RNG edge at {edge * 1e9:.2f} ns")
    reference = np.mean(found[-2:])
    good = np.isfinite(found) & (np.abs(found - reference) <= valid)
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    if first > len(after) - 3:
        raise WaveError(f"the code after the RNG edge at {edge * 1e9:.2f} ns has not settled before the hold ends")
    return after[first].launch - edge

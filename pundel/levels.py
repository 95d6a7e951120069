"""Held input levels of a stepped run and the conversions that read them."""

import dataclasses

import numpy as np

from .waves import WaveError

# A conversion reads a level in steady state only after this many conversions
# were launched at the same level.
PRECEDING = 2

# The operating point is not a steady state: once the lines run, their kicks
# move VC against VCREF for some tens of ns (3 LSB low 40 ns after it at
# slow_cold in the second cut's func run, 1.8 LSB on offset's third
# conversion at slow_cold), so no conversion launched in the first 50 ns reads
# a level.
WARMUP = 50e-9


@dataclasses.dataclass
class Level:
    start: float                # first moment at the level
    end: float                  # last moment at the level, or the end of the run
    value: float


def held(time, command, shortest=5e-9, tolerance=1e-6):
    """Intervals of at least `shortest` in which the command stays within `tolerance` of one value."""
    time = np.asarray(time, dtype=float)
    command = np.asarray(command, dtype=float)
    found = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(command[index] - command[first]) > tolerance:
            if time[index - 1] - time[first] >= shortest:
                found.append(Level(float(time[first]), float(time[index - 1]), float(command[first])))
            first = index
    return found


def reading(conversions, level, preceding=PRECEDING, warmup=WARMUP):
    """The conversion that reads a held level.

    It is the last conversion launched at the level after at least
    `preceding` others whose signal edge (SIG) came before the level ended,
    and launched `warmup` or more after the run's start, so that a level held
    longer, such as the first one after the operating point, is read as late
    as it allows. None if there is no such conversion, which means the deck's
    schedule broke the rule.
    """
    inside = [item for item in conversions if level.start <= item.launch <= level.end]
    candidates = [item for item in inside[preceding:]
                  if np.isfinite(item.sig) and item.sig < level.end and item.launch >= warmup]
    return candidates[-1] if candidates else None


def readings(conversions, levels, preceding=PRECEDING, warmup=WARMUP):
    """The reading conversion of every level, or an error naming the first level that has none."""
    found = []
    for level in levels:
        item = reading(conversions, level, preceding, warmup)
        if item is None:
            raise WaveError(f"the level {level.value * 1e3:+.3f} mV from {level.start * 1e9:.2f} ns to "
                            f"{level.end * 1e9:.2f} ns has no conversion launched {warmup * 1e9:.0f} ns or more "
                            f"into the run after {preceding} others whose signal edge came before the level ended")
        found.append(item)
    return found


def settled(conversions, level, before, preceding=PRECEDING, count=2):
    """Up to `count` conversions of a level, each after `preceding` others, whose SIG came before `before`."""
    inside = [item for item in conversions if level.start <= item.launch <= level.end]
    candidates = [item for item in inside[preceding:] if np.isfinite(item.sig) and item.sig < min(before, level.end)]
    return candidates[-count:]


def check_spacing(values, lsb, gap=4.0, end_gap=2.0, near=12.0, beyond=15 / 0.85):
    """Refuse staircase levels that could hide a DNL error or leave an end transition unbracketed.

    Levels may be `gap` LSB apart, and `end_gap` LSB apart where both lie
    `near` LSB or more from mid-scale. The outer levels must pass `beyond`
    LSB, where transitions 1 and 31 fall at a gain error of -15 %.
    """
    scaled = np.sort(np.asarray(values, dtype=float)) / lsb
    if len(scaled) < 2 or scaled[0] > -beyond or scaled[-1] < beyond:
        raise WaveError(f"the levels must reach beyond +-{beyond:.2f} LSB")
    for low, high in zip(scaled[:-1], scaled[1:]):
        limit = end_gap if min(abs(low), abs(high)) >= near else gap
        if high - low > limit * (1 + 1e-6):
            raise WaveError(f"the levels at {low:+.2f} and {high:+.2f} LSB are more than {limit:g} LSB apart")

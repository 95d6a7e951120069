"""The model against the transistors on one input: a staircase read in steady state, then a short sine."""

import math
from pathlib import Path

import numpy as np

from .. import conversion, levels, post
from ..waves import WaveError, read
from . import simulate, spectrum, spice, stimulus
from .bench import BACKOFF_DB, FIRST_NS, FULL_SCALE, PERIOD_NS, RATE, SINE_FREQUENCY, build, figure
from .blocks import LSB, VREF

STAIRCASE = (-16, -8, 0, 8, 16)     # LSB of +-50 mV, each step small enough to settle in two periods
SINE_CONVERSIONS = 22               # compared, after the sine's own start
SINE_SETTLING = 1                   # conversions after the sine starts that are not compared
EXTRA_UNITS = 4                     # SIG after the signal end, in units, with margin


def schedule(unit, signal_units):
    """The shared input: staircase levels, each changed 0.35 ns before a clock edge once its
    third conversion's signal edge is out, the first held through the warm-up, then the sine
    from its positive peak.

    Returns (stimulus, sine start in ns, number of conversions).
    """
    lsb = LSB[50]
    amplitude = FULL_SCALE * 10 ** (-BACKOFF_DB / 20)
    flight = (signal_units + EXTRA_UNITS + max(STAIRCASE)) * unit * 1e9 + 0.9
    periods = levels.PRECEDING + math.ceil(flight / PERIOD_NS)
    first_periods = math.ceil(levels.WARMUP * 1e9 / PERIOD_NS) + periods

    # The sine part holds its peak until it starts, so the levels are set against it.
    points = [[0.0, STAIRCASE[0] * lsb - amplitude]]
    edge = first_periods
    for value in STAIRCASE[1:]:
        moment = FIRST_NS + edge * PERIOD_NS - 0.35
        points += [[moment, points[-1][1]], [moment + 0.2, value * lsb - amplitude]]
        edge += periods
    start = FIRST_NS + edge * PERIOD_NS - 0.35
    points.append([start, points[-1][1]])
    points.append([start + 0.2, 0.0])
    sine = {"amplitude": amplitude, "frequency_hz": SINE_FREQUENCY, "start_ns": start + 0.2, "phase_deg": 90.0}
    count = edge + SINE_SETTLING + SINE_CONVERSIONS
    return {"points": points, "sine": sine}, start, count


def transistor_codes(converted, offset):
    """Output codes from arrival times: latch k reads 1 when SIG came after tap k plus the latch's sampling offset."""
    found = []
    for item in converted:
        if not np.isfinite(item.sig):
            raise WaveError(f"SIG did not rise near tap 16 in conversion {item.index}")
        found.append(conversion.code((item.sig > item.taps + offset).astype(int)))
    return np.array(found)


def agree(folder):
    folder = Path(folder)
    path, scalars = build(folder)
    shared, start, count = schedule(scalars["spacing"] * 1e-9, int(scalars["units"]))

    # Transistors: the converter core on the bench's pins
    work = folder / "core"
    work.mkdir(parents=True, exist_ok=True)
    (work / "input.spice").write_text(stimulus.spice_sources(shared))
    tstop = (FIRST_NS + (count - 1) * PERIOD_NS) * 1e-9 + scalars["capture_time"] * 1e-9 + 0.5e-9
    spice.run("bench/model/core_record.sp", work, "core_record", {"tstop": f"{tstop:.6e}"}, minutes=60)
    compare(folder, path, scalars)


def compare(folder, path, scalars):
    """The transistor run in the folder against the model on the same input."""
    folder = Path(folder)
    shared, start, count = schedule(scalars["spacing"] * 1e-9, int(scalars["units"]))
    waves = read(folder / "core" / "waves.txt")
    converted = conversion.conversions(waves, float(spice.setting("VDD")), VREF, latches=False)
    if len(converted) < count:
        raise WaveError(f"the transistor run gave {len(converted)} conversions, not {count}")
    held = levels.held(waves["time"], waves["vcmd"])
    steps = [level for level in held if level.start < start * 1e-9]
    if len(steps) != len(STAIRCASE):
        raise WaveError(f"the transistor run holds {len(steps)} staircase levels, not {len(STAIRCASE)}")
    readers = levels.readings(converted, steps)

    # Model on the same input and clock
    image = simulate.runner(folder / "model")
    record = simulate.convert(image, folder / "model", "agree", path, shared, count, FIRST_NS, PERIOD_NS)

    # Static transfer: each level's fractional code
    worst = 0.0
    for level, item in zip(steps, readers):
        measured = post.fractional_code(item)
        modelled = record.arrival[item.index]
        print(f"level {level.value / LSB[50]:+6.1f} LSB: transistors {measured:+7.3f}, model {modelled:+7.3f} tap spacings "
              f"from tap 16 (conversion {item.index})")
        worst = max(worst, abs(modelled - measured))
    figure("error_lsb", worst)

    # Sine: the model's output codes against the transistors' codes from arrival times
    first = int(np.searchsorted([item.launch for item in converted], start * 1e-9)) + SINE_SETTLING
    compared = range(first, first + SINE_CONVERSIONS)
    if compared[-1] >= count:
        raise WaveError("the sine has fewer conversions than are compared")
    offset = scalars["latch_offset"] * 1e-9
    measured = transistor_codes([converted[index] for index in compared], offset)
    modelled = record.codes[list(compared)]
    if np.any(modelled < 0):
        raise WaveError("the model gave an unknown code in the sine")
    times = np.array([converted[index].launch for index in compared])
    for index, this, that in zip(compared, measured, modelled):
        print(f"sine conversion {index}: transistors {this:2d}, model {that:2d}")
    figure("sine_error_lsb", float(np.max(np.abs(modelled - measured))))
    figure("sinad_transistors_db", spectrum.fitted_sinad(times, measured, SINE_FREQUENCY))
    figure("sinad_model_db", spectrum.fitted_sinad(times, modelled, SINE_FREQUENCY))
    print(f"sine: {SINE_FREQUENCY / 1e6:g} MHz, {-BACKOFF_DB:g} dBFS on +-50 mV, {SINE_CONVERSIONS} conversions from "
          f"{times[0] * 1e9:.1f} ns, three-parameter fit at the known frequency")
    np.savez(folder / "agree.npz", times=times, transistors=measured, model=modelled,
             levels=[level.value for level in steps], measured=[post.fractional_code(item) for item in readers],
             modelled=[record.arrival[item.index] for item in readers])

"""Figures of PUNDEL's benches from the waveforms that their decks write.

Run by the sign-off tool after a deck (post = "python3 -m pundel.post BENCH"),
in the project's root, with the run's folder in SIGNOFF_DIR.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import codes, conversion, levels, recovery, transfer
from .waves import WaveError, at, crossings, read, signal

VREF = 0.6
LSB = {"dnl50": 3.125e-3, "dnl200": 12.5e-3, "settle50": 3.125e-3, "settle200": 12.5e-3,
       "offset": 3.125e-3, "ramp50low": 3.125e-3, "ramp50high": 3.125e-3, "func200": 3.125e-3}
RAMPS = {"ramp50low": range(1, 7), "ramp50high": range(26, 32)}
SETTLE = 20e-9


def figure(name, value):
    print(f"{name} = {value:.6g}")


def supply():
    """The run's supply voltage, from the corner's setting."""
    if "SIGNOFF_VDD" in os.environ:
        return float(os.environ["SIGNOFF_VDD"])
    raise WaveError("SIGNOFF_VDD is not set, so the logic threshold is unknown")


def run(folder, latches=True, send=False):
    """Waveforms of a run, its conversions and its held input levels."""
    waves = read(Path(folder) / "waves.txt")
    converted = conversion.conversions(waves, supply(), VREF, latches, send)
    held = levels.held(waves["time"], signal(waves, "vcmd"))
    if not held:
        raise WaveError("the input is never held")
    return waves, converted, held


def fractional_code(item):
    """Signal arrival against tap 16, in units of the tap spacing."""
    if not np.isfinite(item.sig):
        raise WaveError(f"SIG did not rise near tap 16 in conversion {item.index}")
    return (item.sig - item.taps[conversion.TAPS // 2]) / item.unit


def window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise WaveError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return inside


def dnl(folder, lsb):
    """Static transfer from arrival times; the comparators are only a load here."""
    waves, converted, held = run(folder, latches=False)
    time = waves["time"]
    levels.check_spacing([level.value for level in held], lsb)
    readers = levels.readings(converted, held)
    delays = [item.sig - item.taps for item in readers]
    if not np.all(np.isfinite(delays)):
        raise WaveError("SIG did not rise near tap 16 at some level")
    result = transfer.linearity(transfer.transitions([level.value for level in held], delays), lsb)

    # Headroom of the pair and the tails at and beyond full scale, while the reading conversion's edge is in the line
    headroom = {"vsd_inp_min_v": [], "vsd_inn_min_v": [], "vsd_tail_min_v": []}
    for level, item in zip(held, readers):
        if abs(level.value) >= 16 * lsb:
            inside = window(time, item.launch, item.sig)
            supply_node, source_p, drain_p, source_n = (signal(waves, name)[inside] for name in ("vdd", "sp", "fold", "sn"))
            headroom["vsd_inp_min_v"].append(np.min(source_p - drain_p))
            headroom["vsd_inn_min_v"].append(np.min(source_n))
            headroom["vsd_tail_min_v"].append(np.min(supply_node - np.maximum(source_p, source_n)))
        print(f"level {level.value * 1e3:+8.3f} mV: read by conversion {item.index:2d} launched at {item.launch * 1e9:7.2f} ns, "
              f"SIG {fractional_code(item):+7.3f} units from tap 16")
    for k, value in enumerate(result.transitions, start=1):
        print(f"transition {k:2d} at {value * 1e3:+8.3f} mV")
    figure("dnl_min_lsb", result.dnl_min)
    figure("dnl_max_lsb", result.dnl_max)
    figure("missing_codes", result.missing_codes)
    figure("gain_error_pct", result.gain_error_pct)
    figure("hd2_lsb", result.hd2_lsb)
    for name, values in headroom.items():
        if not values:
            raise WaveError("no level at or beyond full scale, so the pair's headroom is unknown")
        figure(name, min(values))


def steady_levels(time, command, lsb):
    """Stretches of at least the settling time in which the input stays within one LSB, each at its median input."""
    found = []
    for level in levels.held(time, command, shortest=codes.SETTLE, tolerance=lsb):
        inside = (time >= level.start) & (time <= level.end)
        found.append(levels.Level(level.start, level.end, float(np.median(command[inside]))))
    return found


def func(folder, send=False, held_lsb=None):
    """Output codes of the whole circuit, the latch bits and the output timing.

    With held_lsb, every stretch of at least the settling time in which the
    input stays within that LSB must be judged by a settled conversion, so
    that a retimed deck can't leave an end of the range unjudged.
    """
    vdd = supply()
    waves, converted, held = run(folder, send=send)
    time = waves["time"]
    release = crossings(time, signal(waves, "rst_n"), vdd / 2)
    if len(release) != 1:
        raise WaveError("RST_N must rise exactly once")
    captures = np.array([item.capture for item in converted])
    # Two capture edges synchronise the release; the registers capture from the next one.
    first_valid = int(np.searchsorted(captures, release[0])) + 2
    checks, offset = codes.check(converted, waves, vdd, VREF, first_valid)
    errors = 0
    for item in checks:
        state = "settled" if item.settled else "moving"
        verdict = "; ".join(item.errors) or "ok"
        arrival = f"{item.low}-{item.high}" if item.low >= 0 else "none"
        print(f"conversion {item.index:2d}: vin {item.vin * 1e3:+8.2f} mV, lsb {item.lsb * 1e3:.3f} mV, D {item.output:2d}, "
              f"arrival {arrival}, ideal {item.ideal:2d}, {state}: {verdict}")
        errors += bool(item.errors)
    if held_lsb:
        long_levels = steady_levels(time, signal(waves, "vcmd"), held_lsb)
        for level, readers in zip(long_levels, codes.level_readers(checks, long_levels)):
            print(f"level {level.value * 1e3:+8.3f} mV from {level.start * 1e9:7.2f} ns: judged by conversion "
                  + ", ".join(str(item.index) for item in readers))
    setup, hold = codes.output_timing(waves, vdd, converted, first_valid)

    # Latches against arrival times, and VREF when the taps fire
    mismatches, vref = 0, []
    for item in converted[first_valid:]:
        if offset is not None:
            bits, ties = conversion.predicted_bits(waves, item, VREF, offset)
            mismatches += int(np.sum((bits != item.bits) & ~ties))
        vref.append(at(time, signal(waves, "vref"), item.taps))

    figure("code_errors", errors)
    figure("conversions_checked", len(checks))
    figure("capture_margin_ps", codes.capture_margin(converted, waves, vdd) * 1e12)
    if offset is None:
        print("No tap gave a clean measure of the latch sampling offset, so latch_sampling_ps and latch_mismatches are not given.")
    else:
        figure("latch_sampling_ps", offset * 1e12)
        figure("latch_mismatches", mismatches)
    figure("vref_min_v", np.min(vref))
    figure("vref_max_v", np.max(vref))
    figure("d_setup_ps", setup * 1e12)
    figure("d_hold_ps", hold * 1e12)


def recover(folder):
    """Ringing bursts and range changes on a held input, against the code settled before each."""
    vdd = supply()
    waves, converted, held = run(folder, latches=False)
    time = waves["time"]
    ringing = signal(waves, "inn") + signal(waves, "vcmd")
    bursts = recovery.bursts(time, ringing)
    if not bursts:
        raise WaveError("no ringing burst at INN")
    edges = np.sort(np.concatenate([crossings(time, signal(waves, "rng"), vdd / 2, rising=rising) for rising in (True, False)]))
    if not len(edges):
        raise WaveError("RNG never changes")
    events = np.sort(np.concatenate((bursts, edges)))
    ring = [recovery.ring_error(converted, held, burst, events) for burst in bursts]
    for burst, worst in zip(bursts, ring):
        print(f"burst at {burst * 1e9:7.2f} ns: worst {worst:.3f} LSB from the settled code")
    recoveries = [recovery.range_recovery(converted, held, edge, events) for edge in edges]
    for edge, delay in zip(edges, recoveries):
        print(f"RNG edge at {edge * 1e9:7.2f} ns: every code valid from {delay * 1e9:.2f} ns on")
    figure("ring_mv", float(np.max(np.abs(ringing))) * 1e3)
    figure("ring_error_lsb", max(ring))
    figure("rng_recovery_ns", max(recoveries) * 1e9)


def time_constant(time, value, moment, before, after):
    """Time from 63.2% to 86.5% of a step after the given moment: one time constant of a single pole, whatever the delay."""
    sign = 1 if after > before else -1
    marks = []
    for share in (1 - np.exp(-1), 1 - np.exp(-2)):
        passes = crossings(time, sign * value, sign * (before + share * (after - before)))
        passes = passes[passes > moment]
        if not len(passes):
            raise WaveError(f"VC never reaches {share:.0%} of its step")
        marks.append(passes[0])
    return marks[1] - marks[0]


def settle(folder):
    """First conversions mid-line 20 ns or more after a step up and a step down, against the last conversion of the level stepped to.

    Each level after a step is read again by its last conversion with two
    before it at the level, which the deck places at least 30 ns after the
    step, where VC has settled to well under 0.1 LSB.
    """
    waves, converted, held = run(folder, latches=False)
    time, vc = waves["time"], signal(waves, "vc")
    if len(held) != 3 or abs(held[2].value - held[0].value) > 1e-6 or held[1].value <= held[0].value:
        raise WaveError("the input must step up from one level and back down to it")
    steady = [levels.settled(converted, level, level.end, count=1) for level in held[1:]]
    if not all(steady):
        raise WaveError("a level after a step has no conversion launched after two others whose signal edge came before its end")
    steady = [found[0] for found in steady]
    period = np.median(np.diff([item.launch for item in converted]))
    errors, taus = [], []
    for name, before, after, reference in (("up", held[0], held[1], steady[0]), ("down", held[1], held[2], steady[1])):
        moment = (before.end + after.start) / 2
        late = [item for item in converted if np.isfinite(item.sig) and (item.launch + item.sig) / 2 >= moment + SETTLE]
        if not late or late[0].sig >= after.end:
            raise WaveError(f"step {name}: no conversion has its signal edge mid-line 20 ns after the step and before the next one")
        if late[0].index >= reference.index:
            raise WaveError(f"step {name}: the settled conversion does not come after the one read 20 ns after the step")
        errors.append(abs(fractional_code(late[0]) - fractional_code(reference)))
        print(f"step {name}: conversion {late[0].index} at {fractional_code(late[0]):+.3f} against settled {fractional_code(reference):+.3f}")
        start = np.mean(vc[window(time, before.end - period, before.end)])
        end = np.mean(vc[window(time, after.end - period, after.end)])
        taus.append(time_constant(time, vc, moment, start, end))
    figure("error_lsb", max(errors))
    figure("tau_vc_ns", max(taus) * 1e9)


def offset(folder, lsb):
    """Input at transition 16, ideally 0, from the reading conversion at zero input, in mV.

    The code's own LSB is the tap spacing, so SIG's distance from tap 16 in
    tap spacings is the offset in LSB; it is given in mV of the nominal LSB,
    without the gain error that dnl50 measures (a few percent).
    """
    waves, converted, held = run(folder, latches=False)
    if len(held) != 1:
        raise WaveError(f"the offset run needs one held level, not {len(held)}")
    item = levels.readings(converted, held)[0]
    found = fractional_code(item)
    print(f"conversion {item.index} launched at {item.launch * 1e9:.2f} ns: SIG {found:+.4f} tap spacings from tap 16")
    figure("offset_mv", (held[0].value - found * lsb) * 1e3)


def ramp(folder, lsb, latches):
    """Missing codes between the given latches, from their bits on one slow ramp."""
    waves, converted, _ = run(folder)
    time, command = waves["time"], signal(waves, "vcmd")
    middles = np.array([(item.launch + item.taps[conversion.TAPS // 2]) / 2 for item in converted])
    inputs = at(time, command, middles)
    bits = np.array([item.bits for item in converted])
    segments = transfer.ramp_segments(inputs, lsb)
    if len(segments) != 1:
        raise WaveError(f"the ramp run needs one slow ramp, not {len(segments)}")
    segment = segments[0]
    if not np.any(bits[segment, latches[0] - 1] == 0):
        raise WaveError(f"the ramp starts above transition {latches[0]}, so the codes above it were not seen")
    result = transfer.ramp_missing(bits[segment], latches)
    for latch, flip in result.flips.items():
        where = "never" if flip is None else f"at {inputs[segment][flip] / lsb:+.2f} LSB"
        print(f"latch {latch:2d} flips {where}")
    print("missing codes: " + (" ".join(str(code) for code in result.missing) or "none"))
    figure("missing_codes", len(result.missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["dnl50", "dnl200", "func", "func200", "recover", "settle50", "settle200", "offset", *RAMPS])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench == "func":
            func(args.folder)
        elif args.bench == "func200":
            func(args.folder, send=True, held_lsb=LSB[args.bench])
        elif args.bench == "recover":
            recover(args.folder)
        elif args.bench.startswith("settle"):
            settle(args.folder)
        elif args.bench == "offset":
            offset(args.folder, LSB[args.bench])
        elif args.bench in RAMPS:
            ramp(args.folder, LSB[args.bench], RAMPS[args.bench])
        else:
            dnl(args.folder, LSB[args.bench])
    except WaveError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

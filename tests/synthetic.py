"""A made-up converter whose waveforms have known answers, for the measurement tests."""

import numpy as np

VDD = 1.2
GRID = 50e-12
EDGE = 20e-12
UNIT = 100e-12
PERIOD = 10e-9
FIRST = 1e-9             # first launch
TAP1 = 12e-9             # tap 1 after its launch
OFFSET = 30e-12          # latch sampling offset
RESOLVE = 200e-12        # latch output change after its tap edge
CLOCK_TO_Q = 100e-12     # D change after the capture edge
SEND = 150e-12           # SIG after the signal end
RING = 150e6             # ringing frequency


def rail(edges, start=0.0):
    """Breakpoints of a rail-to-rail signal with the given (time, level) edges, each EDGE long."""
    points = [(0.0, start)]
    level = start
    for moment, new in sorted(edges):
        if new == level:
            continue
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new)]
        level = new
    return points


def middle(launch):
    """Mid-line time of a conversion: half way from its launch to tap 16."""
    return launch + (TAP1 + 15 * UNIT) / 2


def launches(count, period=PERIOD):
    return FIRST + period * np.arange(count)


def staircase(levels, lsb, periods=4, lag=17.5e-9, warmup=3):
    """Inputs of each conversion and the command of a staircase read by each level's third conversion.

    levels are in LSB; each holds for `periods` conversions (a number or one
    per level), the first for `warmup` more, as the decks hold it past the
    warm-up after the operating point, and the command changes `lag` after
    the reading conversion's launch. Returns (inputs in volts, command
    breakpoints).
    """
    periods = np.broadcast_to(periods, len(levels)).copy()
    periods[0] += warmup
    inputs, command, start = [], [(0.0, levels[0] * lsb)], 0
    for index, (level, count) in enumerate(zip(levels, periods)):
        inputs += [level * lsb] * int(count)
        if index + 1 < len(levels):
            moment = FIRST + (start + int(count) - 2) * PERIOD + lag
            command += [(moment, level * lsb), (moment + 0.2e-9, levels[index + 1] * lsb)]
        start += int(count)
    return inputs, command


def readers(levels, periods=4, warmup=3):
    """Index of each level's reading conversion in a staircase()."""
    return [warmup + periods * index + 2 for index in range(len(levels))]


def low_at(rises, falls, taps, offset):
    """Whether a signal with the given rising and falling edges, low at first, is low `offset` after each tap.

    An edge counts once it lies no more than `offset` after the tap, compared
    as a difference so that an edge exactly at the sampling moment falls the
    same way for every tap.
    """
    times = np.concatenate((rises, falls))
    levels = np.concatenate((np.ones(len(rises)), np.zeros(len(falls))))
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    low = np.ones(taps.shape, dtype=bool)
    for index in np.ndindex(taps.shape):
        happened = np.nonzero(times - taps[index] <= offset[index])[0]
        if len(happened):
            low[index] = levels[happened[-1]] == 0
    return low


def run(vins, lsb=3.125e-3, gain=1.0, late_output=0, swap_bits=False, skew=None, settle_gap=None,
        sig_shift=0.0, command=None, tau=None, dclk_copy=False, vref=None, bursts=(), rng=None, latch_skew=None, late_changes=None, extra=3,
        period=PERIOD, clear=None, send=False):
    """Waveforms of len(vins) conversions, one every period, and the latch code of each.

    vins: the input each conversion sees (volts). command: breakpoints of
    VCMD; by default each input change comes settle_gap before the
    conversion's mid-line time. gain scales the signal delay per volt. skew
    adds a delay to each tap (seconds, 31 values). late_output shifts D by
    whole conversions; swap_bits exchanges D0 and D1. latch_skew adds to
    each latch's sampling offset (seconds, 31 values). dclk_copy makes DCLK a
    copy of the capture clock instead of its inverse. vref: breakpoints of
    VREF (0.6 V by default). bursts: (start, amplitude) of ringing at INN.
    rng: (time, level) edges of RNG, which otherwise follows lsb. tau: VC
    follows the command through one pole. late_changes: extra delay of D
    after the capture edge of the given conversions (seconds). clear: SIG
    is cleared this long after each launch, as CLR does, instead of 2 ns
    after the capture edge. send: the waveforms hold SEND, which rises SEND
    before each conversion's SIG edge.
    """
    count = len(vins)
    end = FIRST + (count + extra) * period
    starts = launches(count, period)
    skew = np.zeros(31) if skew is None else np.asarray(skew)
    taps = starts[:, None] + TAP1 + np.arange(31)[None, :] * UNIT + skew[None, :]
    sig = taps[:, 15] + np.asarray(vins) / lsb * UNIT * gain + sig_shift
    captures = taps[:, 30] + 1e-9
    half = period / 2
    points = {}
    points["launch"] = rail([(t, VDD) for t in starts] + [(t + half, 0) for t in starts])
    points["capclk"] = rail([(t, VDD) for t in captures] + [(t + half, 0) for t in captures])
    if dclk_copy:
        points["dclk"] = points["capclk"]
    else:
        points["dclk"] = rail([(t, 0) for t in captures] + [(t + half, VDD) for t in captures], start=VDD)
    for k in range(31):
        points[f"tap{k + 1}"] = rail([(t, VDD) for t in taps[:, k]] + [(t + half, 0) for t in taps[:, k]])
    falls = captures + 2e-9 if clear is None else starts + clear
    points["sig"] = rail([(t, VDD) for t in sig] + [(t, 0) for t in falls])
    if send:
        # The falling edge launched half a period after each rising one stays between it and the next
        rises = sig - SEND
        drops = np.append((rises[:-1] + rises[1:]) / 2, rises[-1] + half)
        points["send"] = rail([(t, VDD) for t in rises] + [(t, 0) for t in drops])
    latch_skew = np.zeros(31) if latch_skew is None else np.asarray(latch_skew)
    bits = low_at(sig, falls, taps, np.broadcast_to(OFFSET + latch_skew[None, :], taps.shape)).astype(int)
    for k in range(31):
        points[f"t{k + 1}"] = rail([(taps[n, k] + RESOLVE, VDD * bits[n, k]) for n in range(count)], start=VDD)
    codes = bits.sum(axis=1)
    outputs = []
    for m in range(count):
        source = m - 1 - late_output
        value = int(codes[source]) if 0 <= source < count else 0
        outputs.append((captures[m] + CLOCK_TO_Q + (late_changes or {}).get(m, 0.0), value))
    for b in range(5):
        bit = 1 - b if swap_bits and b < 2 else b
        points[f"d{b}"] = rail([(t, VDD * ((value >> bit) & 1)) for t, value in outputs])
    if command is None:
        # After the previous conversion's tap 16, which comes 3.25 ns before this middle
        gap = 2e-9 if settle_gap is None else settle_gap
        command = [(0.0, vins[0])]
        for n in range(1, count):
            if vins[n] != vins[n - 1]:
                moment = middle(starts[n]) - gap
                command += [(moment - 1e-12, vins[n - 1]), (moment, vins[n])]
    points["vcmd"] = list(command)
    points["vref"] = list(vref or [(0.0, 0.6)])
    if rng is None:
        points["rng"] = [(0.0, VDD if lsb < 5e-3 else 0.0)]
    else:
        points["rng"] = rail([(t, VDD * level) for t, level in rng[1:]], start=VDD * rng[0][1])
    points["rst_n"] = rail([(0.5e-9, VDD)])

    # One time grid holds every breakpoint, so that edge times interpolate exactly.
    corners = [t for signal in points.values() for t, _ in signal]
    time = np.unique(np.concatenate((np.arange(0, end, GRID), [t for t in corners if 0 <= t <= end], [end])))
    waves = {"time": time}
    for name, signal in points.items():
        moments, values = zip(*(sorted(signal) + [(end + 1.0, sorted(signal)[-1][1])]))
        waves[name] = np.interp(time, moments, values)
    ringing = np.zeros_like(time)
    for start, amplitude in bursts:
        after = time > start
        age = time[after] - start
        ringing[after] += amplitude * np.exp(-age * 1e8) * np.sin(2 * np.pi * RING * age)
    waves["inn"] = -waves["vcmd"] + ringing
    if tau:
        target = 0.3 - 4 * waves["vcmd"]
        vc = np.empty_like(time)
        vc[0] = target[0]
        for index in range(1, len(time)):
            decay = np.exp(-(time[index] - time[index - 1]) / tau)
            vc[index] = target[index] + (vc[index - 1] - target[index]) * decay
        waves["vc"] = vc
    for name, level in (("vdd", VDD), ("sp", 0.75), ("fold", 0.3), ("sn", 0.7)):
        waves[name] = np.full_like(time, level)
    return waves, codes


def write(path, waves, names=None):
    names = names or list(waves)
    columns = np.column_stack([waves[name] for name in names])
    header = " ".join("time" if name == "time" else f"v(xtb.xdut.{name})" for name in names)
    np.savetxt(path, columns, header=header, comments="", fmt="%.12e")

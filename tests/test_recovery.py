import re

import numpy as np
import pytest

from pundel import codes, conversion, levels, recovery, transfer
from pundel.waves import WaveError

import synthetic

LSB = 3.125e-3


def converted(waves):
    return conversion.conversions(waves, synthetic.VDD, 0.6)


# Held levels and the conversions that read them

def test_held_levels_skip_ramps_and_short_holds():
    time = np.array([0, 10, 20, 20.5, 30, 40, 41, 42, 43, 60]) * 1e-9
    command = np.array([0, 0, 0, 1, 1, 1, 2, 3, 3, 3]) * 1e-3
    found = levels.held(time, command)
    flat = [value for level in found for value in (level.start, level.end, level.value)]
    assert flat == pytest.approx([0, 20e-9, 0, 20.5e-9, 40e-9, 1e-3, 42e-9, 60e-9, 3e-3])
    assert len(levels.held(time, command, shortest=18e-9)) == 3
    assert len(levels.held(time, command, shortest=19.6e-9)) == 1


def test_held_levels_end_where_a_slow_ramp_starts():
    time = np.linspace(0, 100e-9, 1001)
    command = np.where(time < 50e-9, 0.0, (time - 50e-9) * 1e5)
    found = levels.held(time, command)
    assert len(found) == 1
    assert found[0].end == pytest.approx(50e-9, abs=0.2e-9)


def test_reading_conversion_is_the_last_with_two_before_it_at_its_level():
    # The first level changes while conversion 6 is in the line; the second
    # holds to the end of the run, so its last conversion reads it.
    vins, command = synthetic.staircase([-3, 5], LSB)
    waves, _ = synthetic.run(vins, command=command)
    items = converted(waves)
    held = levels.held(waves["time"], waves["vcmd"])
    assert [item.index for item in levels.readings(items, held)] == [5, 10]


def test_level_that_changes_while_the_edge_is_in_the_line_has_no_reading():
    vins, command = synthetic.staircase([-3, 5, 0], LSB, lag=12e-9)
    waves, _ = synthetic.run(vins, command=command)
    items = converted(waves)
    held = levels.held(waves["time"], waves["vcmd"])
    assert levels.reading(items, held[0]) is None
    with pytest.raises(WaveError, match="-9.375 mV"):
        levels.readings(items, held)


def test_no_conversion_reads_a_level_inside_the_warm_up():
    # Three conversions at the level, the last launched 21 ns into the run
    vins = [-3 * LSB] * 3
    waves, _ = synthetic.run(vins, command=[(0, -3 * LSB)])
    held = levels.held(waves["time"], waves["vcmd"])
    assert levels.reading(converted(waves), held[0]) is None
    assert levels.reading(converted(waves), held[0], warmup=0).index == 2


def test_level_with_one_preceding_conversion_has_no_reading():
    vins = [-3 * LSB] * 4 + [5 * LSB] * 2 + [0.0] * 4
    command = [(0, -3 * LSB), (38.5e-9, -3 * LSB), (38.7e-9, 5 * LSB), (58.5e-9, 5 * LSB), (58.7e-9, 0.0)]
    waves, _ = synthetic.run(vins, command=command)
    held = levels.held(waves["time"], waves["vcmd"])
    assert levels.reading(converted(waves), held[1]) is None


@pytest.mark.parametrize("values", [[-18, -16, -14, -12, -8, -4, -1, 1, 4, 8, 12, 14, 16, 18],
                                    [18, -18, 0, -4, 4, -8, 8, -12, 12, -14, 14, -16, 16]])
def test_staircase_spacing_accepts_the_planned_levels(values):
    levels.check_spacing([value * LSB for value in values], LSB)


@pytest.mark.parametrize("values, message", [([-18, -16, -14, -12, -8, -4, -1, 1, 4, 8, 12, 14, 16], "beyond"),
                                             ([-18, -16, -14, -12, -8, -4, 1, 4, 8, 12, 14, 16, 18], "-4.00 and +1.00"),
                                             ([-18, -15, -12, -8, -4, 0, 4, 8, 12, 14, 16, 18], "-18.00 and -15.00"),
                                             ([-73, 1, 4, 8, 12, 14, 16, 18], "-73.00 and +1.00")])
def test_staircase_spacing_refuses_gaps_and_short_ends(values, message):
    with pytest.raises(WaveError, match=re.escape(message)):
        levels.check_spacing([value * LSB for value in values], LSB)


# Ringing bursts

def test_burst_starts_need_quiet_between_them():
    time = np.arange(0, 300e-9, 10e-12)
    ringing = np.zeros_like(time)
    for start in (50e-9, 75e-9, 200e-9):
        after = time >= start
        ringing[after] += 0.08 * np.exp(-(time[after] - start) * 1e8) * np.sin(2 * np.pi * 150e6 * (time[after] - start))
    # an input step rings INN through the hot lead by about 10 mV
    step = time >= 120e-9
    ringing[step] += 0.012 * np.exp(-(time[step] - 120e-9) / 4e-9) * np.sin(2 * np.pi * 4.8e9 * (time[step] - 120e-9))
    starts = recovery.bursts(time, ringing)
    assert len(starts) == 2
    assert starts[0] == pytest.approx(50e-9, abs=0.2e-9)
    assert starts[1] == pytest.approx(200e-9, abs=0.2e-9)


def ring_run(deviations, burst=55e-9, level_start=0.0, count=12, sig_nan=None, first=4):
    """A held input at +8 LSB and a burst; conversions from `first` on are off by the given LSB."""
    vins = [8 * LSB] * count
    for offset, deviation in enumerate(deviations):
        vins[first + offset] += deviation * LSB
    command = [(0.0, 0.0), (level_start, 0.0), (level_start + 1e-12, 8 * LSB)]
    waves, _ = synthetic.run(vins, command=command, bursts=[(burst, 0.08)])
    items = converted(waves)
    if sig_nan is not None:
        items[sig_nan].sig = np.nan
    held = levels.held(waves["time"], waves["vcmd"])
    return items, held, burst


@pytest.mark.parametrize("deviations, worst", [([0.3, -0.8, 0.2], 0.8), ([0.2, 0.8, -0.3], 0.8), ([-1.6, 0.5], 1.6)])
def test_ring_error_is_the_worst_conversion_after_the_burst(deviations, worst):
    items, held, burst = ring_run(deviations)
    assert recovery.ring_error(items, held, burst, [burst]) == pytest.approx(worst, abs=1e-6)


def test_ring_error_ignores_conversions_before_the_burst():
    items, held, burst = ring_run([0.4], burst=65e-9, first=2)
    assert recovery.ring_error(items, held, burst, [burst]) == pytest.approx(0.0, abs=1e-6)


def test_ring_error_needs_quiet_input_before_the_burst():
    items, held, burst = ring_run([0.4], level_start=20e-9)
    with pytest.raises(WaveError, match="held input"):
        recovery.ring_error(items, held, burst, [burst])


def test_ring_error_fails_when_sig_is_lost_after_the_burst():
    items, held, burst = ring_run([0.4], sig_nan=6)
    with pytest.raises(WaveError):
        recovery.ring_error(items, held, burst, [burst])


def range_run(deviations, edge=43e-9, count=14):
    vins = [8 * LSB] * count
    for offset, deviation in enumerate(deviations):
        vins[4 + offset] += deviation * LSB
    waves, _ = synthetic.run(vins, command=[(0.0, 8 * LSB)], rng=[(0.0, 1), (edge, 0)])
    held = levels.held(waves["time"], waves["vcmd"])
    return converted(waves), held


def test_range_recovery_known_answer():
    items, held = range_run([3, -2, 1.5, 0.5, 0.2])
    edge = 43e-9
    delay = recovery.range_recovery(items, held, edge, [edge])
    assert delay == pytest.approx(items[7].launch - edge)


def test_range_recovery_counts_a_late_relapse():
    items, held = range_run([0.5, 0.2, 0.1, -1.4, 0.2])
    edge = 43e-9
    assert recovery.range_recovery(items, held, edge, [edge]) == pytest.approx(items[8].launch - edge)


def test_range_recovery_undecided_when_the_code_never_settles():
    items, held = range_run([3, 3, 3, 3, 3, 3, 3, 3, -0.5])
    with pytest.raises(WaveError, match="not settled"):
        recovery.range_recovery(items, held, 43e-9, [43e-9])


# Output timing against DCLK

def test_output_timing_against_the_inverted_dclk():
    waves, _ = synthetic.run([value * LSB for value in (0, 3, -5, 9, -12, 1, 7, -7)])
    items = converted(waves)
    setup, hold = codes.output_timing(waves, synthetic.VDD, items, 0)
    assert setup == pytest.approx(synthetic.PERIOD / 2 - synthetic.CLOCK_TO_Q, abs=2e-12)
    assert hold == pytest.approx(synthetic.PERIOD / 2 + synthetic.CLOCK_TO_Q, abs=2e-12)


def test_output_timing_catches_dclk_as_a_copy_of_the_capture_clock():
    waves, _ = synthetic.run([value * LSB for value in (0, 3, -5, 9, -12, 1, 7, -7)], dclk_copy=True)
    setup, hold = codes.output_timing(waves, synthetic.VDD, converted(waves), 0)
    assert hold == pytest.approx(synthetic.CLOCK_TO_Q, abs=2e-12)
    assert setup == pytest.approx(synthetic.PERIOD - synthetic.CLOCK_TO_Q, abs=2e-12)


def test_output_timing_needs_d_to_change():
    waves, _ = synthetic.run([0.2 * LSB] * 8)
    for b in range(5):
        waves[f"d{b}"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveError):
        codes.output_timing(waves, synthetic.VDD, converted(waves), 0)


def test_output_codes_read_on_the_rising_dclk_edge():
    inputs = [0, 3, -5, 9, -12, 1, 7, -7]
    waves, latch_codes = synthetic.run([value * LSB for value in inputs])
    read = codes.output_codes(waves, synthetic.VDD, len(inputs))
    assert read == {n: int(latch_codes[n]) for n in range(len(inputs) - 1)}


# Missing codes from latch bits on a ramp

def bits_from_flips(flips, conversions=12):
    bits = np.zeros((conversions, 31), dtype=int)
    for latch, flip in flips.items():
        if flip is not None:
            bits[flip:, latch - 1] = 1
    return bits


def test_ramp_missing_in_order_has_none():
    bits = bits_from_flips({1: 2, 2: 3, 3: 4, 4: 4, 5: 6, 6: 8})
    result = transfer.ramp_missing(bits, range(1, 7))
    assert result.missing == []
    assert result.flips == {1: 2, 2: 3, 3: 4, 4: 4, 5: 6, 6: 8}


@pytest.mark.parametrize("flips, missing", [({1: 2, 2: 3, 3: 5, 4: 4, 5: 6, 6: 8}, [3]),
                                            ({1: 2, 2: 3, 3: 4, 4: 5, 5: 6, 6: None}, [5]),
                                            ({1: 2, 2: None, 3: 4, 4: 5, 5: 6, 6: 8}, [1, 2]),
                                            ({1: 0, 2: 3, 3: 4, 4: 5, 5: 6, 6: 8}, [0])])
def test_ramp_missing_known_answers(flips, missing):
    assert transfer.ramp_missing(bits_from_flips(flips), range(1, 7)).missing == missing


def test_ramp_missing_top_code():
    flips = {26: 1, 27: 2, 28: 4, 29: 5, 30: 7, 31: None}
    assert transfer.ramp_missing(bits_from_flips(flips), range(26, 32)).missing == [30, 31]
    flips[31] = 9
    assert transfer.ramp_missing(bits_from_flips(flips), range(26, 32)).missing == []


def test_flip_is_the_last_rise_of_a_latch():
    bits = bits_from_flips({1: 2, 2: 3, 3: 5, 4: 6, 5: 7, 6: 8})
    bits[4, 3] = 1
    assert transfer.ramp_missing(bits, range(1, 7)).flips[4] == 6


def test_ramp_segments_split_at_jumps_and_steep_ramps():
    inputs = np.concatenate(([-19, -19], np.arange(-19, -7.9, 0.5), [8, 8], np.arange(8, 18.6, 0.5), np.arange(20, 30, 1.0)))
    found = transfer.ramp_segments(inputs * LSB, LSB)
    assert len(found) == 2
    assert inputs[found[0][0]] == -19 and inputs[found[0][-1]] == pytest.approx(-8)
    assert inputs[found[1][0]] == 8 and inputs[found[1][-1]] == pytest.approx(18.5)

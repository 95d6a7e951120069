import numpy as np
import pytest

from pundel import codes, conversion, post, transfer
from pundel.waves import WaveError, crossings, read

import synthetic


# Edge times

def test_crossings_of_a_ramp_are_exact():
    time = np.linspace(0, 1e-9, 11)
    value = np.linspace(0, 1.2, 11)
    assert crossings(time, value, 0.6) == pytest.approx([0.5e-9])
    assert len(crossings(time, value, 0.6, rising=False)) == 0


def test_falling_crossings_are_not_rising_ones():
    time = np.linspace(0, 2e-9, 21)
    value = np.concatenate((np.linspace(0, 1.2, 11), np.linspace(1.08, 0, 10)))
    assert crossings(time, value, 0.3, rising=False) == pytest.approx([1.75e-9])
    assert crossings(time, value, 0.3) == pytest.approx([0.25e-9])


# Reading waveform files

def test_read_names_and_values(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(xdut.tap5) v(sig)\n0 0 1\n1e-9 1.2 0\n")
    waves = read(path)
    assert sorted(waves) == ["sig", "tap5", "time"]
    assert waves["tap5"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n1e-9\n", "time v(a)\n0 1\n1e-9 x\n", "v(a) time\n0 1\n1 2\n",
                                  "time v(a)\n1e-9 0\n0 1\n", "time v(a)\n0 nan\n1e-9 0\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt")


# Transitions, DNL, missing codes and gain

def ideal_transitions(lsb=1.0):
    return (np.arange(1, 32) - 16) * lsb


def test_transitions_from_linear_delays():
    levels = np.array([-16, -8, -2, -1, 0, 1, 2, 8, 16], dtype=float)
    targets = ideal_transitions() + 0.3
    delays = (levels[:, None] - targets[None, :]) * 2.0
    assert transfer.transitions(levels, delays) == pytest.approx(targets)
    shuffled = np.array([4, 0, 8, 2, 6, 1, 3, 5, 7])
    assert transfer.transitions(levels[shuffled], delays[shuffled]) == pytest.approx(targets)


def test_transition_out_of_range_is_nan():
    levels = np.array([-2.0, 2.0])
    delays = np.array([[1.0, -1.0], [3.0, 1.0]])
    found = transfer.transitions(levels, delays)
    assert np.isnan(found[0]) and found[1] == pytest.approx(0.0)


def test_ideal_transfer_has_no_dnl_and_no_gain_error():
    result = transfer.linearity(ideal_transitions(3.125e-3), 3.125e-3)
    assert result.dnl_min == pytest.approx(0, abs=1e-9)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)
    assert result.missing_codes == 0
    assert result.gain_error_pct == pytest.approx(0, abs=1e-9)


def test_gain_error_sign_and_size():
    assert transfer.linearity(ideal_transitions(0.9), 1.0).gain_error_pct == pytest.approx(100 / 0.9 - 100)
    assert transfer.linearity(ideal_transitions(1.2), 1.0).gain_error_pct == pytest.approx(100 / 1.2 - 100)


@pytest.mark.parametrize("moved", [5, 25])
def test_one_wide_code_and_its_narrow_neighbour(moved):
    found = ideal_transitions()
    found[moved] += 0.5
    result = transfer.linearity(found, 1.0)
    index = int(np.argmax(result.dnl))
    assert result.dnl_max == pytest.approx(0.5)
    assert result.dnl_min == pytest.approx(-0.5)
    assert index == moved - 1
    assert result.dnl[moved] == pytest.approx(-0.5)


def test_missing_code_is_counted():
    found = ideal_transitions()
    found[10] = found[11]
    result = transfer.linearity(found, 1.0)
    assert result.missing_codes == 1
    assert result.dnl_min == pytest.approx(-1)


def test_end_transition_missing_fails():
    found = ideal_transitions()
    found[-1] = np.nan
    with pytest.raises(WaveError):
        transfer.linearity(found, 1.0)


def test_second_harmonic_of_a_bow():
    bow = 1.0
    x = (np.arange(1, 32) - 16) / 15
    found = ideal_transitions() + bow * x ** 2
    expected = bow * (10 ** (-1 / 20) * 16 / 15) ** 2 / 2
    assert transfer.linearity(found, 1.0).hd2_lsb == pytest.approx(expected, rel=0.05)
    assert transfer.linearity(ideal_transitions(), 1.0).hd2_lsb == pytest.approx(0, abs=1e-9)


# Latch sampling offset and the bubble filter

def test_sampling_offset_between_classes_in_both_orders():
    pairs = [(-50e-12, 0), (10e-12, 0), (50e-12, 1), (120e-12, 1)]
    assert conversion.sampling_offset(pairs) == pytest.approx(30e-12)
    assert conversion.sampling_offset(pairs[::-1]) == pytest.approx(30e-12)


def test_sampling_offset_splits_two_close_pairs_with_opposite_bits():
    pairs = [(-110e-12, 0), (3.8e-12, 0), (78.5e-12, 1), (80e-12, 0), (117e-12, 1), (193e-12, 1)]
    offset = conversion.sampling_offset(pairs)
    assert 60e-12 < offset < 100e-12
    assert conversion.sampling_offset(pairs[::-1]) == pytest.approx(offset)


def test_sampling_offset_needs_both_classes():
    with pytest.raises(WaveError):
        conversion.sampling_offset([(10e-12, 1), (20e-12, 1)])


def test_majority_filter_removes_a_single_bubble():
    clean = [1] * 20 + [0] * 11
    bubble = clean.copy()
    bubble[10] = 0
    assert conversion.code(clean) == 20
    assert conversion.code(bubble) == 20
    assert conversion.code([0] * 31) == 0
    assert conversion.code([1] * 31) == 31


def test_ideal_code_edges():
    assert codes.ideal_code(0.0, 1.0) == 16
    assert codes.ideal_code(-0.01, 1.0) == 15
    assert codes.ideal_code(14.99, 1.0) == 30
    assert codes.ideal_code(40, 1.0) == 31
    assert codes.ideal_code(-40, 1.0) == 0


# Whole-run checks on the made-up converter

LEVELS = [0, 0, 0, 6.3, 6.3, 6.3, -20, -20, -20, 20, 20, 20, -12, -12, -12, -5.2, -5.2, -5.2, 0.25, -0.75, 1.5]
MOVING = [0, 6.3, -20, 20, -12, -5.2, 0.25, -0.75, 1.5, 3, -3, 7]


def synthetic_run(**options):
    lsb = 3.125e-3
    return synthetic.run([value * lsb for value in LEVELS], lsb=lsb, **options)


def run_check(waves):
    converted = conversion.conversions(waves, synthetic.VDD, 0.6)
    return codes.check(converted, waves, synthetic.VDD, 0.6, first_valid=0), converted


def test_clean_run_has_no_code_errors():
    waves, _ = synthetic_run()
    (checks, offset), converted = run_check(waves)
    assert [item.errors for item in checks] == [[]] * len(checks)
    assert len(checks) == len(LEVELS) - 1
    assert offset == pytest.approx(synthetic.OFFSET, abs=10e-12)
    assert any(item.settled for item in checks)


def test_output_one_conversion_late_is_caught():
    waves, _ = synthetic_run(late_output=1)
    (checks, _), _ = run_check(waves)
    assert sum(bool(item.errors) for item in checks) >= 5


def test_swapped_output_bits_are_caught():
    waves, _ = synthetic_run(swap_bits=True)
    (checks, _), _ = run_check(waves)
    assert sum(bool(item.errors) for item in checks) >= 3


def test_far_gain_error_is_caught_once_settled():
    waves, _ = synthetic.run([value * 3.125e-3 for value in LEVELS], gain=0.6)
    (checks, _), _ = run_check(waves)
    flagged = [item for item in checks if item.errors]
    assert flagged and all(item.settled for item in flagged)


def test_unsettled_input_is_not_held_to_the_ideal_code():
    waves, _ = synthetic.run([value * 3.125e-3 for value in MOVING], gain=0.6)
    (checks, _), _ = run_check(waves)
    assert not any(item.settled for item in checks)
    assert [item.errors for item in checks] == [[]] * len(checks)


def test_capture_margin_known_answer():
    waves, _ = synthetic.run([0, 0, 15.5 * 3.125e-3, -15.5 * 3.125e-3])
    converted = conversion.conversions(waves, synthetic.VDD, 0.6)
    margin = codes.capture_margin(converted, waves, synthetic.VDD)
    assert margin == pytest.approx(1e-9 - synthetic.RESOLVE, abs=10e-12)


def test_sig_edges_paired_through_send_at_a_5_ns_period():
    # At -20 LSB the edge comes 2.6 ns before tap 16, more than half a period, and before its
    # own clear. The first conversion at that level finds SIG still high from the one before,
    # so it has no SIG edge of its own; the next conversion's edge lies 2.4 ns after its tap 16.
    lsb, period = 3.125e-3, 5e-9
    vins = [0.0] * 3 + [-20 * lsb] * 5
    waves, _ = synthetic.run(vins, lsb=lsb, gain=1.3, period=period, clear=11.3e-9, send=True)
    paired = conversion.conversions(waves, synthetic.VDD, 0.6, send=True)
    nearest = conversion.conversions(waves, synthetic.VDD, 0.6)
    taps16 = np.array([item.taps[15] for item in paired])
    assert [item.sig - tap for item, tap in zip(paired[:3], taps16)] == pytest.approx([0.0] * 3, abs=1e-12)
    assert np.isnan(paired[3].sig)
    assert [item.sig - tap for item, tap in zip(paired[4:], taps16[4:])] == pytest.approx([-2.6e-9] * 4, abs=1e-12)
    assert nearest[3].sig - taps16[3] == pytest.approx(2.4e-9, abs=1e-12)


def test_sampling_offset_leaves_out_taps_near_a_sig_clear():
    # At +11.5 LSB the next conversion clears SIG 50 ps after the edge, so tap 29, sampled
    # 180 ps after the edge, reads 1 as if it came before it; twelve such taps would pull the
    # offset below -100 ps.
    lsb = 3.125e-3
    waves, _ = synthetic.run([0.0] * 4 + [11.5 * lsb] * 12, lsb=lsb, period=5e-9, clear=9.7e-9, send=True)
    found = conversion.conversions(waves, synthetic.VDD, 0.6, send=True)
    falls = crossings(waves["time"], waves["sig"], 0.6, rising=False)
    assert conversion.sampling_offset(conversion.offset_pairs(found, falls)) == pytest.approx(synthetic.OFFSET, abs=10e-12)
    assert conversion.sampling_offset(conversion.offset_pairs(found)) < -100e-12


def test_sampling_offset_leaves_out_latches_clocked_again_before_the_capture():
    waves, _ = synthetic.run([0.0] * 8, period=5e-9, clear=11e-9)
    found = conversion.conversions(waves, synthetic.VDD, 0.6)
    before = conversion.offset_pairs(found)
    assert {round(delay * 1e12) for delay, _ in before} >= {-100, 0, 100}
    up_to_tap16 = [delay for delay, _ in conversion.offset_pairs(found[:-1]) if delay > -50e-12]
    # the next conversion's taps 1 to 16 now fire before this capture edge, which leaves the taps
    # after SIG, except in the last conversion
    for item in found:
        item.capture += 2.55e-9
    after = conversion.offset_pairs(found)
    kept = after[:len(after) - len(conversion.offset_pairs(found[-1:]))]
    assert kept and all(delay < -99e-12 for delay, _ in kept)
    assert len(before) - len(after) == len(up_to_tap16)


def test_send_pairing_needs_send():
    waves, _ = synthetic.run([0.0] * 6, period=5e-9, clear=11e-9)
    with pytest.raises(WaveError):
        conversion.conversions(waves, synthetic.VDD, 0.6, send=True)


def test_send_pairing_needs_a_send_edge_for_every_conversion():
    waves, _ = synthetic.run([0.0] * 6, period=5e-9, clear=11e-9, send=True)
    waves["send"][waves["time"] > 30e-9] = 0.0
    with pytest.raises(WaveError, match="SEND rose 4 times"):
        conversion.conversions(waves, synthetic.VDD, 0.6, send=True)


def test_nearest_sig_edge_within_half_the_period():
    # At a 10 ns period an edge 4.5 ns before tap 16 is still its own
    waves, _ = synthetic.run([-45 * 3.125e-3] * 6)
    found = conversion.conversions(waves, synthetic.VDD, 0.6)
    assert [item.sig - item.taps[15] for item in found[1:]] == pytest.approx([-4.5e-9] * 5, abs=1e-12)


def test_missing_signal_fails():
    waves, _ = synthetic_run()
    del waves["tap7"]
    with pytest.raises(WaveError):
        conversion.conversions(waves, synthetic.VDD, 0.6)


def test_warm_up_after_the_operating_point_is_not_settled():
    time = np.linspace(0, 100e-9, 1001)
    command = np.zeros_like(time)
    rng = np.full_like(time, synthetic.VDD)
    assert not codes.settled(time, command, rng, 49e-9, 3.125e-3, synthetic.VDD)
    assert codes.settled(time, command, rng, 51e-9, 3.125e-3, synthetic.VDD)
    step = np.where(time > 55e-9, 10e-3, 0.0)
    assert not codes.settled(time, step, rng, 65e-9, 3.125e-3, synthetic.VDD)
    assert codes.settled(time, step, rng, 76e-9, 3.125e-3, synthetic.VDD)


def test_input_change_during_the_flight_is_not_settled():
    time = np.linspace(0, 200e-9, 2001)
    rng = np.full_like(time, synthetic.VDD)
    step = np.where(time > 105e-9, 10e-3, 0.0)
    assert codes.settled(time, step, rng, 100e-9, 3.125e-3, synthetic.VDD)
    assert not codes.settled(time, step, rng, 100e-9, 3.125e-3, synthetic.VDD, until=110e-9)
    assert codes.settled(time, step, rng, 100e-9, 3.125e-3, synthetic.VDD, until=104e-9)
    assert codes.settled(time, step, rng, 100e-9, 3.125e-3, synthetic.VDD, until=90e-9)

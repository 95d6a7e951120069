"""The post scripts end to end, on made-up runs written as the decks write them."""

from pathlib import Path

import numpy as np
import pytest

from pundel import post

import synthetic

CASES = Path(__file__).parent / "cases"
LEVELS = [-18, -16, -14, -12, -8, -4, -1, 1, 4, 8, 12, 14, 16, 18]


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))


def staircase_run(folder, lsb=12.5e-3, gain=1.1, disturb=0.0, extra=3, **options):
    """A dnl staircase in which the two conversions before each reading one and the one after are off by `disturb` LSB."""
    vins, command = synthetic.staircase(LEVELS, lsb, **options)
    readers = synthetic.readers(LEVELS)
    for index in range(len(vins)):
        if index not in readers:
            vins[index] += disturb * lsb
    waves, _ = synthetic.run(vins, lsb=lsb, gain=gain, command=command, extra=extra)
    synthetic.write(folder / "waves.txt", waves)
    return waves


# dnl50 and dnl200

@pytest.mark.parametrize("gain, expected", [(1.1, 10.0), (0.9, -10.0)])
def test_dnl_post_gain_known_answer(tmp_path, capsys, gain, expected):
    staircase_run(tmp_path, gain=gain)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_error_pct"] == pytest.approx(expected, abs=0.05)
    assert found["missing_codes"] == 0
    assert abs(found["dnl_max_lsb"]) < 0.01 and abs(found["dnl_min_lsb"]) < 0.01


def test_dnl_post_reads_only_the_third_conversion_of_each_level(tmp_path, capsys):
    staircase_run(tmp_path, lsb=3.125e-3, gain=1.0, disturb=3.0, extra=0)
    assert post.main(["dnl50", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_error_pct"] == pytest.approx(0, abs=0.05)
    assert abs(found["dnl_max_lsb"]) < 0.01


def test_dnl_post_fails_when_a_level_changes_while_its_edge_is_in_the_line(tmp_path, capsys):
    staircase_run(tmp_path, lag=14e-9)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 1
    assert "after 2 others whose signal edge came before the level ended" in capsys.readouterr().out


def test_dnl_post_fails_when_the_levels_do_not_bracket_the_end_transitions(tmp_path):
    staircase_run(tmp_path, gain=0.8)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 1


def test_dnl_post_headroom_on_the_outer_levels(tmp_path, capsys):
    waves = staircase_run(tmp_path)
    time = waves["time"]
    # the INP device's source sags during the reading conversion at -16 LSB only
    reading = synthetic.FIRST + synthetic.readers(LEVELS)[1] * synthetic.PERIOD
    waves["sp"] = np.where((time > reading + 2e-9) & (time < reading + 3e-9), 0.62, waves["sp"])
    # and outside every reading conversion, where it does not count
    waves["sn"] = np.where((time > reading + 25e-9) & (time < reading + 26e-9), 0.1, waves["sn"])
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vsd_inp_min_v"] == pytest.approx(0.62 - 0.3)
    assert found["vsd_tail_min_v"] == pytest.approx(1.2 - 0.75)
    assert found["vsd_inn_min_v"] == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["garbled_row.txt", "missing_column.txt", "no_time.txt"])
def test_dnl_post_fails_on_a_bad_file(tmp_path, capsys, case):
    (tmp_path / "waves.txt").write_text((CASES / case).read_text())
    assert post.main(["dnl50", "--folder", str(tmp_path)]) == 1
    assert "Error:" in capsys.readouterr().out


def test_post_fails_without_waveforms(tmp_path, capsys):
    assert post.main(["dnl50", "--folder", str(tmp_path)]) == 1
    assert "Error:" in capsys.readouterr().out


def test_post_fails_without_the_supply(tmp_path, monkeypatch):
    staircase_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 1


# settle50 and settle200

def settle_run(folder, up_error, down_error, tau=3e-9, lsb=3.125e-3, full=16, first_off=0.0):
    """Steps at 37.5 ns and 98.5 ns; conversions 5 and 12 are the first with their edge mid-line 20 ns after them."""
    vins = [(-full + first_off) * lsb] * 4 + [full * lsb] * 7 + [-full * lsb] * 5
    vins[5] = (full - up_error) * lsb
    vins[12] = (-full + down_error) * lsb
    command = [(0, -full * lsb), (37e-9, -full * lsb), (38e-9, full * lsb), (98e-9, full * lsb), (99e-9, -full * lsb)]
    waves, _ = synthetic.run(vins, lsb=lsb, command=command, tau=tau)
    synthetic.write(folder / "waves.txt", waves)


@pytest.mark.parametrize("up, down", [(0.4, 0.7), (0.7, 0.4)])
def test_settle_post_reports_the_worse_direction(tmp_path, capsys, up, down):
    settle_run(tmp_path, up, down)
    assert post.main(["settle50", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["error_lsb"] == pytest.approx(0.7, abs=0.01)
    assert found["tau_vc_ns"] == pytest.approx(3.0, abs=0.05)


def test_settle_post_ignores_the_level_before_the_first_step(tmp_path, capsys):
    settle_run(tmp_path, 0.3, 0.2, first_off=3.0)
    assert post.main(["settle50", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["error_lsb"] == pytest.approx(0.3, abs=0.01)


def test_settle_post_error_has_no_sign(tmp_path, capsys):
    settle_run(tmp_path, -0.6, 0.2)
    assert post.main(["settle200", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["error_lsb"] == pytest.approx(0.6, abs=0.01)


def test_settle_post_needs_both_steps(tmp_path):
    vins = [-16 * 3.125e-3] * 4 + [16 * 3.125e-3] * 8
    command = [(0, -0.05), (37e-9, -0.05), (38e-9, 0.05)]
    waves, _ = synthetic.run(vins, command=command, tau=3e-9)
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["settle50", "--folder", str(tmp_path)]) == 1


def test_settle_post_fails_on_a_garbled_file(tmp_path):
    settle_run(tmp_path, 0.1, 0.1)
    (tmp_path / "waves.txt").write_text((CASES / "garbled_row.txt").read_text())
    assert post.main(["settle200", "--folder", str(tmp_path)]) == 1


# offset

def offset_run(folder, shift, gain, first_off=0.0, levels=1, count=6):
    """Conversions at zero input, one every 10 ns from 1 ns; the first four are off by `first_off` LSB."""
    lsb = 3.125e-3
    vins = [0.0] * count
    for index in range(min(4, count)):
        vins[index] += first_off * lsb
    command = [(0, 0.0)] if levels == 1 else [(0, 0.0), (38.5e-9, 0.0), (39.5e-9, 4 * lsb)]
    waves, _ = synthetic.run(vins, lsb=lsb, gain=gain, sig_shift=shift, command=command, extra=2)
    synthetic.write(folder / "waves.txt", waves)


# SIG 50 ps (half a tap spacing) late reads as -0.5 LSB of the nominal 3.125 mV, whatever the gain.
@pytest.mark.parametrize("shift, gain, expected", [(50e-12, 1.0, -1.5625), (-50e-12, 1.0, 1.5625), (50e-12, 2.0, -1.5625),
                                                   (100e-12, 1.0, -3.125)])
def test_offset_post_known_answers(tmp_path, capsys, shift, gain, expected):
    offset_run(tmp_path, shift, gain)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(expected, abs=0.01)


def test_offset_post_reads_the_last_conversion_not_the_first(tmp_path, capsys):
    offset_run(tmp_path, 50e-12, 1.0, first_off=2.0)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(-1.5625, abs=0.01)


def test_offset_post_refuses_a_reading_inside_the_warm_up(tmp_path, capsys):
    offset_run(tmp_path, 0.0, 1.0, count=5)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 1
    assert "50 ns or more into the run" in capsys.readouterr().out


def test_offset_post_needs_one_level(tmp_path):
    offset_run(tmp_path, 0.0, 1.0, levels=2)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 1


# ramp50low, ramp50high

def ramp_run(folder, first, last, latch_skew=None, rate=0.5, hold=30e-9, count=26):
    lsb = 3.125e-3
    command = [(0, first * lsb), (hold, first * lsb), (hold + (last - first) / rate * 10e-9, last * lsb)]
    moments, values = zip(*command)
    vins = list(np.interp(synthetic.middle(synthetic.launches(count)), moments, values))
    waves, _ = synthetic.run(vins, lsb=lsb, command=command, latch_skew=latch_skew)
    synthetic.write(folder / "waves.txt", waves)


@pytest.mark.parametrize("bench, first, last", [("ramp50low", -19.5, -8.5), ("ramp50high", 8.5, 19.5)])
def test_ramp_post_clean_ramp_has_no_missing_codes(tmp_path, capsys, bench, first, last):
    ramp_run(tmp_path, first, last)
    assert post.main([bench, "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "missing_codes = 0" in output
    assert "flips never" not in output


@pytest.mark.parametrize("bench, first, last, tap", [("ramp50low", -19.5, -8.5, 3), ("ramp50high", 8.5, 19.5, 28)])
def test_ramp_post_late_latch_misses_the_code_below_it(tmp_path, capsys, bench, first, last, tap):
    skew = np.zeros(31)
    skew[tap - 1] = 1.3 * synthetic.UNIT
    ramp_run(tmp_path, first, last, latch_skew=skew)
    assert post.main([bench, "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "missing_codes = 1" in output
    assert f"missing codes: {tap}" in output


def test_ramp_post_reads_only_its_own_end(tmp_path, capsys):
    skew = np.zeros(31)
    skew[27] = 1.3 * synthetic.UNIT
    ramp_run(tmp_path, -19.5, -8.5, latch_skew=skew)
    assert post.main(["ramp50low", "--folder", str(tmp_path)]) == 0
    assert "missing_codes = 0" in capsys.readouterr().out


def test_ramp_post_ramp_short_of_full_scale_misses_the_top_code(tmp_path, capsys):
    ramp_run(tmp_path, 8.5, 14.0, count=15)
    assert post.main(["ramp50high", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "missing codes: " in output and "31" in output.split("missing codes: ")[1]
    assert "flips never" in output


def test_ramp_post_fails_on_the_other_end(tmp_path, capsys):
    ramp_run(tmp_path, 8.5, 19.5)
    assert post.main(["ramp50low", "--folder", str(tmp_path)]) == 1
    assert "missing_codes" not in capsys.readouterr().out


def test_ramp_post_fails_on_a_ramp_that_starts_above_its_first_transition(tmp_path, capsys):
    ramp_run(tmp_path, 11.5, 19.5, count=20)
    assert post.main(["ramp50high", "--folder", str(tmp_path)]) == 1
    assert "starts above transition 26" in capsys.readouterr().out


def test_ramp_post_fails_on_a_steep_ramp(tmp_path):
    ramp_run(tmp_path, -19.5, -8.5, rate=1.0, count=16)
    assert post.main(["ramp50low", "--folder", str(tmp_path)]) == 1


def test_ramp_post_fails_on_two_ramps(tmp_path):
    lsb = 3.125e-3
    command = [(0, -19.5 * lsb), (30e-9, -19.5 * lsb), (250e-9, -8.5 * lsb), (251e-9, 8.5 * lsb),
               (281e-9, 8.5 * lsb), (501e-9, 19.5 * lsb)]
    moments, values = zip(*command)
    vins = list(np.interp(synthetic.middle(synthetic.launches(50)), moments, values))
    waves, _ = synthetic.run(vins, lsb=lsb, command=command)
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["ramp50low", "--folder", str(tmp_path)]) == 1


def test_ramp_post_fails_without_waves(tmp_path):
    assert post.main(["ramp50high", "--folder", str(tmp_path)]) == 1


# func

def func_run(folder, ring_deviations=(0.0, 0.0), range_deviations=((), ()), dclk_copy=False, late_changes=None, vref=None):
    """Held input with a burst at 0, RNG edges around a step to +25 mV, and a second burst after the last edge.

    ring_deviations: LSB added to a conversion after each burst. range_deviations:
    LSB added to the conversions after each RNG edge.
    """
    lsb = 3.125e-3
    count = 40
    burst1, edge1, edge2, burst2 = 45e-9, 93.5e-9, 193.5e-9, 285e-9
    starts = synthetic.launches(count)
    # the converter's LSB follows RNG; the made-up one keeps 3.125 mV, so inputs on +-200 mV scale by 1/4
    scale = np.where((starts > edge1) & (starts < edge2), 0.25, 1.0)
    command = [(0, 0.0), (163.5e-9, 0.0), (164.5e-9, 0.025)]
    vins = np.where(starts > 164e-9, 0.025, 0.0) * scale
    vins[5] += ring_deviations[0] * lsb
    vins[30] += ring_deviations[1] * lsb
    for first, deviations in zip((10, 20), range_deviations):
        for index, deviation in enumerate(deviations):
            vins[first + index] += deviation * lsb
    waves, _ = synthetic.run(list(vins), lsb=lsb, command=command, rng=[(0, 1), (edge1, 0), (edge2, 1)],
                             bursts=[(burst1, 0.08), (burst2, 0.08)], dclk_copy=dclk_copy, late_changes=late_changes, vref=vref)
    synthetic.write(folder / "waves.txt", waves)
    return waves


def test_func_post_known_answers(tmp_path, capsys):
    func_run(tmp_path, ring_deviations=(0.6, 0.0), range_deviations=((), (4, 2, 0.5)))
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["code_errors"] == 0
    assert found["d_setup_ps"] == pytest.approx(4900, abs=2)
    assert found["d_hold_ps"] == pytest.approx(5100, abs=2)


def test_recover_post_known_answers(tmp_path, capsys):
    func_run(tmp_path, ring_deviations=(0.6, 0.0), range_deviations=((), (4, 2, 0.5)))
    assert post.main(["recover", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["ring_error_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert found["ring_mv"] == pytest.approx(80 * np.exp(-1e8 / (4 * 150e6)), rel=0.02)
    assert found["rng_recovery_ns"] == pytest.approx((synthetic.FIRST + 22 * synthetic.PERIOD - 193.5e-9) * 1e9, abs=0.02)


@pytest.mark.parametrize("ring", [(0.7, -0.3), (0.3, -0.7)])
def test_recover_post_worst_burst_in_both_orders(tmp_path, capsys, ring):
    func_run(tmp_path, ring_deviations=ring)
    assert post.main(["recover", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["ring_error_lsb"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("deviations", [((3, 2, 0.5), (1.5, 0.2)), ((1.5, 0.2), (3, 2, 0.5))])
def test_recover_post_worst_range_edge_in_both_orders(tmp_path, capsys, deviations):
    func_run(tmp_path, range_deviations=deviations)
    assert post.main(["recover", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["rng_recovery_ns"] == pytest.approx(27.5, abs=0.02)


@pytest.mark.parametrize("early", [True, False])
def test_func_post_worst_output_timing_in_both_orders(tmp_path, capsys, early):
    first, second = (18, 21) if early else (21, 18)
    func_run(tmp_path, late_changes={first: 300e-12, second: -60e-12})
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["d_setup_ps"] == pytest.approx(4600, abs=2)
    assert found["d_hold_ps"] == pytest.approx(5040, abs=2)


def test_func_post_d_hold_of_a_dclk_copy(tmp_path, capsys):
    func_run(tmp_path, dclk_copy=True)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["d_hold_ps"] == pytest.approx(100, abs=2)
    assert found["d_setup_ps"] == pytest.approx(9900, abs=2)


def test_func_post_latch_against_arrival_bits(tmp_path, capsys):
    func_run(tmp_path)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["latch_mismatches"] == 0
    assert found["vref_min_v"] == pytest.approx(0.6) and found["vref_max_v"] == pytest.approx(0.6)


@pytest.mark.parametrize("dip_first", [True, False])
def test_func_post_vref_at_the_tap_edges(tmp_path, capsys, dip_first):
    edges = [synthetic.FIRST + index * synthetic.PERIOD + synthetic.TAP1 for index in (12, 25)]
    dip, rise = edges if dip_first else edges[::-1]
    # a dip at tap 5 of one conversion, a rise over taps 20 to 22 of another
    dip += 4 * synthetic.UNIT
    rise += 19 * synthetic.UNIT
    vref = [(0.0, 0.6), (dip - 10e-12, 0.6), (dip, 0.55), (dip + 10e-12, 0.6),
            (rise - 10e-12, 0.6), (rise, 0.64), (rise + 2 * synthetic.UNIT, 0.64), (rise + 2 * synthetic.UNIT + 10e-12, 0.6)]
    # a deeper dip between two tap edges is not a sampling moment
    between = synthetic.FIRST + 15 * synthetic.PERIOD + synthetic.TAP1 + 7.5 * synthetic.UNIT
    vref += [(between - 5e-12, 0.6), (between, 0.4), (between + 5e-12, 0.6)]
    vref.sort()
    func_run(tmp_path, vref=vref)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vref_min_v"] == pytest.approx(0.55, abs=1e-6)
    assert found["vref_max_v"] == pytest.approx(0.64, abs=1e-6)


def test_func_post_counts_a_late_latch(tmp_path, capsys):
    waves = func_run(tmp_path)
    skew = np.zeros(31)
    # latch 20 samples 500 ps late, after SIG at +8 LSB has risen 400 ps after its tap; the
    # sampling offset comes from taps within two units of SIG, so this latch does not move it
    skew[19] = 5 * synthetic.UNIT
    lsb = 3.125e-3
    starts = synthetic.launches(40)
    scale = np.where((starts > 93.5e-9) & (starts < 193.5e-9), 0.25, 1.0)
    vins = list(np.where(starts > 164e-9, 0.025, 0.0) * scale)
    waves, _ = synthetic.run(vins, lsb=lsb, command=[(0, 0.0), (163.5e-9, 0.0), (164.5e-9, 0.025)],
                             rng=[(0, 1), (93.5e-9, 0), (193.5e-9, 1)], bursts=[(45e-9, 0.08), (285e-9, 0.08)], latch_skew=skew)
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["latch_mismatches"] > 0


def test_recover_post_fails_without_a_burst(tmp_path):
    waves = func_run(tmp_path)
    waves["inn"] = -waves["vcmd"]
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["recover", "--folder", str(tmp_path)]) == 1


# func200

FAST = 5e-9
# Zero through the warm-up, -0.5, 0 and +0.5 LSB, then -20 and +20 LSB, each change 0.5 ns before a launch
FAST_COMMAND = [(0, 0.0), (60.5e-9, 0.0), (61e-9, -0.5), (65.5e-9, -0.5), (66e-9, 0.0), (70.5e-9, 0.0), (71e-9, 0.5),
                (80.5e-9, 0.5), (81e-9, -20.0), (115.5e-9, -20.0), (116e-9, 20.0)]


def func200_run(folder, command=FAST_COMMAND, **options):
    """Thirty conversions at 200 MS/s; 5 settled on the ramp around zero, 2 at -20 LSB and 3 at +20 LSB."""
    lsb = 3.125e-3
    command = [(moment, value * lsb) for moment, value in command]
    moments, values = zip(*command)
    vins = list(np.interp(synthetic.middle(synthetic.launches(30, FAST)), moments, values))
    options = {"clear": 11e-9, "send": True, **options}
    waves, _ = synthetic.run(vins, lsb=lsb, command=command, period=FAST, **options)
    synthetic.write(folder / "waves.txt", waves)
    return waves


def test_func200_post_known_answers(tmp_path, capsys):
    func200_run(tmp_path)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    found = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    assert found["code_errors"] == 0
    assert found["conversions_checked"] == 27
    assert output.count(", settled: ") == 10
    assert found["latch_sampling_ps"] == pytest.approx(synthetic.OFFSET * 1e12, abs=10)
    assert found["latch_mismatches"] == 0
    assert found["capture_margin_ps"] == pytest.approx((1e-9 - synthetic.RESOLVE) * 1e12, abs=2)
    assert found["d_setup_ps"] == pytest.approx((FAST / 2 - synthetic.CLOCK_TO_Q) * 1e12, abs=2)
    assert found["d_hold_ps"] == pytest.approx((FAST / 2 + synthetic.CLOCK_TO_Q) * 1e12, abs=2)
    assert "judged by conversion 9, 10, 11, 12, 13" in output
    assert "judged by conversion 19, 20" in output
    assert "judged by conversion 26, 27, 28" in output


def test_func200_post_counts_sig_cleared_before_the_last_taps(tmp_path, capsys):
    # The next conversion clears SIG between taps 26 and 27, so taps 27 to 31 read 1 and the
    # codes around zero and at -20 LSB read 5 high. At +20 LSB the edge now comes after the next
    # clear and is held into the next conversion up to its tap 27, which reads 5.
    func200_run(tmp_path, clear=9.58e-9)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "code_errors = 10" in output
    assert output.count("more than 2 LSB from the ideal") == 5
    assert output.count("D=5 not clipped in overrange") == 5
    assert "latch_mismatches = 0" in output


def test_func200_post_counts_overrange_read_as_31(tmp_path, capsys):
    # At -20 LSB the edge reaches the signal end 0.4 ns before its own clear, so SIG is set and
    # cleared again before tap 1 and every tap reads 1.
    func200_run(tmp_path, gain=1.3, clear=11.3e-9)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "code_errors = 2" in output
    assert output.count("D=31 not clipped in overrange") == 2


def test_func200_post_counts_every_conversion_when_the_sampling_offset_is_unknown(tmp_path, capsys):
    # At -20 and +20 LSB no SIG edge lies within two units of a tap, so nothing measures the
    # latch's sampling offset and no conversion has an arrival-time code.
    func200_run(tmp_path, command=[(0, -20.0), (80.5e-9, -20.0), (81e-9, 20.0)])
    assert post.main(["func200", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "code_errors = 27" in output and "conversions_checked = 27" in output
    assert output.count("the latch sampling offset is unknown") == 27
    assert "latch_sampling_ps =" not in output and "latch_mismatches =" not in output


def test_func200_post_counts_a_missing_dclk_edge(tmp_path, capsys):
    waves = func200_run(tmp_path)
    # DCLK stays high over the capture edge of conversion 16, so nothing reads conversion 15
    capture = synthetic.FIRST + 16 * FAST + synthetic.TAP1 + 30 * synthetic.UNIT + 1e-9
    hidden = (waves["time"] > capture - 0.2e-9) & (waves["time"] < capture + FAST / 2 + 0.2e-9)
    waves["dclk"][hidden] = synthetic.VDD
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "code_errors = 1" in output
    assert "conversion 15:" in output and "no DCLK edge read its D" in output


def test_func200_post_fails_on_an_end_level_too_short_to_judge(tmp_path, capsys):
    command = FAST_COMMAND[:-2] + [(105.5e-9, -20.0), (106e-9, 20.0)]
    func200_run(tmp_path, command=command)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "-62.500 mV" in output and "no settled conversion" in output
    assert "code_errors" not in output


def test_func200_post_fails_without_send(tmp_path, capsys):
    func200_run(tmp_path, send=False)
    assert post.main(["func200", "--folder", str(tmp_path)]) == 1
    assert "no signal send" in capsys.readouterr().out


def test_func200_post_fails_on_a_garbled_file(tmp_path, capsys):
    func200_run(tmp_path)
    (tmp_path / "waves.txt").write_text((CASES / "garbled_row.txt").read_text())
    assert post.main(["func200", "--folder", str(tmp_path)]) == 1
    assert "code_errors" not in capsys.readouterr().out

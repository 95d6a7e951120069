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


def staircase_run(folder, lsb=12.5e-3, gain=1.1, disturb=0.0, **options):
    """A dnl staircase in which the two conversions before each reading one and the one after are off by `disturb` LSB."""
    vins, command = synthetic.staircase(LEVELS, lsb, **options)
    for index in range(len(vins)):
        if index % 4 != 2:
            vins[index] += disturb * lsb
    waves, _ = synthetic.run(vins, lsb=lsb, gain=gain, command=command)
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
    assert found["latch_mismatches"] == 0
    assert found["vref_min_v"] == pytest.approx(0.6) and found["vref_max_v"] == pytest.approx(0.6)


def test_dnl_post_reads_only_the_third_conversion_of_each_level(tmp_path, capsys):
    staircase_run(tmp_path, lsb=3.125e-3, gain=1.0, disturb=3.0)
    assert post.main(["dnl50", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["gain_error_pct"] == pytest.approx(0, abs=0.05)
    assert abs(found["dnl_max_lsb"]) < 0.01


def test_dnl_post_fails_when_a_level_changes_while_its_edge_is_in_the_line(tmp_path, capsys):
    staircase_run(tmp_path, lag=14e-9)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 1
    assert "has no conversion launched after 2 others" in capsys.readouterr().out


def test_dnl_post_fails_when_the_levels_do_not_bracket_the_end_transitions(tmp_path):
    staircase_run(tmp_path, gain=0.8)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("dip_first", [True, False])
def test_dnl_post_vref_at_the_reading_tap_edges(tmp_path, capsys, dip_first):
    vins, command = synthetic.staircase(LEVELS, 12.5e-3)
    readers = [synthetic.FIRST + (4 * index + 2) * synthetic.PERIOD + synthetic.TAP1 for index in (1, 9)]
    dip, rise = readers if dip_first else readers[::-1]
    # a dip at tap 5 of one reading conversion, a rise over taps 20 to 22 of another
    dip += 4 * synthetic.UNIT
    rise += 19 * synthetic.UNIT
    vref = [(0.0, 0.6), (dip - 10e-12, 0.6), (dip, 0.55), (dip + 10e-12, 0.6),
            (rise - 10e-12, 0.6), (rise, 0.64), (rise + 2 * synthetic.UNIT, 0.64), (rise + 2 * synthetic.UNIT + 10e-12, 0.6)]
    vref.sort()
    # a deeper dip between two tap edges is not a sampling moment
    between = synthetic.FIRST + 6 * synthetic.PERIOD + synthetic.TAP1 + 7.5 * synthetic.UNIT
    vref += [(between - 5e-12, 0.6), (between, 0.4), (between + 5e-12, 0.6)]
    vref.sort()
    waves, _ = synthetic.run(vins, lsb=12.5e-3, gain=1.1, command=command, vref=vref)
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vref_min_v"] == pytest.approx(0.55, abs=1e-6)
    assert found["vref_max_v"] == pytest.approx(0.64, abs=1e-6)


def test_dnl_post_headroom_on_the_outer_levels(tmp_path, capsys):
    waves = staircase_run(tmp_path)
    time = waves["time"]
    # the INP device's source sags during the reading conversion at -16 LSB only
    reading = synthetic.FIRST + (4 * 1 + 2) * synthetic.PERIOD
    waves["sp"] = np.where((time > reading + 2e-9) & (time < reading + 3e-9), 0.62, waves["sp"])
    # and outside every reading conversion, where it does not count
    waves["sn"] = np.where((time > reading + 25e-9) & (time < reading + 26e-9), 0.1, waves["sn"])
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["vsd_inp_min_v"] == pytest.approx(0.62 - 0.3)
    assert found["vsd_tail_min_v"] == pytest.approx(1.2 - 0.75)
    assert found["vsd_inn_min_v"] == pytest.approx(0.7)


def test_dnl_post_latch_against_arrival_bits(tmp_path, capsys):
    waves = staircase_run(tmp_path)
    # latch 20 reads 0 at the reading conversion of +18 LSB, where its tap came far before SIG
    reading = synthetic.FIRST + (4 * 13 + 2) * synthetic.PERIOD
    capture = reading + synthetic.TAP1 + 30 * synthetic.UNIT + 1e-9
    time = waves["time"]
    waves["t20"] = np.where((time > capture - 0.5e-9) & (time < capture + 0.5e-9), 0.0, waves["t20"])
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["dnl200", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["latch_mismatches"] == 1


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

def settle_run(folder, up_error, down_error, tau=3e-9, lsb=3.125e-3, full=16):
    """Steps at 37.5 ns and 98.5 ns; conversions 5 and 12 are the first with their edge mid-line 20 ns after them."""
    vins = [-full * lsb] * 4 + [full * lsb] * 7 + [-full * lsb] * 5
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

def offset_run(folder, shift, gain, first_off=0.0):
    lsb = 3.125e-3
    vins = [0.0] * 4 + [4 * lsb] * 4
    vins[0] += first_off * lsb
    vins[1] += first_off * lsb
    waves, _ = synthetic.run(vins, lsb=lsb, gain=gain, sig_shift=shift,
                             command=[(0, 0.0), (38.5e-9, 0.0), (39.5e-9, 4 * lsb)])
    synthetic.write(folder / "waves.txt", waves)


@pytest.mark.parametrize("shift, gain, expected", [(50e-12, 1.0, -1.5625), (-50e-12, 1.0, 1.5625), (50e-12, 2.0, -0.78125)])
def test_offset_post_known_answers(tmp_path, capsys, shift, gain, expected):
    offset_run(tmp_path, shift, gain)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["offset_mv"] == pytest.approx(expected, abs=0.01)
    assert found["slope_codes_per_lsb"] == pytest.approx(gain, abs=1e-3)


def test_offset_post_ignores_the_first_conversions_after_the_operating_point(tmp_path, capsys):
    offset_run(tmp_path, 50e-12, 1.0, first_off=2.0)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["offset_mv"] == pytest.approx(-1.5625, abs=0.01)


def test_offset_post_needs_two_levels(tmp_path):
    waves, _ = synthetic.run([0.0] * 6)
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["offset", "--folder", str(tmp_path)]) == 1


# ramp50

def ramp_run(folder, latch_skew=None, rate=0.5):
    lsb = 3.125e-3
    command = [(0, -18.5 * lsb), (20e-9, -18.5 * lsb), (20e-9 + 10.5 / rate * 10e-9, -8 * lsb),
               (231e-9, 8 * lsb), (261e-9, 8 * lsb), (261e-9 + 10.5 / rate * 10e-9, 18.5 * lsb)]
    moments, values = zip(*command)
    count = 47
    vins = list(np.interp(synthetic.middle(synthetic.launches(count)), moments, values))
    waves, _ = synthetic.run(vins, lsb=lsb, command=command, latch_skew=latch_skew)
    synthetic.write(folder / "waves.txt", waves)


def test_ramp_post_clean_ramp_has_no_missing_codes(tmp_path, capsys):
    ramp_run(tmp_path)
    assert post.main(["ramp50", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["missing_codes"] == 0


@pytest.mark.parametrize("taps, expected", [([3], 1), ([28], 1), ([3, 28], 2)])
def test_ramp_post_late_latch_misses_the_code_below_it(tmp_path, capsys, taps, expected):
    skew = np.zeros(31)
    for tap in taps:
        skew[tap - 1] = 1.3 * synthetic.UNIT
    ramp_run(tmp_path, latch_skew=skew)
    assert post.main(["ramp50", "--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert f"missing_codes = {expected}" in output
    assert "missing codes: " + " ".join(str(tap) for tap in taps) in output


def test_ramp_post_fails_on_a_steep_ramp(tmp_path):
    ramp_run(tmp_path, rate=1.0)
    assert post.main(["ramp50", "--folder", str(tmp_path)]) == 1


# func

def func_run(folder, ring_deviations=(0.0, 0.0), range_deviations=((), ()), dclk_copy=False, late_changes=None):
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
                             bursts=[(burst1, 0.08), (burst2, 0.08)], dclk_copy=dclk_copy, late_changes=late_changes)
    synthetic.write(folder / "waves.txt", waves)
    return waves


def test_func_post_known_answers(tmp_path, capsys):
    func_run(tmp_path, ring_deviations=(0.6, 0.0), range_deviations=((), (4, 2, 0.5)))
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["code_errors"] == 0
    assert found["ring_error_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert found["ring_mv"] == pytest.approx(80 * np.exp(-1e8 / (4 * 150e6)), rel=0.02)
    assert found["rng_recovery_ns"] == pytest.approx((synthetic.FIRST + 22 * synthetic.PERIOD - 193.5e-9) * 1e9, abs=0.02)
    assert found["d_setup_ps"] == pytest.approx(4900, abs=2)
    assert found["d_hold_ps"] == pytest.approx(5100, abs=2)


@pytest.mark.parametrize("ring", [(0.7, -0.3), (0.3, -0.7)])
def test_func_post_worst_burst_in_both_orders(tmp_path, capsys, ring):
    func_run(tmp_path, ring_deviations=ring)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["ring_error_lsb"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("deviations", [((3, 2, 0.5), (1.5, 0.2)), ((1.5, 0.2), (3, 2, 0.5))])
def test_func_post_worst_range_edge_in_both_orders(tmp_path, capsys, deviations):
    func_run(tmp_path, range_deviations=deviations)
    assert post.main(["func", "--folder", str(tmp_path)]) == 0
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


def test_func_post_fails_without_a_burst(tmp_path):
    waves = func_run(tmp_path)
    waves["inn"] = -waves["vcmd"]
    synthetic.write(tmp_path / "waves.txt", waves)
    assert post.main(["func", "--folder", str(tmp_path)]) == 1

"""The real-number model in Icarus on a made-up parameter set with known answers, and its parameter code."""

import shutil

import numpy as np
import pytest

from pundel.model import agree, blocks, parameters, simulate, stimulus
from pundel.waves import WaveError

LSB = 3.125e-3
UNITS = 80
SPACING = 0.1                   # ns
TAP16 = 9.5                     # ns after LAUNCH


def known_parameters(path, tau=0.01, latch_offset=0.0, drop=None, dead=0.0):
    """A converter whose codes are exactly floor(Vin / LSB) + 16: one tap spacing of signal delay per LSB.

    VC falls and VCN rises by 4 V per volt of input, and each shares half of
    the unit's delay change, so the signal edge lands between taps c and c + 1
    for an input in the middle of code c.
    """
    vin = np.linspace(-0.3, 0.3, 385)
    vc = 0.5 - 4 * vin
    vcn = 0.6 + 4 * vin
    change = vin / LSB * SPACING / UNITS
    scalars = {
        "step": 0.01, "launch_delay": 0.1, "clear_time": 5.0, "capture_time": 14.0, "output_time": 13.9,
        "sig_set": 0.0, "sig_clear": 0.1, "send_offset": TAP16 - UNITS * SPACING, "spacing": SPACING,
        "units": UNITS, "latch_offset": latch_offset, "vcref50": 0.5, "vcnref50": 0.6, "vcref200": 0.5, "vcnref200": 0.6,
    }
    tables = {
        "VC200": (vin[0], vin[1] - vin[0], 0.5 - vin), "VCN200": (vin[0], vin[1] - vin[0], 0.6 + vin),
        "VC50": (vin[0], vin[1] - vin[0], vc), "VCN50": (vin[0], vin[1] - vin[0], vcn),
        "TAU_VC": (0.0, 1.2 / 7, np.full(8, tau)), "TAU_VCN": (0.0, 1.2 / 7, np.full(8, tau)),
        "DEAD_VC": (0.0, 1.2 / 7, np.full(8, dead)), "DEAD_VCN": (0.0, 1.2 / 7, np.full(8, dead)),
        "ALPHA": parameters.resample(vc, change / 2), "BETA": parameters.resample(vcn, change / 2),
    }
    lines = ["# made-up parameters with known codes"]
    lines += [f"{name} {value:.9g}" for name, value in scalars.items() if name != drop]
    lines.append("tap_time " + " ".join(f"{TAP16 + (k - 15) * SPACING:.9g}" for k in range(31)))
    for name, (first, step, values) in tables.items():
        if name == drop:
            continue
        lines.append(f"table {name} {first:.9g} {step:.9g} {len(values)}")
        lines += [" ".join(f"{value:.9g}" for value in values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(codes, hold=4):
    """Held inputs in the middle of each code, `hold` periods each, from 5 ns on."""
    points = [[0.0, (codes[0] - 15.5) * LSB]]
    for index, code in enumerate(codes[1:], start=1):
        moment = 0.5 + index * hold * 10.0 - 0.35
        points += [[moment, points[-1][1]], [moment + 0.1, (code - 15.5) * LSB]]
    return {"points": points}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return simulate.runner(tmp_path_factory.mktemp("image"))


def test_static_codes_are_known(image, tmp_path):
    path = known_parameters(tmp_path / "known.params")
    codes = [16, 0, 31, 3, 27, 15, 17]
    record = simulate.convert(image, tmp_path, "static", path, levels(codes), 4 * len(codes))
    read = record.codes[2::4]
    assert list(read) == codes
    assert record.arrival[2] == pytest.approx(0.5, abs=0.02)
    assert record.arrival[6] == pytest.approx(-15.5, abs=0.02)


def test_latch_offset_moves_every_transition(image, tmp_path):
    path = known_parameters(tmp_path / "late.params", latch_offset=0.6 * SPACING)
    record = simulate.convert(image, tmp_path, "late", path, levels([16, 20]), 8)
    assert list(record.codes[2::4]) == [15, 19]


def test_lag_of_the_front_end_shows_on_a_step(image, tmp_path):
    slow = known_parameters(tmp_path / "slow.params", tau=20.0)
    record = simulate.convert(image, tmp_path, "slow", slow, levels([16, 31], hold=6), 12)
    assert 16 < record.codes[6] < 24
    assert record.codes[11] > record.codes[6] + 4


def test_missing_parameter_fails(image, tmp_path):
    path = known_parameters(tmp_path / "short.params", drop="ALPHA")
    with pytest.raises(WaveError):
        simulate.convert(image, tmp_path, "short", path, levels([16]), 4)


def test_stimulus_pieces_add_up():
    shared = {"points": [[0.0, 0.01], [10.0, 0.01], [10.2, 0.0]],
              "sine": {"amplitude": 0.02, "frequency_hz": 25e6, "start_ns": 10.2, "phase_deg": 90.0}}
    signal = stimulus.waveform(shared)
    assert signal(5.0) == pytest.approx(0.03)
    assert signal(10.2) == pytest.approx(0.02)
    assert signal(10.2 + 10.0) == pytest.approx(0.0, abs=1e-12)
    assert signal(10.2 + 20.0) == pytest.approx(-0.02)
    text = stimulus.spice_sources(shared)
    assert "pwl(0.000000e+00 0.01" in text and "sin(0 0.02 25000000 1.020000e-08 0 90)" in text
    with pytest.raises(WaveError):
        stimulus.waveform({"points": [[1.0, 0.0], [0.5, 0.0]]})
    with pytest.raises(WaveError):
        stimulus.waveform({"points": [[0.0, 0.0]], "sine": {"amplitude": 0.01, "start_ns": 0.0}})


def test_split_follows_the_reference_row():
    vin = np.linspace(-0.3, 0.3, 385)
    transfer = {50: blocks.Transfer(vin, 0.5 - 4 * vin, 0.6 + 4 * vin, 0.5, 0.6)}
    diagonal = [(v * LSB, 0.5 - 4 * v * LSB, 0.6 + 4 * v * LSB, 10e-9 + UNITS * 1e-12 * v) for v in (-64, -24, -12, 0, 12, 24, 64)]
    # VC carries a quarter of the change and VCN three quarters, both linear
    offset = 4 * 24 * LSB
    reference = [(0.5 + offset, 0.6, 100e-12 - 0.25e-12 * 24), (0.5 - offset, 0.6, 100e-12 + 0.25e-12 * 24),
                 (0.5, 0.6 - offset, 100e-12 - 0.75e-12 * 24), (0.5, 0.6 + offset, 100e-12 + 0.75e-12 * 24)]
    lines = blocks.Lines(0.1e-9, None, 100e-12, UNITS, 0.1e-9, diagonal, reference)
    parts = parameters.split(transfer, lines)
    at = np.argmin(np.abs(vin - 12 * LSB))
    assert parts.alpha[at] == pytest.approx(0.25 * 12e-12, rel=0.02)
    assert parts.beta[at] == pytest.approx(0.75 * 12e-12, rel=0.02)
    reversed_reference = [(vc, vcn, 200e-12 - spacing) for vc, vcn, spacing in reference]
    with pytest.raises(WaveError):
        parameters.split(transfer, blocks.Lines(0.1e-9, None, 100e-12, UNITS, 0.1e-9, diagonal, reference[:1]))
    flipped = parameters.split(transfer, blocks.Lines(0.1e-9, None, 100e-12, UNITS, 0.1e-9, diagonal, reversed_reference))
    assert flipped.alpha[at] == pytest.approx(0.25 * 12e-12, rel=0.02)


def test_resample_is_uniform_and_sorted():
    first, step, values = parameters.resample([0.9, 0.5, 0.1], [3.0, 2.0, 1.0], points=5)
    assert first == pytest.approx(0.1) and step == pytest.approx(0.2)
    assert list(values) == pytest.approx([1.0, 1.5, 2.0, 2.5, 3.0])


def test_lines_load_counts_the_drawn_varactors(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt pundel_lines VDD VSS LAUNCH VC VCN VCREF VCNREF",
        "X1 m1 VC m1 VDD sg13_lv_pmos w=1.6u l=0.5u",
        "X2 m2 VC m2 VDD sg13_lv_pmos w=1.6u l=0.5u",
        "X3 y1 VCN y1 VSS sg13_lv_nmos w=0.8u l=1u",
        "X4 y2 VCREF y2 VDD sg13_lv_pmos w=1.6u l=0.5u",
        "X5 y3 VCNREF y3 VSS sg13_lv_nmos w=0.8u l=1u",
        "X6 out VC in VSS sg13_lv_nmos w=0.4u l=0.13u",
        "Cw1 VC VDD 10f",
        "Cw2 m1 VC 2e-15",
        ".ends",
    ]))
    with pytest.raises(WaveError):
        blocks.lines_load(netlist)
    netlist.write_text(netlist.read_text().replace("10f", "1e-14"))
    load = blocks.lines_load(netlist)
    assert load["VC"][0] == 2 and load["VC"][4] == pytest.approx(1.2e-14)
    assert load["VCN"][:4] == (1, 0.8, 1.0, "sg13_lv_nmos")
    netlist.write_text(netlist.read_text().replace("X3 y1 VCN y1", "X3 y1 VCX y1"))
    with pytest.raises(WaveError):
        blocks.lines_load(netlist)


def test_agreement_schedule_reads_every_level_after_the_warm_up():
    shared, start, count = agree.schedule(133e-12, 82)
    points = np.array(shared["points"])
    signal = stimulus.waveform(shared)
    held = [signal(time + 0.1) for time in points[:, 0][::2][:5]]
    assert held == pytest.approx([value * LSB for value in agree.STAIRCASE])
    assert signal(start + 0.2) == pytest.approx(14 * LSB, rel=0.02)
    assert points[2, 0] > 50 + 3 * 10
    assert start == pytest.approx(points[-2, 0])
    assert count > (start - 0.5) / 10 + agree.SINE_CONVERSIONS


def test_codes_from_arrival_times():
    class Item:
        def __init__(self, sig):
            self.index, self.sig, self.taps = 0, sig, np.arange(31) * 100e-12
    codes = agree.transistor_codes([Item(1550e-12), Item(1550e-12)], 0.0)
    assert list(codes) == [16, 16]
    assert list(agree.transistor_codes([Item(1550e-12)], 60e-12)) == [15]
    with pytest.raises(WaveError):
        agree.transistor_codes([Item(np.nan)], 0.0)


def test_jitter_follows_the_aperture_formula(image, tmp_path):
    from pundel.model import spectrum
    path = known_parameters(tmp_path / "jitter.params")
    frequency, cycles = spectrum.coherent(9.1e6, 100e6, 512)
    shared = {"points": [[0.0, 0.0]], "sine": {"amplitude": 14 * LSB, "frequency_hz": frequency, "start_ns": 0.0}}
    record = simulate.convert(image, tmp_path, "jitter", path, shared, 512 + 8, jitter=1e-9, seed=5)
    found = spectrum.coherent_figures(record.arrival[8:], cycles)
    assert found["snr_db"] == pytest.approx(spectrum.jitter_snr_db(frequency, 1e-9), abs=0.7)


def test_dead_time_delays_a_ramp(image, tmp_path):
    ramp = {"points": [[0.0, -10 * LSB], [400.0, 30 * LSB]]}
    prompt = simulate.convert(image, tmp_path, "prompt", known_parameters(tmp_path / "prompt.params"), ramp, 30)
    late = simulate.convert(image, tmp_path, "late", known_parameters(tmp_path / "dead.params", dead=5.0), ramp, 30)
    lag = prompt.arrival[10:25] - late.arrival[10:25]
    assert np.all(np.abs(lag - 5.0 * 0.1) < 0.05)

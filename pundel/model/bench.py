"""The model bench: block runs at the corner, the model's parameters, then its SNDR and jitter in Icarus."""

from pathlib import Path

import numpy as np

from ..waves import WaveError
from . import blocks, parameters, simulate, spectrum, spice
from .blocks import LSB

RATE = 100e6
PERIOD_NS = 10.0
FIRST_NS = 0.5
SINE_FREQUENCY = 9.1e6
RECORD = 4096                   # conversions in the model's spectra
SETTLING = 16                   # conversions dropped ahead of a record
BACKOFF_DB = 1.0
FULL_SCALE = 16 * LSB[50]       # +-50 mV

# Jitter over the quantization: SNR of 18, 15 and 12 dB at 9.1 MHz, where the small-angle formula holds within 0.3 dB
JITTER_SNR_DB = (18.0, 15.0, 12.0)


def figure(name, value):
    print(f"{name} = {value:.6g}")


def build(folder):
    """Block runs of this corner and the model's parameter file."""
    folder = Path(folder)
    work = folder / "blocks"
    transfer = blocks.frontend_transfer(work)
    load = blocks.lines_load(spice.setting("NETLIST"))
    dynamics = blocks.frontend_steps(work, load)
    lines = blocks.lines_sweep(work, transfer)
    latch = spice.run("bench/latch.sp", work, "latch")
    if "sampling_ps" not in latch:
        raise WaveError("the latch block run printed no sampling_ps")
    path = folder / "pundel.params"
    scalars = parameters.write(path, spice.setting("CORNER"), transfer, dynamics, lines, latch["sampling_ps"] * 1e-12)
    for vin, vc, vcn, send in sorted(lines.diagonal):
        unit = lines.spacing + (send - lines.nominal.send) / lines.signal_units
        print(f"signal unit at {vin / LSB[50]:+6.1f} LSB (VC {vc:.4f} V, VCN {vcn:.4f} V): {unit * 1e12:7.2f} ps")
    for vc, vcn, spacing in lines.reference:
        print(f"reference unit at VC {vc:.4f} V, VCN {vcn:.4f} V: {spacing * 1e12:7.2f} ps")
    figure("unit_ps", lines.spacing * 1e12)
    figure("capture_ns", lines.nominal.capclk * 1e9)
    figure("tau_vc_max_ns", np.max(dynamics.tau_vc) * 1e9)
    figure("tau_vcn_max_ns", np.max(dynamics.tau_vcn) * 1e9)
    figure("latch_offset_ps", latch["sampling_ps"])
    return path, scalars


def sine(frequency, amplitude, start_ns=0.0):
    return {"points": [[0.0, 0.0]], "sine": {"amplitude": amplitude, "frequency_hz": frequency, "start_ns": start_ns}}


def model(folder):
    folder = Path(folder)
    path, _ = build(folder)
    image = simulate.runner(folder / "model")
    frequency, cycles = spectrum.coherent(SINE_FREQUENCY, RATE, RECORD)
    amplitude = FULL_SCALE * 10 ** (-BACKOFF_DB / 20)
    count = RECORD + SETTLING

    record = simulate.convert(image, folder / "model", "sine", path, sine(frequency, amplitude), count, FIRST_NS, PERIOD_NS)
    codes = record.codes[SETTLING:]
    if np.any(codes < 0):
        raise WaveError("the model gave an unknown code in the sine record")
    found = spectrum.coherent_figures(codes, cycles)
    print(f"sine: {frequency / 1e6:.5f} MHz ({cycles} cycles in {RECORD} conversions, coherent, no window), "
          f"{-BACKOFF_DB:g} dBFS on +-50 mV")
    figure("sndr_db", found["sinad_db"])
    figure("snr_db", found["snr_db"])
    figure("amplitude_lsb", found["amplitude"])
    figure("hd2_lsb", found["hd2"])

    worst = 0.0
    for index, target in enumerate(JITTER_SNR_DB):
        jitter = 10 ** (-target / 20) / (2 * np.pi * frequency)
        record = simulate.convert(image, folder / "model", f"jitter{index + 1}", path, sine(frequency, amplitude), count,
                                  FIRST_NS, PERIOD_NS, jitter=jitter, seed=index + 1)
        codes = record.codes[SETTLING:]
        if np.any(codes < 0):
            raise WaveError("the model gave an unknown code in a jitter record")
        measured = spectrum.coherent_figures(codes, cycles)["snr_db"]
        expected = spectrum.jitter_snr_db(frequency, jitter)
        print(f"jitter {jitter * 1e12:7.1f} ps rms: SNR {measured:6.2f} dB against {expected:6.2f} dB")
        worst = max(worst, abs(measured - expected))
    figure("jitter_error_db", worst)

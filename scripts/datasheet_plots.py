#!/usr/bin/env python3
"""Draw the datasheet's plots from the run folders of one sign-off run.

    scripts/datasheet_plots.py RUN [--out doc]

RUN is the spec folder of `signoff run signoff/pundel.toml` (build/signoff/pundel/spec)
or of `signoff sim ... --out FOLDER` (FOLDER/spec). It needs matplotlib.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pundel import conversion, post  # noqa: E402
from pundel.model import spectrum  # noqa: E402
from pundel.waves import WaveError, read  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
STYLE = {"typ": "C0", "slow_cold": "C3", "fast_hot": "C2"}


def folder(run, bench, corner):
    path = Path(run) / bench / corner
    if not path.is_dir():
        raise WaveError(f"{path}: no run folder")
    return path


def transitions(run, bench, corner):
    text = (folder(run, bench, corner) / "post.log").read_text()
    found = [float(value) for value in re.findall(r"(?m)^transition\s+\d+ at\s+([-+\d.]+) mV", text)]
    if len(found) != 31:
        raise WaveError(f"{bench} at {corner}: {len(found)} transitions in post.log, not 31")
    return np.array(found)


def transfer_plot(run, out, plt):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6))
    for column, (bench, lsb) in enumerate((("dnl50", 3.125), ("dnl200", 12.5))):
        for corner in CORNERS:
            found = transitions(run, bench, corner)
            codes = np.arange(1, 32)
            axes[0, column].step(found, codes, where="post", color=STYLE[corner], label=corner)
            widths = np.diff(found)
            axes[1, column].plot(np.arange(1, 31), widths / np.mean(widths) - 1, "o-", ms=3, color=STYLE[corner], label=corner)
        ideal = (np.arange(1, 32) - 16) * lsb
        axes[0, column].plot(ideal, np.arange(1, 32), ":", color="0.5", label="ideal")
        axes[0, column].set_title(f"+-{int(16 * lsb)} mV range")
        axes[0, column].set_xlabel("input at transition (mV)")
        axes[0, column].set_ylabel("code")
        axes[1, column].set_xlabel("code")
        axes[1, column].set_ylabel("DNL (LSB)")
        axes[1, column].axhline(0.9, color="0.6", lw=0.8)
        axes[1, column].axhline(-0.9, color="0.6", lw=0.8)
        axes[1, column].set_ylim(-1, 1)
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("Static transfer and DNL from arrival times, extracted line array", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "pundel_transfer_dnl.png", dpi=90)


def unit_delay_plot(run, out, plt):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        text = (folder(run, "model", corner) / "command.log").read_text()
        points = re.findall(r"(?m)^signal unit at\s+([-+\d.]+) LSB \(VC ([\d.]+) V, VCN ([\d.]+) V\):\s+([\d.]+) ps", text)
        if len(points) < 5:
            raise WaveError(f"model at {corner}: too few signal unit delays in command.log")
        values = np.array(points, dtype=float)
        inside = np.abs(values[:, 0]) <= 24
        axis.plot(values[inside, 0], values[inside, 3], "o-", ms=4, color=STYLE[corner], label=corner)
    axis.set_xlabel("bias point as input (LSB of +-50 mV): VC falls, VCN rises")
    axis.set_ylabel("signal unit delay (ps)")
    axis.set_title("Unit delay of the drawn array against its biases", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "pundel_unit_delay.png", dpi=90)


def settling_plot(run, out, plt):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5), sharex=True)
    for corner in CORNERS:
        path = folder(run, "settle50", corner)
        waves = read(path / "waves.txt")
        converted = conversion.conversions(waves, 1.2 if corner == "typ" else 1.08 if corner == "slow_cold" else 1.32,
                                           post.VREF, latches=False)
        time = waves["time"] * 1e9
        axes[0].plot(time, waves["vc"], color=STYLE[corner], lw=0.8, label=corner)
        moments = [(item.launch + item.sig) / 2 * 1e9 for item in converted if np.isfinite(item.sig)]
        codes = [post.fractional_code(item) + 16 for item in converted if np.isfinite(item.sig)]
        axes[1].plot(moments, codes, "o-", ms=3, color=STYLE[corner], label=corner)
    axes[0].plot(time, 0.3 + waves["vcmd"] * 4, ":", color="0.4", label="input (scaled)")
    axes[0].set_ylabel("VC (V)")
    axes[0].legend(fontsize=8)
    axes[1].set_ylabel("code from arrival times")
    axes[1].set_xlabel("time (ns); codes at each conversion's mid-line time")
    axes[0].set_title("Full-scale steps on +-50 mV, extracted line array", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "pundel_settling.png", dpi=90)


def spectrum_plot(run, out, plt):
    result = json.loads((folder(run, "model", "typ") / "model" / "sine" / "result.json").read_text())
    codes = np.array([value for _, value in sorted((int(index), value) for index, value in result["codes"].items())], dtype=float)
    record = codes[16:16 + 4096]
    if len(record) != 4096:
        raise WaveError("the model's sine record is short")
    figures = spectrum.coherent_figures(record, 373)
    power = 2 * np.abs(np.fft.rfft(record - np.mean(record)) / len(record)) ** 2
    full_scale = 16.0 ** 2 / 2
    decibels = 10 * np.log10(np.maximum(power, 1e-12) / full_scale)
    frequency = np.arange(len(power)) * 100.0 / len(record)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency[1:], decibels[1:], lw=0.7)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-110, 5)
    axis.set_title(f"Model at typical, 9.106 MHz at -1 dBFS, 4096 conversions: SNDR {figures['sinad_db']:.1f} dB", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "pundel_model_spectrum.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("Error: matplotlib is not installed")
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (transfer_plot, unit_delay_plot, settling_plot, spectrum_plot):
            plot(args.run, out, plt)
    except (WaveError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

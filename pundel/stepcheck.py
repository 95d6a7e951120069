"""Arrival-time figures of one deck run at two largest steps, against each other.

    python3 -m pundel.stepcheck BENCH REFERENCE RUN

REFERENCE and RUN are run folders of the same deck (the reference at a 5 ps
largest step). Differences are in LSB of the tap spacing, or of the range for
the transitions of dnl50 and dnl200.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import conversion, post
from .waves import WaveError, read


def effort(folder):
    """Transient iterations and CPU seconds from ngspice's rusage in the run's log."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise WaveError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    iterations = re.search(r"(?m)^Transient iterations = (\d+)", text)
    seconds = re.search(r"(?m)^Total analysis time \(seconds\) = ([\d.eE+-]+)", text)
    if not iterations or not seconds:
        raise WaveError(f"{path}: no rusage figures")
    return int(iterations.group(1)), float(seconds.group(1))


def compare(reference, other):
    """Largest differences of tap spacing and of SIG against tap 16 over the conversions of both runs, in LSB."""
    count = min(len(reference), len(other))
    if count == 0:
        raise WaveError("the runs have no conversion in common")
    spacing, signal = 0.0, 0.0
    for first, second in zip(reference[:count], other[:count]):
        unit = first.unit
        spacing = max(spacing, float(np.max(np.abs(np.diff(second.taps) - np.diff(first.taps)))) / unit)
        if np.isfinite(first.sig) != np.isfinite(second.sig):
            raise WaveError(f"SIG rose near tap 16 in conversion {first.index} of one run only")
        if np.isfinite(first.sig):
            signal = max(signal, abs(post.fractional_code(second) - post.fractional_code(first)))
    return count, spacing, signal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench")
    parser.add_argument("reference")
    parser.add_argument("run")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    try:
        runs = []
        for folder in (args.reference, args.run):
            waves = read(Path(folder) / "waves.txt")
            runs.append((waves, conversion.conversions(waves, args.vdd, post.VREF, latches=False)))
        count, spacing, signal = compare(runs[0][1], runs[1][1])
        print(f"conversions = {count}")
        print(f"tap_spacing_lsb = {spacing:.4f}")
        print(f"sig_tap16_lsb = {signal:.4f}")
        if args.bench in ("dnl50", "dnl200"):
            found = []
            for waves, _ in runs:
                converted = conversion.conversions(waves, args.vdd, post.VREF)
                held = post.levels.held(waves["time"], waves["vcmd"])
                found.append(post.staircase(waves, converted, held, post.LSB[args.bench])[2].transitions)
            print(f"transitions_lsb = {np.max(np.abs(found[1] - found[0])) / post.LSB[args.bench]:.4f}")
        for name, folder in (("reference", args.reference), ("run", args.run)):
            iterations, seconds = effort(folder)
            print(f"{name}_iterations = {iterations}")
            print(f"{name}_cpu_s = {seconds:.1f}")
    except WaveError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

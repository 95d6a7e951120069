"""Input waveforms that the model and the transistor runs share: a piecewise-linear part plus a sine."""

import numpy as np

from ..waves import WaveError


def check(spec):
    points = np.asarray(spec.get("points", [[0.0, 0.0]]), dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) <= 0):
        raise WaveError("the input's points must be (ns, volts) pairs at rising times")
    sine = spec.get("sine")
    if sine is not None:
        for key in ("amplitude", "frequency_hz", "start_ns"):
            if key not in sine or not np.isfinite(float(sine[key])):
                raise WaveError(f"the input's sine has no {key}")
        if float(sine["frequency_hz"]) <= 0:
            raise WaveError("the input's sine needs a positive frequency")
    return points, sine


def waveform(spec):
    """The input in volts as a function of time in ns.

    As in ngspice's SIN source, the sine part holds its starting value,
    amplitude times sin(phase), until it starts.
    """
    points, sine = check(spec)

    def value(time):
        level = np.interp(time, points[:, 0], points[:, 1])
        if sine is not None:
            since = np.maximum(np.asarray(time, dtype=float) - float(sine["start_ns"]), 0.0)
            angle = 2 * np.pi * float(sine["frequency_hz"]) * since * 1e-9 + np.radians(float(sine.get("phase_deg", 0.0)))
            level = level + float(sine["amplitude"]) * np.sin(angle)
        return level

    return value


def spice_sources(spec, node="vcmd"):
    """ngspice sources in series from the node to ground that give the same input."""
    points, sine = check(spec)
    pwl = " ".join(f"{time * 1e-9:.6e} {level:.7g}" for time, level in points)
    if sine is None:
        return f"vinput {node} 0 pwl({pwl})\n"
    text = f"vinput {node} vsinepart pwl({pwl})\n"
    text += (f"vsine vsinepart 0 sin(0 {float(sine['amplitude']):.7g} {float(sine['frequency_hz']):.9g} "
             f"{float(sine['start_ns']) * 1e-9:.6e} 0 {float(sine.get('phase_deg', 0.0)):.6g})\n")
    return text

"""The model's parameter file, from the block runs of one corner."""

import dataclasses

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..waves import WaveError
from .blocks import LSB

NS = 1e9
STEP_NS = 0.1                   # the model's time step, against 0.01 ns: SINAD within 0.003 dB
GRID = 256                      # points of each resampled table
SPLIT_REACH = 24                # input (LSB) of the reference row's split points; the split is held beyond


@dataclasses.dataclass
class Split:
    """The signal unit's delay change along the front end's path, shared between VC and VCN."""
    vc: np.ndarray
    alpha: np.ndarray           # seconds, the part that follows VC
    vcn: np.ndarray
    beta: np.ndarray            # seconds, the part that follows VCN


def quadratic(offsets, changes):
    """Coefficients (c1, c2) of c1 x + c2 x^2 through the origin and two points."""
    offsets, changes = np.asarray(offsets, float), np.asarray(changes, float)
    if len(offsets) != 2 or np.isclose(offsets[0], offsets[1]) or np.any(np.isclose(offsets, 0)):
        raise WaveError("the split needs two reference points on either side of the zero-input bias")
    matrix = np.column_stack((offsets, offsets ** 2))
    return np.linalg.solve(matrix, changes)


def split(transfer, lines):
    """Delay change per signal unit against input, and its share that follows VC.

    The signal row gives the whole change along the front end's path. The
    reference row, with VC alone or VCN alone moved, gives the change of each
    part, and their ratio splits the signal row's change.
    """
    path = transfer[50]
    diagonal = np.array(sorted(lines.diagonal, key=lambda point: point[0]))
    vin, vc, vcn, send = diagonal.T
    zero = np.argmin(np.abs(vin))
    if abs(vin[zero]) > 1e-9:
        raise WaveError("the signal row was not run at zero input")
    change = (send - send[zero]) / lines.signal_units
    if np.any(np.diff(vc) >= 0) or np.any(np.diff(vcn) <= 0):
        raise WaveError("VC must fall and VCN rise along the front end's path")

    moved_p = [(point[0] - path.vcref, point[2] - lines.spacing) for point in lines.reference if abs(point[1] - path.vcnref) < 1e-6]
    moved_n = [(point[1] - path.vcnref, point[2] - lines.spacing) for point in lines.reference if abs(point[0] - path.vcref) < 1e-6]
    if len(moved_p) != 2 or len(moved_n) != 2:
        raise WaveError("the split needs the reference row with VC moved twice and VCN moved twice")
    gain_p = quadratic(*zip(*moved_p))
    gain_n = quadratic(*zip(*moved_n))

    # Whole change against VC along the path, with VC rising
    along = PchipInterpolator(vc[::-1], change[::-1])
    inputs = path.vin
    reach = SPLIT_REACH * LSB[50]
    levels_p = path.vc
    levels_n = path.vcn
    whole = along(np.clip(levels_p, vc.min(), vc.max()))
    held = np.clip(inputs, -reach, reach)
    held_p = np.interp(held, inputs, levels_p) - path.vcref
    held_n = np.interp(held, inputs, levels_n) - path.vcnref
    part_p = gain_p[0] * held_p + gain_p[1] * held_p ** 2
    part_n = gain_n[0] * held_n + gain_n[1] * held_n ** 2
    small = np.abs(held) < 2 * LSB[50]
    slope_p = gain_p[0] * np.gradient(levels_p, inputs)
    slope_n = gain_n[0] * np.gradient(levels_n, inputs)
    share = np.where(small, slope_p / (slope_p + slope_n), part_p / np.where(small, 1.0, part_p + part_n))
    if np.any(~np.isfinite(share)) or np.any(share < -0.5) or np.any(share > 1.5):
        raise WaveError("the reference row's split of the delay change is not usable")
    return Split(levels_p, share * whole, levels_n, (1 - share) * whole)


def resample(x, y, points=GRID):
    """A uniform table of y against x (x monotonic either way), as (first, step, values)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    keep = np.concatenate(([True], np.diff(x) > 1e-9))
    x, y = x[keep], y[keep]
    grid = np.linspace(x[0], x[-1], points)
    return grid[0], grid[1] - grid[0], np.interp(grid, x, y)


def write(path, corner, transfer, dynamics, lines, latch_offset):
    """The parameter file that model/pundel_model.sv reads, in ns and volts."""
    nominal = lines.nominal
    parts = split(transfer, lines)
    scalars = {
        "step": STEP_NS,
        "launch_delay": lines.launch_delay * NS,
        "clear_time": nominal.clear * NS,
        "capture_time": nominal.capclk * NS,
        "output_time": nominal.dclk * NS,
        "sig_set": (nominal.sig - nominal.send) * NS,
        "sig_clear": lines.sig_clear * NS,
        "send_offset": (nominal.send - lines.signal_units * lines.spacing) * NS,
        "spacing": lines.spacing * NS,
        "units": lines.signal_units,
        "latch_offset": latch_offset * NS,
        "vcref50": transfer[50].vcref,
        "vcnref50": transfer[50].vcnref,
        "vcref200": transfer[200].vcref,
        "vcnref200": transfer[200].vcnref,
    }
    for name, value in scalars.items():
        if not np.isfinite(value):
            raise WaveError(f"the model parameter {name} is not a number")
    tables = {}
    for scale in (200, 50):
        path_ = transfer[scale]
        step = path_.vin[1] - path_.vin[0]
        if not np.allclose(np.diff(path_.vin), step, rtol=1e-6, atol=1e-9):
            raise WaveError(f"the +-{scale} mV transfer is not on a uniform grid")
        tables[f"VC{scale}"] = (path_.vin[0], step, path_.vc)
        tables[f"VCN{scale}"] = (path_.vin[0], step, path_.vcn)
    tables["TAU_VC"] = resample(dynamics.vc, dynamics.tau_vc * NS)
    tables["TAU_VCN"] = resample(dynamics.vcn, dynamics.tau_vcn * NS)
    tables["DEAD_VC"] = resample(dynamics.vc, np.maximum(dynamics.dead_vc, 0.0) * NS)
    tables["DEAD_VCN"] = resample(dynamics.vcn, np.maximum(dynamics.dead_vcn, 0.0) * NS)
    tables["ALPHA"] = resample(parts.vc, parts.alpha * NS)
    tables["BETA"] = resample(parts.vcn, parts.beta * NS)

    lines_out = [f"# PUNDEL model parameters at {corner}, written by pundel.model from the block runs of that corner"]
    lines_out += [f"{name} {value:.9g}" for name, value in scalars.items()]
    lines_out.append("tap_time " + " ".join(f"{value * NS:.9g}" for value in nominal.taps))
    for name, (first, step, values) in tables.items():
        lines_out.append(f"table {name} {first:.9g} {step:.9g} {len(values)}")
        lines_out += [" ".join(f"{value:.9g}" for value in values[index:index + 8]) for index in range(0, len(values), 8)]
    text = "\n".join(lines_out) + "\n"
    with open(path, "w") as handle:
        handle.write(text)
    return scalars

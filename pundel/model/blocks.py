"""Block runs at the sign-off corner that give the model its parameters."""

import dataclasses
import importlib.util
import re
from pathlib import Path

import numpy as np

from .. import post
from ..waves import WaveError, crossings, read, signal
from . import spice

ROOT = spice.ROOT
LSB = {50: 3.125e-3, 200: 12.5e-3}
SHUNT = 0.01                    # sense resistor: Vin = 10 mohm times the valley current
REACH = 0.3                     # the front end's transfer is taken to +-0.3 V on both ranges
VREF = 0.6
TAPS = 31


def line_plan():
    """N_S and the other constants of the array plan, from the generator that draws it."""
    spec = importlib.util.spec_from_file_location("gen_lines", ROOT / "scripts" / "gen_lines.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclasses.dataclass
class Transfer:
    vin: np.ndarray             # input, volts
    vc: np.ndarray
    vcn: np.ndarray
    vcref: float                # at zero input
    vcnref: float


def table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: not a complete table")
    names = [post_name(name) for name in header]
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {missing[0]}")
    return {name: data[:, names.index(name)] for name in columns}


def post_name(name):
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


# Front end, static

def frontend_transfer(folder):
    """VC, VCN and the references against Vin on both ranges, at half-LSB steps."""
    spice.run("bench/model/frontend_dc.sp", folder, "frontend_dc",
              {"step50": LSB[50] / 2 / SHUNT, "step200": LSB[200] / 2 / SHUNT, "reach": REACH / SHUNT})
    found = {}
    for scale in (50, 200):
        columns = table(Path(folder) / f"transfer{scale}.txt", ["vin", "vc", "vcn", "vcref", "vcnref"])
        order = np.argsort(columns["vin"])
        vin = columns["vin"][order]
        if np.any(np.diff(vin) <= 0):
            raise WaveError(f"transfer{scale}: the input does not rise monotonically")
        zero = np.argmin(np.abs(vin))
        if abs(vin[zero]) > 1e-9:
            raise WaveError(f"transfer{scale}: no point at zero input")
        found[scale] = Transfer(vin, columns["vc"][order], columns["vcn"][order],
                                float(columns["vcref"][order][zero]), float(columns["vcnref"][order][zero]))
    return found


# Front end, dynamic

def lines_load(netlist):
    """Varactor gates and wiring of the line array on each bias node, from the cells' netlist.

    Returns {node: (count, width_um, length_um, model, wire_farad)}. Every
    capacitor of the node counts as wiring to ground, whatever its other end.
    """
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+pundel_lines\b(.*?)^\.ends", text)
    if not match:
        raise WaveError(f"{netlist}: no subcircuit pundel_lines")
    body = match.group(1)
    found = {}
    for node in ("VC", "VCN", "VCREF", "VCNREF"):
        devices = re.findall(rf"(?im)^x\S*\s+(\S+)\s+{node}\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\b(.*)$", body)
        varactors = [(model, rest) for drain, source, model, rest in devices if drain == source]
        if not varactors:
            raise WaveError(f"{netlist}: no varactor with its gate on {node}")
        sizes = {(model, re.search(r"\bw=(\S+)u", rest).group(1), re.search(r"\bl=(\S+)u", rest).group(1)) for model, rest in varactors}
        if len(sizes) != 1:
            raise WaveError(f"{netlist}: varactors of several sizes on {node}")
        model, width, length = sizes.pop()
        wire = 0.0
        for value in re.findall(rf"(?im)^c\S*\s+(?:{node}\s+\S+|\S+\s+{node})\s+(\S+)\s*$", body):
            try:
                wire += float(value)
            except ValueError:
                raise WaveError(f"{netlist}: a capacitor on {node} has the value {value}") from None
        found[node] = (len(varactors), float(width), float(length), model, wire)
    return found


def load_subcircuit(load):
    """The static load: half of each node's varactors over a high line node, half over a low one."""
    lines = [".subckt lines_load VC VCN VCREF VCNREF VDD VSS"]
    for node, (count, width, length, model, wire) in load.items():
        well = "VDD" if model.endswith("pmos") else "VSS"
        high, low = count // 2, count - count // 2
        name = node.lower()
        lines.append(f"x{name}high VDD {node} VDD {well} {model} w={high * width:g}u l={length:g}u ng={high}")
        lines.append(f"x{name}low VSS {node} VSS {well} {model} w={low * width:g}u l={length:g}u ng={low}")
        lines.append(f"c{name}wire {node} VSS {wire:.6g}")
    return "\n".join(lines + [".ends lines_load", ""])


# Small steps around these levels (LSB of +-50 mV) set the time constants,
# since each bias node is a resistor into a capacitance that follows its level.
STEP_LEVELS = (-20, -14, -7, 0, 7, 14, 20)
SMALL_STEP = 2
HOLD = 50e-9


@dataclasses.dataclass
class Dynamics:
    vc: np.ndarray              # level of VC, volts
    tau_vc: np.ndarray          # seconds
    dead_vc: np.ndarray         # seconds before the exponential, through the fold's inner nodes
    vcn: np.ndarray
    tau_vcn: np.ndarray
    dead_vcn: np.ndarray


def response(time, value, moment, before, after):
    """A step response as a dead time and a time constant: tau from 63.2 % to 86.5 %, and the dead
    time that puts a single pole's 63.2 % where the response has it."""
    tau = post.time_constant(time, value, moment, before, after)
    sign = 1 if after > before else -1
    passes = crossings(time, sign * value, sign * (before + (1 - np.exp(-1)) * (after - before)))
    passes = passes[passes > moment]
    return passes[0] - moment - tau, tau


def step_schedule(levels=STEP_LEVELS, step=SMALL_STEP, hold=HOLD, lsb=LSB[50]):
    """(time, input) breakpoints: each level, then a small step up and back; and the moments of the small steps."""
    points, moments = [(0.0, levels[0] * lsb)], []
    now = hold
    for level in levels:
        for value, small in ((level, False), (level + step, True), (level, True)):
            points += [(now, points[-1][1]), (now + 0.1e-9, value * lsb)]
            if small:
                moments.append(now)
            now += hold
    points.append((now, points[-1][1]))
    return points, moments, now


def frontend_steps(folder, load):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "load.spice").write_text(load_subcircuit(load))
    points, moments, tstop = step_schedule()
    current = " ".join(f"{time:.5e} {-value / SHUNT:.6g}" for time, value in points)
    vdd = float(spice.setting("VDD"))
    (folder / "input.spice").write_text(f"ivalley hot 0 pwl({current})\nvrngsrc rngsrc 0 {vdd:g}\n")
    spice.run("bench/model/frontend_step.sp", folder, "frontend_step", {"tmax": "200p", "tstop": f"{tstop:.6e}"})
    waves = read(folder / "steps.txt")
    time = waves["time"]
    tables = {}
    for name in ("vc", "vcn"):
        value = signal(waves, name)
        found = []
        for moment in moments:
            before = np.interp(moment - 1e-9, time, value)
            after = np.interp(moment + HOLD - 1e-9, time, value)
            if abs(after - before) < 1e-3:
                raise WaveError(f"frontend_step: {name.upper()} does not move on the step at {moment * 1e9:.1f} ns")
            found.append(((before + after) / 2, *reversed(response(time, value, moment, before, after))))
        found = np.array(sorted(found))
        tables[name] = (found[:, 0], found[:, 1], found[:, 2])
    return Dynamics(*tables["vc"], *tables["vcn"])


# Line array

@dataclasses.dataclass
class Launch:
    launch: float               # LAUNCH's rising edge
    taps: np.ndarray            # latch clocks, tap 1 first
    send: float                 # end of the signal row
    sig: float                  # SIG at the comparator inputs, or nan where the clear came first
    clear: float                # CLR
    done: float
    capclk: float
    dclk: float


def launches(waves, vdd, count):
    """The first `count` launches of a sweep run and the edges that belong to each."""
    time = waves["time"]
    half = vdd / 2

    def edges(name, level=half, rising=True):
        found = crossings(time, signal(waves, name), level, rising)
        if len(found) < count:
            raise WaveError(f"lines_sweep: {name.upper()} rose {len(found)} times, fewer than the {count} launches")
        return found[:count]

    clock, launch, send, clear = edges("clk"), edges("launch"), edges("send"), edges("clr")
    done, capclk = edges("done"), edges("capclk")
    dclk = crossings(time, signal(waves, "dclk"), half, rising=False)
    taps = np.array([edges(f"tap{k}") for k in range(1, TAPS + 1)]).T
    sig_edges = crossings(time, signal(waves, "sig"), VREF)
    found = []
    for index in range(count):
        near = sig_edges[(sig_edges > send[index]) & (sig_edges < send[index] + 2e-9)]
        after = dclk[dclk > done[index]]
        found.append(Launch(launch[index], taps[index], send[index], near[0] if len(near) else np.nan,
                            clear[index], done[index], capclk[index], after[0] if len(after) else np.nan))
    return clock[:count], found


def clock_source(moments, vdd, high=5e-9):
    """A PWL clock with 50 ps edges rising at the given moments."""
    points = [(0.0, 0.0)]
    for moment in moments:
        points += [(moment, 0.0), (moment + 50e-12, vdd), (moment + high, vdd), (moment + high + 50e-12, 0.0)]
    return "vclock clksrc 0 pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")\n"


def held_source(name, node, changes, ramp=0.2e-9):
    """A PWL source that holds each value from its moment on: changes is [(moment, value)], first at 0."""
    points = [(0.0, changes[0][1])]
    for moment, value in changes[1:]:
        points += [(moment, points[-1][1]), (moment + ramp, value)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.6e} {value:.7g}" for time, value in points) + ")\n"


FIRST = 1e-9                    # first clock edge
PRE_RUN = 28e-9                 # long enough for one conversion's capture clock at the slowest crossed corner

# Signal row on the front end's path (input in LSB of +-50 mV), reference row
# at the zero-input biases or with one of its biases moved to the level of
# that input, which splits the delay change between VC and VCN.
SWEEP = [(0, None), (-24, ("vc", -24)), (24, ("vc", 24)), (-12, ("vcn", -24)), (12, ("vcn", 24)),
         (-18, None), (18, None), (-6, None), (6, None), (-64, None), (64, None)]


@dataclasses.dataclass
class Lines:
    launch_delay: float         # CLK pin to LAUNCH
    nominal: Launch             # every edge relative to LAUNCH, both rows at the zero-input biases
    spacing: float              # mean tap spacing there
    signal_units: int
    sig_clear: float            # SIG's fall after CLR
    diagonal: list              # (input V, VC, VCN, SEND - LAUNCH), signal row on the front end's path
    reference: list             # (VC, VCN, mean tap spacing), reference row


def relative(item):
    return Launch(0.0, item.taps - item.launch, item.send - item.launch, item.sig - item.launch, item.clear - item.launch,
                  item.done - item.launch, item.capclk - item.launch, item.dclk - item.launch)


def lines_sweep(folder, transfer):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(spice.setting("VDD"))
    path = transfer[50]
    vcref, vcnref = path.vcref, path.vcnref

    # One launch at the zero-input biases
    sources = clock_source([FIRST], vdd)
    sources += held_source("vbc", "vc", [(0.0, vcref)]) + held_source("vbn", "vcn", [(0.0, vcnref)])
    sources += held_source("vbr", "vcref", [(0.0, vcref)]) + held_source("vbnr", "vcnref", [(0.0, vcnref)])
    (folder / "sources.spice").write_text(sources)
    spice.run("bench/model/lines_sweep.sp", folder, "lines_nominal", {"tmax": "39.7p", "tstop": f"{FIRST + PRE_RUN:.6e}"})
    waves = read(folder / "sweep.txt")
    clock, found = launches(waves, vdd, 1)
    nominal = relative(found[0])
    if not np.isfinite(nominal.sig) or not np.isfinite(nominal.dclk):
        raise WaveError("lines_nominal: SIG or DCLK did not follow the launch")
    spacing = float(np.mean(np.diff(nominal.taps)))
    units = line_plan().SIGNAL_UNITS

    # Sweep: the signal row's biases change just before each launch, once the
    # last signal edge is out, and the reference row's while the edge is still
    # in its first half. A launch below zero input is given the nominal flight
    # and one above it 1.25 units a LSB, which holds for any gain up to 1.25.
    # After a launch whose taps are read, the next change waits for tap 31
    # with a reference row 35 % slower than nominal.
    def level(value, name):
        return float(np.interp(value * LSB[50], path.vin, getattr(path, name)))

    lag = found[0].launch - FIRST
    moments, signal_changes, reference_changes = [], [], []
    now = FIRST
    for index, (value, moved) in enumerate(SWEEP):
        bias = (level(value, "vc"), level(value, "vcn"))
        reference = (vcref, vcnref)
        if moved is not None:
            name, where = moved
            reference = (level(where, "vc"), vcnref) if name == "vc" else (vcref, level(where, "vcn"))
        moments.append(now)
        signal_changes.append((0.0 if index == 0 else now + lag - 0.5e-9, bias))
        reference_changes.append((0.0 if index == 0 else now + lag + 0.5 * nominal.taps[0], reference))
        late = nominal.send + 1.25 * min(max(value, 0), 40) * spacing
        wait = late + 0.6e-9
        if moved is not None:
            wait = max(wait, 1.35 * nominal.taps[-1] - 0.5 * nominal.taps[0] + 0.3e-9)
        now += wait
    tstop = moments[-1] + max(wait, lag + 1.1 * nominal.capclk) + 0.3e-9
    sources = clock_source(moments, vdd)
    for name, node, changes, column in (("vbc", "vc", signal_changes, 0), ("vbn", "vcn", signal_changes, 1),
                                        ("vbr", "vcref", reference_changes, 0), ("vbnr", "vcnref", reference_changes, 1)):
        sources += held_source(name, node, [(moment, bias[column]) for moment, bias in changes])
    (folder / "sources.spice").write_text(sources)
    spice.run("bench/model/lines_sweep.sp", folder, "lines_sweep", {"tmax": "39.7p", "tstop": f"{tstop:.6e}"})
    waves = read(folder / "sweep.txt")
    clock, found = launches(waves, vdd, len(SWEEP))

    # Each launch must have run on its own biases
    diagonal, reference = [], []
    for index, ((value, moved), item) in enumerate(zip(SWEEP, found)):
        following = signal_changes[index + 1][0] if index + 1 < len(SWEEP) else np.inf
        if item.send > following:
            raise WaveError(f"lines_sweep: launch {index + 1} reached SEND after the signal row's next bias change")
        if moved is not None:
            if index + 1 < len(SWEEP) and item.taps[-1] > reference_changes[index + 1][0]:
                raise WaveError(f"lines_sweep: launch {index + 1} reached tap 31 after the reference row's next bias change")
            if item.taps[0] < reference_changes[index][0] + 2e-9:
                raise WaveError(f"lines_sweep: launch {index + 1} reached tap 1 within 2 ns of its reference biases")
        bias = signal_changes[index][1]
        diagonal.append((value * LSB[50], bias[0], bias[1], item.send - item.launch))
        if moved is not None:
            held = reference_changes[index][1]
            reference.append((held[0], held[1], float(np.mean(np.diff(item.taps)))))
    launch_delay = float(np.mean([item.launch - edge for item, edge in zip(found, clock)]))
    falls = crossings(waves["time"], signal(waves, "sig"), VREF, rising=False)
    clears = [falls[(falls > item.clear) & (falls < item.clear + 1.5e-9)] - item.clear for item in found]
    clears = [delay[0] for delay in clears if len(delay)]
    if len(clears) < 3:
        raise WaveError("lines_sweep: CLR cleared SIG fewer than three times")
    return Lines(launch_delay, nominal, spacing, units, float(np.median(clears)), diagonal, reference)

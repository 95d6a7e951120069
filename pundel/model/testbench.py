"""cocotb testbench of the real-number model: clock, reset and input from a job file, codes out.

Runs inside Icarus; pundel.model.simulate writes the job and reads the result.
"""

import json
import os

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from .stimulus import waveform


async def clock(dut, first, period, count):
    dut.CLK.value = 0
    await Timer(first, unit="ns")
    for _ in range(count):
        dut.CLK.value = 1
        await Timer(period / 2, unit="ns")
        dut.CLK.value = 0
        await Timer(period / 2, unit="ns")


async def drive(dut, signal, grid, stop):
    """VIN every `grid` ns, each value taken at the middle of its interval, so the steps lag by nothing."""
    now = 0.0
    while now < stop:
        dut.VIN.value = float(signal(now + grid / 2))
        await Timer(grid, unit="ns")
        now += grid


async def captures(dut, found):
    while True:
        await RisingEdge(dut.CAPCLK)
        await Timer(1, unit="ps")
        found.append({"time": cocotb.utils.get_sim_time("ns"), "arrival": float(dut.arrival.value),
                      "bits": int(dut.T.value)})


async def outputs(dut, found, codes):
    """D at each rising DCLK, which holds the conversion captured two capture edges before."""
    while True:
        await RisingEdge(dut.DCLK)
        if len(found) >= 2:
            value = dut.D.value
            codes[len(found) - 2] = int(value) if value.is_resolvable else -1


@cocotb.test()
async def run(dut):
    with open(os.environ["PUNDEL_MODEL_JOB"]) as handle:
        job = json.load(handle)
    signal = waveform(job["input"])
    first, period, count = job["first_ns"], job["period_ns"], job["conversions"]
    stop = round(first + (count + 3) * period + job.get("tail_ns", 0.0), 3)
    dut.RNG.value = int(job.get("rng", 1))
    dut.RST_N.value = 0
    dut.VIN.value = float(signal(0.0))
    found, codes = [], {}
    cocotb.start_soon(clock(dut, first, period, count + 3))
    cocotb.start_soon(drive(dut, signal, job.get("grid_ns", 1.0), stop))
    cocotb.start_soon(captures(dut, found))
    cocotb.start_soon(outputs(dut, found, codes))
    await Timer(2, unit="ns")
    dut.RST_N.value = 1
    await Timer(stop, unit="ns")
    result = {"captures": found, "codes": {str(index): value for index, value in codes.items()}}
    with open(job["output"], "w") as handle:
        json.dump(result, handle)
    assert len(found) >= count, f"the model captured {len(found)} conversions, fewer than the {count} clocked"
    assert np.all(np.isfinite([item["arrival"] for item in found[:count]]))

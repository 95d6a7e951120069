"""Runs of the real-number model in Icarus under cocotb: one input and clock per run, codes back."""

import dataclasses
import json
from pathlib import Path

import numpy as np

from ..waves import WaveError
from . import spice

ROOT = spice.ROOT
SOURCES = [ROOT / "model" / "pundel_model.sv", ROOT / "rtl" / "pundel_encoder.sv"]


@dataclasses.dataclass
class Record:
    arrival: np.ndarray         # SIG against tap 16 in tap spacings, one a conversion
    bits: np.ndarray            # latch bits, one integer a conversion
    codes: np.ndarray           # D of each conversion, -1 where unknown or not yet read


def runner(folder):
    """The Icarus image of the model and the encoder RTL."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise WaveError("cocotb is not installed") from None
    built = get_runner("icarus")
    built.build(sources=SOURCES, hdl_toplevel="pundel_model", build_dir=Path(folder) / "image",
                timescale=("1ns", "1ps"), build_args=["-g2012"], always=True, log_file=Path(folder) / "image.log")
    built.image_folder = Path(folder) / "image"
    return built


def convert(image, folder, name, parameters, stimulus, conversions, first_ns=0.5, period_ns=10.0, jitter=0.0, seed=1, rng=1):
    """Run the model on an input and return what each of `conversions` conversions gave."""
    from cocotb_tools.runner import get_results

    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "result.json"
    output.unlink(missing_ok=True)
    # With jitter the model delays every launch by ten sigma, and the run waits for it.
    job = {"input": stimulus, "conversions": conversions, "first_ns": first_ns, "period_ns": period_ns,
           "rng": rng, "output": str(output), "tail_ns": 10 * jitter * 1e9}
    (folder / "job.json").write_text(json.dumps(job))
    try:
        results = image.test(test_module="pundel.model.testbench", hdl_toplevel="pundel_model",
                             build_dir=image.image_folder, test_dir=folder,
                             plusargs=[f"+pundel_params={parameters}", f"+pundel_jitter_fs={int(round(jitter * 1e15))}",
                                       f"+pundel_seed={seed}"],
                             extra_env={"PUNDEL_MODEL_JOB": str(folder / "job.json"), "PYTHONPATH": str(ROOT),
                                        "COCOTB_RANDOM_SEED": str(seed)},
                             results_xml=str(folder / "results.xml"), log_file=folder / "run.log")
        tests, failed = get_results(Path(results))
    except RuntimeError:
        raise WaveError(f"model run {name} failed; see {folder / 'run.log'}") from None
    if tests != 1 or failed or not output.is_file():
        raise WaveError(f"model run {name} failed; see {folder / 'run.log'}")
    found = json.loads(output.read_text())
    captures = found["captures"][:conversions]
    if len(captures) < conversions:
        raise WaveError(f"model run {name} captured {len(captures)} of {conversions} conversions")
    codes = np.full(conversions, -1)
    for index, value in found["codes"].items():
        if int(index) < conversions:
            codes[int(index)] = value
    return Record(np.array([item["arrival"] for item in captures]), np.array([item["bits"] for item in captures]), codes)


"""Block runs of the model: a committed deck under the corner's header and cells, run by ngspice."""

import os
import re
import subprocess
from pathlib import Path

from ..waves import WaveError

ROOT = Path(__file__).resolve().parents[2]


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise WaveError(f"SIGNOFF_{name} is not set; the model's block runs need the sign-off tool's corner")
    return value


def compose(deck, parameters=None):
    """The text of a run: the corner's header, the cells, the deck's parameters and the deck."""
    header = Path(setting("HEADER"))
    netlist = Path(setting("NETLIST"))
    for path in (header, netlist, ROOT / deck):
        if not path.is_file():
            raise WaveError(f"{path}: no such file")
    body = (ROOT / deck).read_text()
    # The cells come from the sign-off tool's netlist, so a deck's own copies of them are dropped.
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    body = re.sub(r"(?im)^\.include\s+ip/(\w+)\.spice\s*$", lambda match: "" if match[1].lower() in cells else match[0], body)
    title, _, rest = body.partition("\n")
    lines = [title, header.read_text(), f".include {netlist}"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [f".csparam {name}={{{name}}}" for name in (parameters or {})]
    return "\n".join(lines + [rest])


def run(deck, folder, name, parameters=None, minutes=30):
    """Run one deck in the folder, where it writes its tables; the log's figures as {name: value}.

    ngspice's own errors, a failed measure or a run cut short fail the block
    run, because a model fitted to them would not be this circuit's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, parameters))
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except FileNotFoundError:
        raise WaveError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise WaveError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    return check(text, name, done.returncode)


def check(text, name, returncode=0):
    """Figures printed as 'name = value', after refusing a log with ngspice's errors in it."""
    problems = re.findall(r"(?im)^(?:error|fatal)\b.*$", text)
    problems += re.findall(r"(?im)^.*(?:timestep too small|measure.*failed|no such vector).*$", text)
    if returncode != 0 or problems:
        reason = problems[0] if problems else f"exit status {returncode}"
        raise WaveError(f"{name}: {reason.strip()}")
    figures = {}
    for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$", text):
        figures[key] = float(value)
    return figures


def effort(text):
    """Total iterations and analysis seconds that ngspice's rusage printed, summed over its analyses."""
    iterations = sum(int(value) for value in re.findall(r"(?m)^Total iterations = (\d+)", text))
    seconds = sum(float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\) = ([\d.eE+-]+)", text))
    return iterations, seconds

"""Encoder RTL, its d_cosim wrapper and its synthesized cell netlist."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "pundel_encoder.sv"
TESTBENCH = ROOT / "bench" / "logic" / "encoder_tb.sv"
COSIM_WRAPPER = ROOT / "bench" / "lib" / "encoder_cosim.sv"
COSIM_SPICE = ROOT / "bench" / "lib" / "encoder.spice"
BUILT_NETLIST = ROOT / "build" / "pundel_encoder_cells.spice"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{STDCELL}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

PORTS = ["VDD", "VSS", "CAPCLK", "RST_N"] + [f"T{k}" for k in range(1, 32)] + [f"D{k}" for k in range(5)]
# every check of a complete run; fewer means the testbench stopped early
TESTBENCH_CHECKS = 1217


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def pdk_root():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


def run(command, cwd, timeout=300):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    assert done.returncode == 0, f"{' '.join(map(str, command))} failed:\n{done.stdout}\n{done.stderr}"
    return done.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+\d.eE]+)\s*$", text)}


def run_testbench(sources, folder):
    image = folder / "encoder_tb.vvp"
    run([tool("iverilog"), "-g2012", "-s", "encoder_tb", "-o", image, TESTBENCH, *sources], folder)
    output = run([tool("vvp"), "-n", image], folder)
    found = figures(output)
    for name in ("checks", "failures", "unknown_outputs"):
        assert name in found, f"the testbench printed no {name}:\n{output}"
    return found, output


def test_rtl_known_answers(tmp_path):
    found, output = run_testbench([RTL], tmp_path)
    assert found["checks"] == TESTBENCH_CHECKS, output
    assert found["unknown_outputs"] == 0, output
    assert found["failures"] == 0, output


def cosim_deck(codes):
    """Deck with the encoder in d_cosim, one code a 10 ns cycle from 27 ns on."""
    lines = ["* encoder by d_cosim", ".param vdd=1.2", ".include encoder.spice",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vclk clock_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)", "rclk clock_source capclk 100",
             "vrst reset_source 0 pwl(0 0 5n 0 5.05n {vdd})", "rrst reset_source rst_n 100"]
    for k in range(1, 32):
        points, level = "0 0", 0
        for cycle, code in enumerate(codes):
            start = 27 + 10 * cycle
            bit = int(k <= code)
            points += f" {start}n {level * 1.2} {start + 0.05:.2f}n {bit * 1.2}"
            level = bit
        lines += [f"vt{k} t_source{k} 0 pwl({points})", f"rt{k} t_source{k} t{k} 100"]
    lines.append("xencoder vdd vss capclk rst_n " + " ".join(f"t{k}" for k in range(1, 32))
                 + " d0 d1 d2 d3 d4 pundel_encoder_cosim")
    lines += [f"cload{bit} d{bit} vss 10f" for bit in range(5)]
    lines += [".control", f"tran 10p {37 + 10 * len(codes)}n 0 20p",
              "let code = (d4*16 + d3*8 + d2*4 + d1*2 + d0)/1.2"]
    lines += [f"meas tran code{cycle} find code at={47 + 10 * cycle}n" for cycle in range(len(codes))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_cosim_in_ngspice(tmp_path):
    image = tmp_path / "encoder_cosim.vvp"
    run([tool("iverilog"), "-g2012", "-s", "pundel_encoder_cosim", "-o", image, COSIM_WRAPPER, RTL], tmp_path)

    # ngspice lowers the case of the path, so it stays relative here.
    text = COSIM_SPICE.read_text()
    assert '"$ROOT/build/encoder_cosim.vvp"' in text
    (tmp_path / "encoder.spice").write_text(text.replace("$ROOT/build/encoder_cosim.vvp", "./encoder_cosim.vvp"))
    codes = [0, 31, 16, 1, 30, 5, 17]
    (tmp_path / "cosim.sp").write_text(cosim_deck(codes))
    output = run([tool("ngspice"), "-b", "cosim.sp"], tmp_path, timeout=120)
    found = figures(output)
    assert [found.get(f"code{cycle}") for cycle in range(len(codes))] == codes, output


@pytest.fixture(scope="module")
def synthesized(tmp_path_factory):
    """Synthesize the current RTL in a scratch tree laid out like the project."""
    folder = tmp_path_factory.mktemp("synth")
    liberty = pdk_root() / LIBERTY
    assert liberty.is_file(), f"no Liberty at {liberty}"
    (folder / "rtl").symlink_to(ROOT / "rtl")
    (folder / "build" / "encoder").mkdir(parents=True)
    (folder / "build" / "encoder" / "stdcell_typ.lib").symlink_to(liberty)
    command = [tool("yosys"), "-q", "-l", "build/encoder/synth.log", "-s", ROOT / "scripts" / "synth_encoder.ys"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, TMPDIR="/tmp"))
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "build" / "pundel_encoder_cells.spice"
    run(["python3", ROOT / "scripts" / "cells_netlist.py", "build/encoder/pundel_encoder_synth.json", netlist], folder)
    return folder


def kit_cells():
    text = (pdk_root() / STDCELL / "spice" / "sg13g2_stdcell.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    return {words[1]: len(words) - 2 for words in (line.split() for line in text.splitlines())
            if words and words[0].lower() == ".subckt"}


def check_netlist(path):
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    assert lines[0].startswith("* Generated by scripts/cells_netlist.py"), lines[0]
    subcircuits = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subcircuits) == 1
    assert subcircuits[0][1] == "pundel_encoder_cells"
    assert subcircuits[0][2:] == PORTS

    cells = kit_cells()
    instances = [line.split() for line in lines if line[:1].lower() == "x"]
    assert instances, "no cells"
    used_nodes = set()
    for words in instances:
        kind = words[-1]
        assert kind.startswith("sg13g2_") and kind in cells, f"{kind} is no sg13g2 cell"
        assert not re.match(r"sg13g2_(fill|decap|antenna)", kind), f"{kind} has no place in this netlist"
        assert len(words) - 2 == cells[kind], f"{words[0]} has {len(words) - 2} pins, {kind} has {cells[kind]}"
        used_nodes.update(words[1:-1])
    missing = [port for port in PORTS if port not in used_nodes]
    assert not missing, f"ports connected to no cell: {missing}"
    other = [line for line in lines if line.strip() and line[0] not in "*x" and not line.lower().startswith((".subckt", ".ends"))]
    assert not other, f"lines other than cells: {other[:3]}"
    return len(instances)


def test_synthesized_netlist(synthesized):
    count = check_netlist(synthesized / "build" / "pundel_encoder_cells.spice")
    text = (synthesized / "build" / "pundel_encoder_cells.spice").read_text()
    flops = len(re.findall(r"(?m)^x.* sg13g2_dfrbpq_1$", text))
    assert flops == 38, "2 synchronizer, 31 input and 5 output flip-flops"
    assert count > flops


def test_built_netlist():
    assert BUILT_NETLIST.exists(), "build/pundel_encoder_cells.spice is not built: run make encoder first"
    check_netlist(BUILT_NETLIST)


def test_gate_level_known_answers(synthesized, tmp_path):
    # Icarus cannot parse the kit's ifnone edge paths, and only timing hangs on them.
    models = pdk_root() / STDCELL / "verilog"
    cells = tmp_path / "sg13g2_stdcell.v"
    cells.write_text(re.sub(r"(?m)^\s*ifnone\s*$", "", (models / "sg13g2_stdcell.v").read_text()))
    netlist = synthesized / "build" / "encoder" / "pundel_encoder_synth.v"
    found, output = run_testbench([netlist, cells, models / "sg13g2_udp.v"], tmp_path)
    assert found["checks"] == TESTBENCH_CHECKS, output
    assert found["unknown_outputs"] == 0, output
    assert found["failures"] == 0, output

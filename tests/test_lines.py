import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_lines  # noqa: E402


def test_committed_netlist_is_the_generators():
    assert (ROOT / "ip" / "pundel_lines.spice").read_text() == gen_lines.netlist()


def instances(text):
    return re.findall(r"(?m)^(x\S+) (\S+) (\S+) (?:\S+ )*(pundel_lines_\w+)$", text)


def taps(text, prefix):
    return {name: int(node[1:]) for _, node, name, kind in instances(text) if kind == "pundel_lines_tap" and node.startswith(prefix)}


def test_taps_in_order_one_unit_apart():
    found = taps(gen_lines.netlist(signal_units=80), "r")
    units = [found[f"TAP{k}"] for k in range(1, 32)]
    assert units == list(range(units[0], units[0] + 31))
    assert found["TAP16"] == 80 + gen_lines.TAP_SHIFT


def test_clear_and_done_around_the_taps():
    found = taps(gen_lines.netlist(signal_units=80), "r")
    assert found["CLR"] == 80 - gen_lines.CLEAR_BEFORE
    assert found["DONE"] == found["TAP31"] + gen_lines.DONE_AFTER


def test_signal_line_loads_match_the_reference_line():
    text = gen_lines.netlist(signal_units=80)
    reference = {unit for unit in taps(text, "r").values() if unit <= 81}
    assert set(taps(text, "s").values()) == reference


def test_signal_units_set_the_signal_end():
    text = gen_lines.netlist(signal_units=80)
    assert taps(text, "s")["SEND"] == 80
    assert len(re.findall(r"(?m)^xs\d+ \S+ s\d+ VC VCN VDD VSS pundel_lines_unit$", text)) == 82


def test_both_lines_share_one_unit_and_their_own_biases():
    text = gen_lines.netlist(signal_units=80)
    signal = re.findall(r"(?m)^xs\d+ \S+ \S+ (\S+ \S+) VDD VSS pundel_lines_unit$", text)
    reference = re.findall(r"(?m)^xr\d+ \S+ \S+ (\S+ \S+) VDD VSS pundel_lines_unit$", text)
    assert set(signal) == {"VC VCN"} and set(reference) == {"VCREF VCNREF"}


def test_plan_puts_unit_k_of_both_lines_in_column_k():
    for column, item in enumerate(gen_lines.plan(signal_units=80)):
        for row in ("signal", "reference"):
            if item[row] and item[row][0] == "unit":
                assert item[row][1] == column
    ends = gen_lines.plan(signal_units=80)
    assert ends[0]["signal"] == ("dummy", None) and ends[0]["reference"] == ("dummy", None)
    assert ends[-1]["reference"] == ("dummy", None)

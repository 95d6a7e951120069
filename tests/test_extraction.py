import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import correct_extraction  # noqa: E402

NETLIST = """* pundel_lines, extracted by Magic
.subckt pundel_lines VDD VSS VC
X0 xs1_m a VDD VDD sg13_lv_pmos ad=0.238p pd=2.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X1 xs1_m VC xs1_m VDD sg13_lv_pmos ad=0.544p pd=3.88u as=1.547p ps=17.46u w=1.6u l=0.5u pre_layout=0
X2 s1 VCN s1 VSS sg13_lv_nmos ad=0.272p pd=2.28u as=1.53p ps=16.9u w=0.8u l=1u pre_layout=0
C0 xs1_m VDD 0.46f
.ends pundel_lines
"""


def test_varactors_get_their_drawn_junctions():
    text, changed = correct_extraction.correct(NETLIST)
    assert changed == 2
    lines = text.splitlines()
    assert lines[3] == "X1 xs1_m VC xs1_m VDD sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.5u pre_layout=0"
    assert lines[4] == "X2 s1 VCN s1 VSS sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=1u pre_layout=0"


def test_other_lines_are_kept():
    text, _ = correct_extraction.correct(NETLIST)
    for line in NETLIST.splitlines():
        if not line.startswith(("X1 ", "X2 ")):
            assert line in text.splitlines()


def test_a_netlist_without_varactors_fails():
    with pytest.raises(correct_extraction.ExtractionError):
        correct_extraction.correct(NETLIST.replace("X1 xs1_m VC xs1_m", "X1 xs1_m VC xs1_q").replace("X2 s1 VCN s1", "X2 s1 VCN s2"))


@pytest.mark.parametrize("text", ["", "X1 a b a c sg13_lv_pmos w=1u l=1u\n", NETLIST.replace(" as=1.547p", ""),
                                  NETLIST.replace("w=1.6u", "w=1.6u ng=2")])
def test_garbled_netlists_fail(text):
    with pytest.raises(correct_extraction.ExtractionError):
        correct_extraction.correct(text)


def test_missing_file_fails(tmp_path):
    assert correct_extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

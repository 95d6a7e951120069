"""Figures of the OpenROAD flow from report excerpts in tests/cases/flow."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pundel import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace(" slow", " corner").replace(" fast", " slow").replace(" corner", " fast")


def test_timing_known_answers():
    found = flow.timing(case("timing.rpt"))
    assert found["period_ns"] == 10.0
    assert found["setup_slack_slow_ns"] == 0.412
    assert found["setup_slack_fast_ns"] == -0.215
    assert found["setup_slack_ns"] == -0.215
    assert found["hold_slack_slow_ns"] == 0.081
    assert found["hold_slack_fast_ns"] == 0.123
    assert found["hold_slack_ns"] == 0.081


def test_timing_corners_swapped():
    # The worst setup is now at slow and the worst hold at fast.
    found = flow.timing(swap_corners(case("timing.rpt")))
    assert found["setup_slack_slow_ns"] == -0.215
    assert found["setup_slack_fast_ns"] == 0.412
    assert found["setup_slack_ns"] == -0.215
    assert found["hold_slack_slow_ns"] == 0.123
    assert found["hold_slack_fast_ns"] == 0.081
    assert found["hold_slack_ns"] == 0.081


def test_period_is_read():
    text = case("timing.rpt").replace("CAPCLK                   10.00        0.00      5.00",
                                      "CAPCLK                   12.50        0.00      6.25")
    assert flow.timing(text)["period_ns"] == 12.5


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("== hold fast", "== hold typ"),
    lambda text: text.replace("CAPCLK                                  0.123", "CAPCLK                                  INF"),
    lambda text: text.replace("CAPCLK                   10.00", "SYSCLK                   10.00"),
    lambda text: text.replace("== check_setup\n", "== check_setup\nWarning: There are 3 unclocked register/latch pins.\n"),
    lambda text: text.replace("== setup fast\nGroup                                   Slack\n"
                              "---------------------------------------------\n"
                              "asynchronous                            9.328\n"
                              "CAPCLK                                 -0.215\n"
                              "path delay                              9.845\n", "== setup fast\n"),
    lambda text: text + "== clocks\n",
], ids=["missing corner", "unparsed slack", "no CAPCLK", "check_setup", "empty table", "section twice"])
def test_timing_refuses(broken):
    with pytest.raises(flow.FlowError):
        flow.timing(broken(case("timing.rpt")))


def test_router_known_answers():
    log = case("5_2_route.log")
    assert flow.router_violations(log, case("5_route_drc.rpt")) == 2
    assert flow.antenna_violations(log) == 1
    clean = log.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.router_violations(clean, "") == 0


@pytest.mark.parametrize("log, report", [
    (lambda text: text.replace("DRT-0199", "DRT-0000"), lambda text: text),
    (lambda text: text.replace("Number of violations = 2.", "Number of violations = 0."), lambda text: text),
    (lambda text: text, lambda text: text.replace("    srcs: net:T[7] \n", "")),
    (lambda text: text, lambda text: text.replace("on Layer Metal2\n", "Metal2\n", 1)),
], ids=["no count", "count against report", "two lines", "unparsed box"])
def test_router_refuses(log, report):
    with pytest.raises(flow.FlowError):
        flow.router_violations(log(case("5_2_route.log")), report(case("5_route_drc.rpt")))


def test_antenna_refuses():
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(case("5_2_route.log").replace("ANT-0002", "ANT-0000"))


def test_deck_known_answers():
    assert flow.deck_violations(case("6_drc.lyrdb")) == (3, 1)


@pytest.mark.parametrize("broken", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace("<category>'V1.b'</category>", "<category>'V9.z'</category>"),
    lambda text: text.replace("<top-cell>pundel_encoder</top-cell>", "<top-cell>other</top-cell>"),
    lambda text: text.replace("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
    lambda text: text.replace(" <items>", " <list>").replace(" </items>", " </list>"),
], ids=["cut short", "unknown rule", "other cell", "multiplicity", "no items"])
def test_deck_refuses(broken):
    with pytest.raises(flow.FlowError):
        flow.deck_violations(broken(case("6_drc.lyrdb")))


def work_folder(path):
    stage = flow.STAGE
    shutil.copy(CASES / "timing.rpt", path / "timing.rpt")
    (path / "logs" / stage).mkdir(parents=True)
    (path / "reports" / stage).mkdir(parents=True)
    shutil.copy(CASES / "5_2_route.log", path / "logs" / stage)
    shutil.copy(CASES / "5_route_drc.rpt", path / "reports" / stage)
    shutil.copy(CASES / "6_drc.lyrdb", path / "reports" / stage)
    return path


def run(folder):
    return subprocess.run([sys.executable, "-m", "pundel.flow", folder], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    done = run(work_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert found["period_ns"] == 10
    assert found["setup_slack_ns"] == -0.215
    assert found["hold_slack_ns"] == 0.081
    assert found["violations"] == 6
    assert found["density_violations"] == 1


@pytest.mark.parametrize("report", ["timing.rpt", "reports/ihp-sg13g2/pundel_encoder/base/6_drc.lyrdb",
                                    "logs/ihp-sg13g2/pundel_encoder/base/5_2_route.log"])
def test_command_fails_without_a_report(tmp_path, report):
    folder = work_folder(tmp_path)
    (folder / report).unlink()
    done = run(folder)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "violations =" not in done.stdout


def test_command_fails_on_garbled_timing(tmp_path):
    folder = work_folder(tmp_path)
    text = (folder / "timing.rpt").read_text()
    (folder / "timing.rpt").write_text(text.replace("0.412", "0.41.2"))
    done = run(folder)
    assert done.returncode != 0
    assert done.stdout == ""

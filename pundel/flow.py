"""Figures of the encoder's run through the stock OpenROAD flow.

    python3 -m pundel.flow FOLDER

FOLDER is the work folder of flow/run.sh. The timing comes from timing.rpt,
which flow/report.tcl writes, and the violations from the router's log and
report and from the kit's KLayout DRC deck.
"""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CLOCK = "CAPCLK"
STAGE = Path("ihp-sg13g2") / "pundel_encoder" / "base"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


def sections(text):
    """Sections of timing.rpt by their '== NAME' headers; each must appear once."""
    found = {}
    name = None
    for line in text.splitlines():
        header = re.match(r"^== (.+?)\s*$", line)
        if header:
            name = header.group(1)
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise FlowError(f"no section '{name}' in the timing report")
    return parts[name]


def table_rows(text, columns):
    """Rows below the dashed line of an OpenSTA table, each split into a name and `columns` numbers."""
    lines = [line for line in text.splitlines() if line.strip()]
    rule = next((index for index, line in enumerate(lines) if re.fullmatch(r"-{10,}", line.strip())), None)
    if rule is None:
        raise FlowError(f"no table in:\n{text}")
    pattern = re.compile(r"^\s*(\S(?:.*?\S)?)" + rf"\s+({NUMBER})" * columns + r"\s*$")
    rows = []
    for line in lines[rule + 1:]:
        match = pattern.match(line)
        if not match:
            raise FlowError(f"unparsed line in a table: {line!r}")
        rows.append((match.group(1), [float(value) for value in match.groups()[1:]]))
    if not rows:
        raise FlowError(f"empty table in:\n{text}")
    return rows


def clock_period(text, clock=CLOCK):
    """Period of one clock from report_clock_properties."""
    periods = {name: values[0] for name, values in table_rows(text, 3)}
    if clock not in periods:
        raise FlowError(f"no clock {clock} among {sorted(periods)}")
    return periods[clock]


def worst_slack(text):
    """Least slack over the path groups of report_checks -format slack_only."""
    return min(values[0] for _, values in table_rows(text, 1))


def timing(text):
    parts = sections(text)
    leftover = section(parts, "check_setup").strip()
    if leftover:
        raise FlowError(f"check_setup found problems:\n{leftover}")
    figures = {"period_ns": clock_period(section(parts, "clocks"))}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{kind}_slack_{corner}_ns"] = worst_slack(section(parts, f"{kind} {corner}"))
        figures[f"{kind}_slack_ns"] = min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
    return figures


def router_violations(log, report):
    """Violations after the detailed router's last iteration, from its log, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log has no violation count (DRT-0199)")
    count = int(counts[-1])

    # The report repeats three lines for each violation.
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"the router's report has {len(lines)} lines, not three for each violation")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (re.match(r"^\s*violation type: \S", kind) and re.match(r"^\s*srcs:", sources)
                and re.match(r"^\s*bbox = \(.*\) - \(.*\) on Layer \S+", box)):
            raise FlowError(f"unparsed violation in the router's report: {kind!r}, {sources!r}, {box!r}")
    if len(lines) // 3 != count:
        raise FlowError(f"the router's log gives {count} violations and its report {len(lines) // 3}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rule, from the last check_antennas of the routing log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not counts:
        raise FlowError("the routing log has no antenna check (ANT-0002)")
    return int(counts[-1])


def deck_violations(text, cell="pundel_encoder"):
    """Violations of the KLayout deck's report database, as (local rules, density rules).

    Density and coverage rules hold for a whole chip after its fill, so they
    are counted apart from the rules that a block must meet on its own.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a report database: {error}")
    if root.tag != "report-database" or root.findtext("top-cell") != cell:
        raise FlowError(f"the DRC report is not one of cell {cell}")
    rules = {}
    for category in root.iterfind("categories/category"):
        name, description = category.findtext("name"), category.findtext("description")
        if not name or description is None:
            raise FlowError("a rule of the DRC report has no name or description")
        rules[name] = bool(re.search(r"density|coverage", description, re.IGNORECASE))
    if not rules:
        raise FlowError("the DRC report lists no rules")
    if root.find("items") is None:
        raise FlowError("the DRC report has no item list")
    local, density = 0, 0
    for item in root.iterfind("items/item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise FlowError(f"the DRC report has an item of an unknown rule {name!r}")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.strip().isdigit():
            raise FlowError(f"unparsed multiplicity {multiplicity!r} in the DRC report")
        if rules[name]:
            density += int(multiplicity)
        else:
            local += int(multiplicity)
    return local, density


def figures(folder):
    folder = Path(folder)
    found = timing(read(folder / "timing.rpt"))
    log = read(folder / "logs" / STAGE / "5_2_route.log")
    found["route_violations"] = router_violations(log, read(folder / "reports" / STAGE / "5_route_drc.rpt"))
    found["antenna_violations"] = antenna_violations(log)
    found["drc_violations"], found["density_violations"] = deck_violations(
        read(folder / "reports" / STAGE / "6_drc.lyrdb"))
    found["violations"] = found["route_violations"] + found["antenna_violations"] + found["drc_violations"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Give the MOS varactors of an extracted netlist their drawn junction areas.

Magic gives a MOS whose source and drain are one net (the lines' varactors)
the whole diffusion of that net, with the area under its gate, as its source
area: 1.55 um2 and 17.5 um of edge for the 1.6 um PMOS varactor, whose two
diffusions are drawn 0.54 um2 and 3.9 um each. The kit's KLayout extraction
and the schematic both give the drawn values, so each terminal of such a
device gets w times the kit's 0.34 um outer diffusion here. Every other line,
the wiring capacitance among them, is kept as Magic wrote it.
"""

import argparse
import re
import sys
from pathlib import Path

DIFFUSION = 0.34            # um, outer source or drain length of a one-finger device (the kit's z1)
MOS = re.compile(r"^(?P<name>X\S+) (?P<drain>\S+) (?P<gate>\S+) (?P<source>\S+) (?P<bulk>\S+) (?P<model>sg13_lv_[np]mos) (?P<rest>.*)$")


class ExtractionError(ValueError):
    """An extracted netlist that can't be corrected."""


def value(rest, key):
    found = re.search(rf"(?:^| ){key}=([0-9.eE+-]+)([a-z]?)(?= |$)", rest)
    if not found:
        raise ExtractionError(f"no {key}= in '{rest}'")
    scale = {"": 1.0, "u": 1e-6, "p": 1e-12, "n": 1e-9}[found.group(2)]
    return float(found.group(1)) * scale


def replace(rest, key, text):
    return re.sub(rf"(^| ){key}=\S+", rf"\g<1>{key}={text}", rest)


def correct_line(line):
    """The line with drawn junctions if it is a MOS with its source on its drain, else unchanged."""
    found = MOS.match(line.rstrip("\n"))
    if not found or found["drain"] != found["source"]:
        return line, False
    rest = found["rest"]
    if re.search(r"(^| )(ng|nf|m)=", rest):
        raise ExtractionError(f"{found['name']}: a varactor of several fingers is not expected here")
    width = value(rest, "w") * 1e6
    area = f"{width * DIFFUSION:.4g}p"
    edge = f"{2 * (width + DIFFUSION):.4g}u"
    for key, text in (("as", area), ("ad", area), ("ps", edge), ("pd", edge)):
        value(rest, key)
        rest = replace(rest, key, text)
    head = " ".join(found[key] for key in ("name", "drain", "gate", "source", "bulk", "model"))
    return f"{head} {rest}\n", True


def correct(text):
    """The corrected netlist and the number of devices changed."""
    if ".subckt" not in text or ".ends" not in text:
        raise ExtractionError("no subcircuit in the extracted netlist")
    lines, changed = [], 0
    for line in text.splitlines(keepends=True):
        new, done = correct_line(line)
        lines.append(new)
        changed += done
    if not changed:
        raise ExtractionError("no MOS with its source on its drain, so this is not the line array's extraction")
    return "".join(lines), changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("corrected", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.extracted.is_file():
            raise ExtractionError(f"{args.extracted}: no such netlist")
        text, changed = correct(args.extracted.read_text())
    except ExtractionError as error:
        print(f"correct_extraction: {error}", file=sys.stderr)
        return 1
    args.corrected.write_text(f"* Written by scripts/correct_extraction.py from {args.extracted.name}\n" + text)
    print(f"{args.corrected}: {changed} varactors given their drawn junctions")
    return 0


if __name__ == "__main__":
    sys.exit(main())

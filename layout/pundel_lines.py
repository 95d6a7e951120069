# Line array of PUNDEL from the kit's PCells: klayout -zz -r layout/pundel_lines.py -rd out=FILE.gds [-rd png=FILE.png]

import os
import struct
import sys
import types
import zlib

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_lines  # noqa: E402

# Layers and label datatype
ACTIVE, POLY, CONTACT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = 25

# Dimensions in um
TIE = 1.0         # substrate and well ties under the rails; a narrower ntap1 breaks NBL.a
TRACK = 0.22      # M1 track or pad around one contact or via
SPACE = 0.18      # M1 space, also keeps poly contacts clear of Activ
GAP = 0.4         # Activ to Activ between device columns
SNUG = 0.21       # the kit's least Activ space, where both sides are on one node
WELL = 0.31       # n-well enclosure of p+ Activ and its space to n+ Activ
CLEAR = 0.36      # PMOS Activ to the well tie: the p+ implant reaches 0.3 past the Activ
CUT, VIA = 0.16, 0.19
PAD = 0.38        # M2 landing of a via stack, square for M2 area
WIRE, BUS = 0.2, 0.3
ROW_GAP = 0.8     # well tie of one row to the substrate tie of the next
MARGIN = 4.0      # left and right of the columns, for supply straps, LAUNCH and the bus ends

NMOS = {"n1", "n2", "varn"}
layout = pya.Layout()
layout.dbu = 0.001
pcells = {}


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_pad(cell, x, y):
    """Via1 on a vertical M1 strip, with the M1 widened around it."""
    rect(cell, METAL1, x - TRACK / 2, y - VIA / 2 - 0.05, x + TRACK / 2, y + VIA / 2 + 0.05)
    square(cell, VIA1, x, y, VIA)


def pcell(name, **params):
    key = (name, *sorted(params.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" for key, value in params.items()})
    return pcells[key]


def transistor(name, sizes):
    """The PCell of one device of a cell in gen_lines, with its Activ and gate boxes."""
    cell = pcell("nmos" if name in NMOS else "pmos", w=sizes[name][0], l=sizes[name][1])
    return cell, cell.dbbox(layout.layer(*ACTIVE)), cell.dbbox(layout.layer(*POLY))


def tallest(sizes, nmos):
    return max(transistor(name, sizes)[1].height() for name in sizes if (name in NMOS) == nmos)


def frame(nmos, pmos, tracks, below, above):
    """Heights in a row, bottom up: VSS tie, NMOS with their tops on n_top, channel tracks, PMOS from p_bottom, VDD tie."""
    n_top = TIE + below + nmos
    channel = max(2 * WELL, SPACE + tracks * (TRACK + SPACE))
    track_space = (channel - tracks * TRACK) / (tracks + 1)
    p_bottom = n_top + channel
    return types.SimpleNamespace(
        n_top=n_top, p_bottom=p_bottom, height=p_bottom + pmos + above + TIE,
        tracks=[n_top + track_space + k * (TRACK + track_space) for k in range(tracks)],
        vn_pad=TIE + SPACE, vp_pad=p_bottom + pmos + SPACE)


# Frames. The tap's two bands are equally tall, so that a signal tap (NMOS towards its row) and a
# reference tap (PMOS towards its row) hang on as long a wire.
PADDED = SPACE + TRACK + SPACE
UNIT = frame(tallest(gen_lines.UNIT, True), tallest(gen_lines.UNIT, False), 2, PADDED, PADDED)
BAND = max(tallest(gen_lines.TAP, True), tallest(gen_lines.TAP, False))
TAP = frame(BAND, BAND, 1, CLEAR, CLEAR)


class Device:
    """A transistor placed with its gate centred on x and its Activ edge towards the channel on the frame's line."""

    def __init__(self, cell, name, sizes, x, rows):
        pcell, activ, gate = transistor(name, sizes)
        self.name = name
        shift = pya.DVector(x - gate.center().x, rows.n_top - activ.top if name in NMOS else rows.p_bottom - activ.bottom)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(shift)))
        strips = pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged()
        self.source, self.drain = sorted((polygon.bbox().to_dtype(layout.dbu).moved(shift) for polygon in strips.each()),
                                         key=lambda box: box.left)
        self.activ, self.gate = activ.moved(shift), gate.moved(shift)


def place(cell, sizes, name, left, rows):
    """A device with its Activ from left."""
    _, activ, gate = transistor(name, sizes)
    return Device(cell, name, sizes, left + gate.center().x - activ.left, rows)


# Inverter: NMOS below, PMOS above, one gate, sources to the rails, drains strapped across the channel
def inverter(cell, sizes, names, left, rows):
    x = left + max(transistor(name, sizes)[2].center().x - transistor(name, sizes)[1].left for name in names)
    lower, upper = Device(cell, names[0], sizes, x, rows), Device(cell, names[1], sizes, x, rows)
    rect(cell, METAL1, lower.source.left, TIE / 2, lower.source.right, lower.source.center().y)
    rect(cell, METAL1, upper.source.left, upper.source.center().y, upper.source.right, rows.height - TIE / 2)
    rect(cell, METAL1, lower.drain.left, lower.drain.center().y, lower.drain.right, upper.drain.center().y)
    rect(cell, POLY, lower.gate.left, lower.gate.top, lower.gate.right, upper.gate.bottom)
    return lower, upper, max(lower.activ.right, upper.activ.right) + GAP


# One p+ implant over the PMOS of a cell, since the PCells' own leave notches between them
def implant(cell, devices, rows, left=None, right=None):
    boxes = [device.activ for device in devices if device.name not in NMOS]
    rect(cell, PSD, min(box.left for box in boxes) - 0.18 if left is None else left, rows.p_bottom - 0.3,
         max(box.right for box in boxes) + 0.18 if right is None else right, max(box.top for box in boxes) + 0.3)


# Gate contact left of the poly on a channel track, set back by reach, with a via further left if asked.
# Setting it back keeps the contact's M1 away from the drain strap on the other side of the gate.
def gate_contact(cell, gate, track, via=0.0, reach=0.0):
    x, y = gate.left - 0.09 - reach, track + TRACK / 2
    square(cell, CONTACT, x, y, CUT)
    rect(cell, POLY, x - 0.15, y - 0.15, gate.right, y + 0.15)
    rect(cell, METAL1, x - (via + 0.145 if via else 0.13), track, x + 0.13, track + TRACK)
    return pya.DPoint(x - via, y)


# Varactor gate contact beyond the Activ, with its via VIA_OFFSET to the right
VIA_OFFSET = 0.4


def varactor_contact(cell, gate, pad, edge):
    x, y = gate.center().x - VIA_OFFSET / 2, pad + TRACK / 2
    square(cell, CONTACT, x, y, CUT)
    rect(cell, POLY, min(gate.left, x - 0.15), y - 0.15, max(gate.right, x + 0.15), y + 0.15)
    rect(cell, POLY, gate.left, y, gate.right, edge)
    rect(cell, METAL1, x - 0.13, pad, x + VIA_OFFSET + 0.145, pad + TRACK)
    return pya.DPoint(x + VIA_OFFSET, y)


# Unit: M on the upper track and the PMOS varactor, Y on the lower track and on M2 over the NMOS varactor.
# The two nodes share no track and meet only around n2's gate, because every fF between them counts twice.
def build_unit():
    cell, sizes, ports = layout.create_cell("pundel_lines_unit"), gen_lines.UNIT, {}
    lower, upper = UNIT.tracks
    n1, p1, left = inverter(cell, sizes, ("n1", "p1"), GAP / 2, UNIT)
    varn, varp = place(cell, sizes, "varn", left, UNIT), place(cell, sizes, "varp", p1.activ.right + SNUG, UNIT)
    n2, p2, right = inverter(cell, sizes, ("n2", "p2"), max(varn.activ.right, varp.activ.right) + GAP, UNIT)

    # A, then M: p1 to the varactor along the PMOS bottoms, the varactor to n2's gate on the upper track
    ports["A"] = gate_contact(cell, n1.gate, lower, via=0.265, reach=0.1)
    ports["A_tie"] = pya.DPoint(n1.source.center().x, n1.source.top)
    contact = gate_contact(cell, n2.gate, upper, reach=0.35)
    rect(cell, METAL1, p1.drain.left, UNIT.p_bottom, varp.source.right, UNIT.p_bottom + TRACK)
    rect(cell, METAL1, varp.source.left, upper, contact.x, upper + TRACK)
    for strip in (varp.source, varp.drain):
        rect(cell, METAL1, strip.left, upper, strip.right, strip.center().y)

    # Y: lower track towards the next unit, M2 to the varactor, pads for a tap on either side
    x = n2.drain.center().x
    ports["Y"] = pya.DPoint(x, lower + TRACK / 2)
    ports["Y_low"] = pya.DPoint(x, UNIT.n_top - VIA / 2 - 0.05)
    ports["Y_high"] = pya.DPoint(x, p2.activ.top - VIA / 2 - 0.05)
    for strip_x in (varn.source.center().x, varn.drain.center().x, x):
        via_pad(cell, strip_x, ports["Y_low"].y)
    rect(cell, METAL2, varn.source.center().x - 0.145, ports["Y_low"].y - WIRE / 2, x + 0.145, ports["Y_low"].y + WIRE / 2)
    rect(cell, METAL1, x - TRACK / 2, ports["Y_high"].y - 0.145, x + TRACK / 2, ports["Y_high"].y + 0.145)

    ports["VN"] = varactor_contact(cell, varn.gate, UNIT.vn_pad, varn.gate.bottom)
    ports["VP"] = varactor_contact(cell, varp.gate, UNIT.vp_pad, varp.gate.top)
    implant(cell, (p1, varp, p2), UNIT, 0, right - GAP / 2)
    return cell, right - GAP / 2, ports


# Tap: minimum inverter on Y, driver to T, all on one track; T leaves on M2 through the side named by out
def build_tap(out):
    cell, sizes, (track,) = layout.create_cell(f"pundel_lines_tap_{out.lower()}"), gen_lines.TAP, TAP.tracks
    n1, p1, left = inverter(cell, sizes, ("n1", "p1"), 0, TAP)
    n2, p2, _ = inverter(cell, sizes, ("n2", "p2"), left, TAP)
    y_port = gate_contact(cell, n1.gate, track, via=0.265, reach=0.1)
    contact = gate_contact(cell, n2.gate, track, reach=0.1)
    rect(cell, METAL1, n1.drain.left, track, contact.x, track + TRACK)
    t_port = pya.DPoint(n2.drain.center().x, track + TRACK / 2)
    rect(cell, METAL1, t_port.x - 0.145, track, t_port.x + 0.145, track + TRACK)
    for point in (y_port, t_port):
        square(cell, VIA1, point.x, point.y, VIA)
    edge, cap = (TAP.height, -0.145) if out == "VDD" else (0, 0.145)
    rect(cell, METAL2, t_port.x - WIRE / 2, t_port.y + cap, t_port.x + WIRE / 2, edge)
    implant(cell, (p1, p2), TAP)
    return cell, y_port, pya.DPoint(t_port.x, edge - 0.3 if out == "VDD" else 0.3)


def via_stack(x, y):
    square(top, VIA1, x, y, VIA)
    square(top, METAL2, x, y, PAD)
    square(top, VIA2, x, y, VIA)


def wire(layer, start, end, width):
    """A straight wire between two points, capped past the vias at its ends."""
    cap = VIA / 2 + 0.05
    if start.x == end.x:
        rect(top, layer, start.x - width / 2, min(start.y, end.y) - cap, start.x + width / 2, max(start.y, end.y) + cap)
    else:
        rect(top, layer, min(start.x, end.x) - cap, start.y - width / 2, max(start.x, end.x) + cap, start.y + width / 2)


def label(layer, name, point):
    top.shapes(layout.layer(layer[0], LABEL)).insert(pya.DText(name, point.x, point.y))
    labelled.append(name)


# Plan, ports and cells
plan = gen_lines.plan()
ports = next(line for line in gen_lines.netlist().splitlines() if line.startswith(".subckt pundel_lines ")).split()[2:]
unit, pitch, unit_ports = build_unit()
taps = {"signal": build_tap("VDD"), "reference": build_tap("VSS")}
top = layout.create_cell("pundel_lines")
width, labelled = len(plan) * pitch, []

# Rows, bottom up. Each tap row is mirrored onto the rail that it shares with its unit row (VSS for the
# signal taps, VDD for the reference taps), which keeps the M2 from Y to a tap short.
signal_base = TAP.height - TIE
reference_base = signal_base + UNIT.height + ROW_GAP
rows = {
    "signal_tap": (pya.DTrans(pya.DTrans.M0, pya.DVector(0, signal_base + TIE)), TAP),
    "signal": (pya.DTrans(pya.DVector(0, signal_base)), UNIT),
    "reference": (pya.DTrans(pya.DVector(0, reference_base)), UNIT),
    "reference_tap": (pya.DTrans(pya.DTrans.M0, pya.DVector(0, reference_base + UNIT.height + TAP.height - TIE)), TAP),
}

# Rails with their ties, and one n-well along each row
rails = {}
for transform, heights in rows.values():
    for bottom, net in ((0, "VSS"), (heights.height - TIE, "VDD")):
        box = transform * pya.DBox(0, bottom, width, bottom + TIE)
        rails[round(box.bottom, 3)] = (box, net)
    top.shapes(layout.layer(*NWELL)).insert(transform * pya.DBox(-0.24, heights.p_bottom - WELL, width + 0.24, heights.height))
for box, net in rails.values():
    tie = pcell("ptap1" if net == "VSS" else "ntap1", w=width, l=TIE)
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(box.left, box.bottom))))
    rect(top, METAL1, -MARGIN + 0.7, box.bottom, width + MARGIN - 0.7, box.top)

# Supply straps at both ends
for net, xs in (("VDD", (-MARGIN + 1.0, width + MARGIN - 1.0)), ("VSS", (-MARGIN + 1.8, width + MARGIN - 1.8))):
    boxes = sorted((box for box, rail in rails.values() if rail == net), key=lambda box: box.bottom)
    for x in xs:
        rect(top, METAL2, x - 0.12, boxes[0].bottom + 0.1, x + 0.12, boxes[-1].top - 0.1)
        for box in boxes:
            for y in (box.center().y - 0.21, box.center().y + 0.21):
                square(top, VIA1, x, y, VIA)
    label(METAL2, net, pya.DPoint(xs[0], boxes[0].center().y))

# Units, dummies and taps, column by column
buses = {}
for index, item in enumerate(plan):
    for row, vp, vn in (("signal", "VC", "VCN"), ("reference", "VCREF", "VCNREF")):
        if not item[row]:
            continue
        place_unit = rows[row][0] * pya.DTrans(pya.DVector(index * pitch, 0))
        top.insert(pya.DCellInstArray(unit.cell_index(), place_unit))
        at = {name: place_unit * point for name, point in unit_ports.items()}
        kind, number = item[row]

        # Dummy: input and NMOS varactor gate on VSS, PMOS varactor gate on VDD
        if kind == "dummy":
            rect(top, METAL1, at["A_tie"].x - 0.08, at["A_tie"].y - 0.1, at["A_tie"].x + 0.08, at["A"].y)
            contact = at["VN"].x - VIA_OFFSET
            rect(top, METAL1, contact - 0.13, at["VN"].y, contact + 0.13, place_unit.disp.y + TIE / 2)
            rect(top, METAL1, contact - 0.13, at["VP"].y, contact + 0.13, place_unit.disp.y + UNIT.height - TIE / 2)
            continue

        # Bias buses
        for name, point in ((vp, at["VP"]), (vn, at["VN"])):
            via_stack(point.x, point.y)
            buses.setdefault(name, [point, point])[1] = point

        # Input from LAUNCH or from the previous unit. LAUNCH lands on one wire width of M2, 0.72 um long
        # for the M2 area rule, because a square pad would come too close to the M2 of Y in the dummy.
        if number == 1:
            square(top, VIA1, at["A"].x, at["A"].y, VIA)
            square(top, VIA2, at["A"].x, at["A"].y, VIA)
            rect(top, METAL2, at["A"].x - 0.145, at["A"].y - WIRE / 2, at["A"].x - 0.145 + 0.72, at["A"].y + WIRE / 2)
            buses["LAUNCH " + row] = at["A"]
        elif plan[index - 1][row] == ("unit", number - 1):
            rect(top, METAL1, at["Y"].x - pitch, at["A"].y - TRACK / 2, at["A"].x, at["A"].y + TRACK / 2)

        # Tap on the outer side, fed on M2 from the pad of Y nearest to it
        net = item[f"{row}_tap"]
        if net:
            tap, tap_input, tap_output = taps[row]
            outward = rows[row + "_tap"][0] * pya.DTrans(pya.DVector(at["Y"].x - tap_input.x, 0))
            top.insert(pya.DCellInstArray(tap.cell_index(), outward))
            start = at["Y_low"] if row == "signal" else at["Y_high"]
            if row == "reference":
                square(top, VIA1, start.x, start.y, VIA)
            wire(METAL2, start, outward * tap_input, WIRE)
            if net in ports:
                label(METAL2, net, outward * tap_output)

# Bias buses enter from the left on M3
for name in ("VC", "VCN", "VCREF", "VCNREF"):
    first, last = buses[name]
    rect(top, METAL3, -MARGIN, first.y - BUS / 2, last.x + PAD / 2, first.y + BUS / 2)
    label(METAL3, name, pya.DPoint(-MARGIN + 0.2, first.y))

# LAUNCH trunk on M2 left of the columns, one M3 branch into each row
trunk = -MARGIN + 2.6
branches = [buses["LAUNCH signal"], buses["LAUNCH reference"]]
wire(METAL2, pya.DPoint(trunk, branches[0].y), pya.DPoint(trunk, branches[1].y), 0.24)
for point in branches:
    square(top, VIA2, trunk, point.y, VIA)
    wire(METAL3, pya.DPoint(trunk, point.y), point, BUS)
label(METAL2, "LAUNCH", pya.DPoint(trunk, (branches[0].y + branches[1].y) / 2))

# Every port labelled once, then the GDS without PCell context
if sorted(labelled) != sorted(ports):
    raise SystemExit(f"labels differ from the ports: {sorted(set(labelled) ^ set(ports))}")
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
print(f"pundel_lines: {top.dbbox().width():.2f} um x {top.dbbox().height():.2f} um, {len(plan)} columns at {pitch:.2f} um")

# Picture for the docs, both rows around TAP1, when -rd png=FILE is given
if globals().get("png"):
    first = next(index for index, item in enumerate(plan) if item["reference_tap"] == "TAP1")
    view = pya.LayoutView()
    view.load_layout(out, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_box(pya.DBox((first - 3) * pitch, top.dbbox().bottom, (first + 6) * pitch, top.dbbox().top))
    view.save_image(png, 1000, round(1000 * top.dbbox().height() / (9 * pitch)))

    # PNG text chunk that names the generator
    data, text = open(png, "rb").read(), b"Comment\0Generated by make layout-png from layout/pundel_lines.py"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    open(png, "wb").write(data[:33] + chunk + data[33:])

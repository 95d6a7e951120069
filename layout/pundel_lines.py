# Line array of PUNDEL from the kit's PCells: klayout -zz -r layout/pundel_lines.py -rd out=FILE.gds [-rd png=FILE.png]

import os
import struct
import sys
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
CUT, VIA = 0.16, 0.19
PAD = 0.38        # M2 landing of a via stack, square for M2 area
WIRE, BUS = 0.24, 0.3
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


def pcell(name, **params):
    key = (name, *sorted(params.items()))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" for key, value in params.items()})
    return pcells[key]


def transistor(name, sizes):
    """The PCell of one device of a cell in gen_lines, with its Activ and gate boxes."""
    cell = pcell("nmos" if name in NMOS else "pmos", w=sizes[name][0], l=sizes[name][1])
    return cell, cell.dbbox(layout.layer(*ACTIVE)), cell.dbbox(layout.layer(*POLY))


class Device:
    """A transistor placed with its gate centred on x and its Activ edge towards the channel on y."""

    def __init__(self, cell, name, sizes, x, y):
        pcell, activ, gate = transistor(name, sizes)
        self.name = name
        shift = pya.DVector(x - gate.center().x, y - (activ.top if name in NMOS else activ.bottom))
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(shift)))
        strips = pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged()
        self.source, self.drain = sorted((polygon.bbox().to_dtype(layout.dbu).moved(shift) for polygon in strips.each()),
                                         key=lambda box: box.left)
        self.activ, self.gate = activ.moved(shift), gate.moved(shift)


# Row frame, bottom up: VSS tie, VN pad, NMOS, two channel tracks, PMOS, VP pad, VDD tie
def tallest(nmos):
    return max(transistor(name, sizes)[1].height() for sizes in (gen_lines.UNIT, gen_lines.TAP) for name in sizes if (name in NMOS) == nmos)


VN_PAD = TIE + SPACE
N_TOP = VN_PAD + TRACK + SPACE + tallest(True)
LOWER = N_TOP + SPACE
UPPER = LOWER + TRACK + SPACE
P_BOTTOM = UPPER + TRACK + SPACE
VP_PAD = P_BOTTOM + tallest(False) + SPACE
HEIGHT = VP_PAD + TRACK + SPACE + TIE
CENTRE = TRACK / 2


# Device column: NMOS below, PMOS above, gates on one line; returns the devices and the next column's left edge
def column(cell, sizes, names, left):
    x = left + max(transistor(name, sizes)[2].center().x - transistor(name, sizes)[1].left for name in names)
    lower, upper = Device(cell, names[0], sizes, x, N_TOP), Device(cell, names[1], sizes, x, P_BOTTOM)
    return lower, upper, max(lower.activ.right, upper.activ.right) + GAP


# One p+ implant over the PMOS of a cell, since the PCells' own leave notches between them
def implant(cell, devices, left=None, right=None):
    boxes = [device.activ for device in devices if device.name not in NMOS]
    rect(cell, PSD, min(box.left for box in boxes) - 0.18 if left is None else left, P_BOTTOM - 0.3,
         max(box.right for box in boxes) + 0.18 if right is None else right, max(box.top for box in boxes) + 0.3)


# Inverter: sources to the rails, drains strapped across the channel, one gate
def inverter(cell, sizes, names, left):
    lower, upper, right = column(cell, sizes, names, left)
    rect(cell, METAL1, lower.source.left, TIE / 2, lower.source.right, lower.source.center().y)
    rect(cell, METAL1, upper.source.left, upper.source.center().y, upper.source.right, HEIGHT - TIE / 2)
    rect(cell, METAL1, lower.drain.left, lower.drain.center().y, lower.drain.right, upper.drain.center().y)
    rect(cell, POLY, lower.gate.left, lower.gate.top, lower.gate.right, upper.gate.bottom)
    return lower, upper, right


# Gate contact left of the poly on a channel track, with room for a via further left
def gate_contact(cell, gate, track, via=False):
    y = track + CENTRE
    square(cell, CONTACT, gate.left - 0.09, y, CUT)
    rect(cell, POLY, gate.left - 0.24, y - 0.15, gate.right, y + 0.15)
    rect(cell, METAL1, gate.left - (0.5 if via else 0.22), track, gate.left + 0.04, track + TRACK)
    return pya.DPoint(gate.left - 0.355, y)


# Varactor gate contact beyond the Activ, with its via VIA_OFFSET to the right
VIA_OFFSET = 0.4


def varactor_contact(cell, gate, pad, edge):
    x, y = gate.center().x - VIA_OFFSET / 2, pad + CENTRE
    square(cell, CONTACT, x, y, CUT)
    rect(cell, POLY, min(gate.left, x - 0.15), y - 0.15, max(gate.right, x + 0.15), y + 0.15)
    rect(cell, POLY, gate.left, y, gate.right, edge)
    rect(cell, METAL1, x - 0.13, pad, x + VIA_OFFSET + 0.145, pad + TRACK)
    return pya.DPoint(x + VIA_OFFSET, y)


# Unit: A to n1/p1, M to n2/p2 and the PMOS varactor, Y to the NMOS varactor
def build_unit():
    cell, sizes, ports = layout.create_cell("pundel_lines_unit"), gen_lines.UNIT, {}
    n1, p1, left = inverter(cell, sizes, ("n1", "p1"), GAP / 2)
    varn, varp, left = column(cell, sizes, ("varn", "varp"), left)
    n2, p2, right = inverter(cell, sizes, ("n2", "p2"), left)
    ports["A"] = gate_contact(cell, n1.gate, LOWER, via=True)
    gate_contact(cell, n2.gate, UPPER)
    rect(cell, METAL1, n1.drain.left, UPPER, n2.gate.left + 0.04, UPPER + TRACK)
    for strip in (varn.source, varn.drain):
        rect(cell, METAL1, strip.left, strip.center().y, strip.right, LOWER + TRACK)
    for strip in (varp.source, varp.drain):
        rect(cell, METAL1, strip.left, UPPER, strip.right, strip.center().y)
    ports["Y"] = pya.DPoint(n2.drain.center().x, LOWER + CENTRE)
    rect(cell, METAL1, varn.source.left, LOWER, ports["Y"].x + 0.145, LOWER + TRACK)
    ports["VN"] = varactor_contact(cell, varn.gate, VN_PAD, varn.gate.bottom)
    ports["VP"] = varactor_contact(cell, varp.gate, VP_PAD, varp.gate.top)
    implant(cell, (p1, varp, p2), 0, right - GAP / 2)
    return cell, right - GAP / 2, ports


# Tap: minimum inverter on Y, driver to T, T brought out on M2 across the PMOS side
def build_tap():
    cell, sizes = layout.create_cell("pundel_lines_tap"), gen_lines.TAP
    n1, p1, left = inverter(cell, sizes, ("n1", "p1"), 0)
    n2, p2, _ = inverter(cell, sizes, ("n2", "p2"), left)
    y_port = gate_contact(cell, n1.gate, LOWER, via=True)
    gate_contact(cell, n2.gate, UPPER)
    rect(cell, METAL1, n1.drain.left, UPPER, n2.gate.left + 0.04, UPPER + TRACK)
    t_port = pya.DPoint(n2.drain.center().x, LOWER + CENTRE)
    rect(cell, METAL1, t_port.x - 0.3, LOWER, t_port.x + 0.145, LOWER + TRACK)
    for point in (y_port, t_port):
        square(cell, VIA1, point.x, point.y, VIA)
    rect(cell, METAL2, t_port.x - WIRE / 2, t_port.y - 0.145, t_port.x + WIRE / 2, HEIGHT)
    implant(cell, (p1, p2))
    return cell, y_port, pya.DPoint(t_port.x, HEIGHT - 0.3)


def via_stack(x, y, metal3=False):
    square(top, VIA1, x, y, VIA)
    square(top, METAL2, x, y, PAD)
    if metal3:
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
tap, tap_input, tap_output = build_tap()
top = layout.create_cell("pundel_lines")
width, labelled = len(plan) * pitch, []

# Rows, bottom up; the signal taps share the signal row's VSS rail and face outwards as the reference taps do
signal_base = HEIGHT - TIE
reference_base = signal_base + HEIGHT + ROW_GAP
rows = {
    "signal_tap": pya.DTrans(pya.DTrans.M0, pya.DVector(0, signal_base + TIE)),
    "signal": pya.DTrans(pya.DVector(0, signal_base)),
    "reference": pya.DTrans(pya.DVector(0, reference_base)),
    "reference_tap": pya.DTrans(pya.DVector(0, reference_base + HEIGHT + ROW_GAP)),
}

# Rails with their ties, and one n-well along each row
rails = {}
for transform in rows.values():
    for bottom, net in ((0, "VSS"), (HEIGHT - TIE, "VDD")):
        box = transform * pya.DBox(0, bottom, width, bottom + TIE)
        rails[round(box.bottom, 3)] = (box, net)
    top.shapes(layout.layer(*NWELL)).insert(transform * pya.DBox(-0.24, P_BOTTOM - 0.31, width + 0.24, HEIGHT))
for box, net in rails.values():
    tie = pcell("ptap1" if net == "VSS" else "ntap1", w=width, l=TIE)
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(pya.DVector(box.left, box.bottom))))
    rect(top, METAL1, -MARGIN + 0.7, box.bottom, width + MARGIN - 0.7, box.top)

# Supply straps at both ends
for net, xs in (("VDD", (-MARGIN + 1.0, width + MARGIN - 1.0)), ("VSS", (-MARGIN + 1.8, width + MARGIN - 1.8))):
    boxes = sorted((box for box, rail in rails.values() if rail == net), key=lambda box: box.bottom)
    for x in xs:
        rect(top, METAL2, x - WIRE / 2, boxes[0].bottom + 0.1, x + WIRE / 2, boxes[-1].top - 0.1)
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
        place = rows[row] * pya.DTrans(pya.DVector(index * pitch, 0))
        top.insert(pya.DCellInstArray(unit.cell_index(), place))
        at = {name: place * point for name, point in unit_ports.items()}
        kind, number = item[row]

        # Dummy: input and PMOS varactor gate off, NMOS varactor gate on VSS
        if kind == "dummy":
            rail = pya.DPoint(at["A"].x, place.disp.y + TIE / 2)
            via_stack(at["A"].x, at["A"].y)
            via_stack(rail.x, rail.y)
            wire(METAL2, at["A"], rail, WIRE)
            contact = at["VN"].x - VIA_OFFSET
            rect(top, METAL1, contact - 0.13, at["VN"].y, contact + 0.13, place.disp.y + TIE / 2)
            rect(top, METAL1, contact - 0.13, at["VP"].y, contact + 0.13, place.disp.y + HEIGHT - TIE / 2)
            continue

        # Bias buses
        for name, point in ((vp, at["VP"]), (vn, at["VN"])):
            via_stack(point.x, point.y, metal3=True)
            buses.setdefault(name, [point, point])[1] = point

        # Input from LAUNCH or from the previous unit
        if number == 1:
            via_stack(at["A"].x, at["A"].y, metal3=True)
            buses["LAUNCH " + row] = at["A"]
        elif plan[index - 1][row] == ("unit", number - 1):
            rect(top, METAL1, at["Y"].x - pitch, at["A"].y - CENTRE, at["A"].x, at["A"].y + CENTRE)

        # Tap on the outer side
        net = item[f"{row}_tap"]
        if net:
            outward = rows[row + "_tap"] * pya.DTrans(pya.DVector(at["Y"].x - tap_input.x, 0))
            top.insert(pya.DCellInstArray(tap.cell_index(), outward))
            via_stack(at["Y"].x, at["Y"].y)
            wire(METAL2, at["Y"], outward * tap_input, WIRE)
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
wire(METAL2, pya.DPoint(trunk, branches[0].y), pya.DPoint(trunk, branches[1].y), WIRE)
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

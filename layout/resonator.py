# ==============================================================================
# resonator.py : drawn resonator pieces, written to build/layout
# ==============================================================================
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import gdstk  # noqa: E402
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

from layout import netlist, placement  # noqa: E402
from layout.rows import ROW_GAP, Block, Row, alternate, folded, paired, width  # noqa: E402

PAIRS = [["N1P", "N1N"], ["N2P", "N2N"]]
NETS = [net for pair in PAIRS for net in pair]

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "NWell":     (31, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}
LABEL = 25
GRID  = 0.005

MIM_METAL5   = 0.60   # MIM.c
METAL_SPACE  = 0.21   # Mn.b
TM1_SPACE    = 1.64   # TM1.b
TM1_OVER_MIM = 0.025  # the PCell's top plate overhang
VIA          = 0.19
VIA_PAD      = 0.29   # a via with 0.05 all round
PAD_LENGTH   = 0.50   # Mn.d area with a 0.29 pad
TRACK_FIRST  = 2.75
PLATE_VIA    = 1.90   # drain to bottom plate, below the tracks
TRACK_PITCH  = 0.42
TRACK_WIDTH  = 0.20   # a via with Mn.c at the sides
SPINE_PITCH  = 0.60
TV1          = 0.42
TV1_TM1      = 0.42   # TV1.d
TV2          = 0.90
TM2_WIDTH    = 2.20


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        number, datatype = LAYERS[layer]
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=number, datatype=datatype))

    def square(self, layer, x, y, side):
        x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=LABEL))

    def via(self, lower, upper, x, y, along_x=False):
        """A stack of single vias from metal lower to metal upper (1 to 5), with pads between."""
        across, along = (PAD_LENGTH, VIA_PAD) if along_x else (VIA_PAD, PAD_LENGTH)
        for level in range(lower, upper):
            self.square(f"Via{level}", x, y, VIA)
            if level > lower:
                self.box(f"Metal{level}", x - across / 2, y - along / 2, x + across / 2, y + along / 2)

    def place(self, child, x, y):
        self.cell.add(gdstk.Reference(child, (x, y)))


def pcell(library, name, **params):
    """A kit PCell drawn by KLayout and copied into the gdstk library; sizes in um.

    The PCells print their own errors and still return a cell, so an empty one is
    refused here.
    """
    drawn = name + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if found := next((one for one in library.cells if one.name == drawn), None):
        return found
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                  for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"the kit's PCell {name} drew nothing for {params}")
    flat = layout.create_cell("flat")
    flat.copy_tree(cell)
    flat.name = drawn
    options = db.SaveLayoutOptions()
    options.add_cell(flat.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / f"{drawn}.gds"
        layout.write(str(path), options)
        kit = gdstk.read_gds(str(path))
    found = next(one for one in kit.cells if one.name == drawn)
    library.add(found)
    return found


def snap(value, grid=0.05):
    return math.ceil(value / grid - 1e-9) * grid


# ------------------------------------------------------------------------------
# F capacitor bank
# ------------------------------------------------------------------------------
def draw_fbank(library, sizes, weights, name="resonator_fbank"):
    """Four node arrays in one common-centroid grid, each unit over its own switch.

    Each unit keeps its own switch node: a bit node shared across the array would
    be a bus of several times the bit's capacitance, which holds an off bit
    largely on and leaves gaps in the code.
    """
    bits = len(weights)
    side = sizes["cap"]
    pitch_x = snap(max(side + 2 * MIM_METAL5 + METAL_SPACE, side + 2 * TM1_OVER_MIM + TM1_SPACE))
    top_track = TRACK_FIRST + TRACK_PITCH * (bits - 1)
    pitch_y = snap(max(pitch_x, top_track + TRACK_WIDTH / 2 + 0.35))
    mim_x = (pitch_x - side) / 2
    mim_y = min((pitch_y - side) / 2, PLATE_VIA - VIA / 2 - 0.1 + MIM_METAL5)

    slots = placement.grid(PAIRS, weights, rows=placement.squarest(PAIRS, weights, pitch_x, pitch_y))
    rows = max(slot.row for slot in slots) + 1
    columns = max(slot.column for slot in slots) + 1
    if columns - 2 < len(NETS):
        raise ValueError("fewer real columns than top-plate spines")

    cell = library.new_cell(name)
    canvas = Canvas(cell)
    cap = pcell(library, "cmim", w=side, l=side)
    switch = pcell(library, "nmos", w=sizes["switch_w"], l=sizes["switch_l"], ng="1")
    width, height = columns * pitch_x, rows * pitch_y

    def track(bit):
        return TRACK_FIRST + TRACK_PITCH * bit

    # gate spines, left of the array
    spines = {f"F{bit}": -SPINE_PITCH * (bit + 1) for bit in range(bits)}
    left = min(spines.values()) - VIA_PAD / 2 - 0.05
    for x in spines.values():
        canvas.box("Metal3", x - VIA_PAD / 2, 0, x + VIA_PAD / 2, height)

    # rows: substrate rail and switch tracks
    row_nets = {}
    for slot in slots:
        if slot.bit is not None:
            row_nets[slot.row] = slot.net
    for row in range(rows):
        y = row * pitch_y
        canvas.box("Metal1", 0, y + 0.05, width, y + 0.45)
        canvas.box("Activ", 0.05, y + 0.1, width - 0.05, y + 0.4)
        canvas.box("pSD", 0.02, y + 0.07, width - 0.02, y + 0.43)
        for step in range(int((width - 0.3) / 0.36)):
            canvas.square("Cont", 0.25 + 0.36 * step, y + 0.25, 0.16)
        if row not in row_nets:
            continue
        last = (columns - 1) * pitch_x
        for bit in range(bits):
            ty = y + track(bit)
            canvas.box("Metal2", left, ty - TRACK_WIDTH / 2, last, ty + TRACK_WIDTH / 2)
            canvas.via(2, 3, spines[f"F{bit}"], ty)
    canvas.box("Metal1", width, 0.05, width + 0.5, (rows - 1) * pitch_y + 0.45)

    # units, dummies and spares
    for slot in slots:
        x, y = slot.column * pitch_x, slot.row * pitch_y
        data = slot.net != ""
        if slot.bit is None:
            canvas.box("Metal1", x + 1.0, y + 0.05, x + 1.0 + VIA_PAD, y + PLATE_VIA + VIA_PAD / 2)
            canvas.via(1, 5, x + 1.0 + VIA_PAD / 2, y + PLATE_VIA)
        canvas.box("Metal5", x + mim_x - MIM_METAL5, y + mim_y - MIM_METAL5,
                   x + mim_x + side + MIM_METAL5, y + mim_y + side + MIM_METAL5)
        if data and slot.bit is None:
            continue  # spare: plates without MIM keep the pattern and add no capacitor
        canvas.place(cap, x + mim_x, y + mim_y)
        if not data:
            continue

        # switch with gate and drain risers
        x0, y0 = x + 1.0, y + 0.75  # pSD.j: 0.3 from the tap's implant to the gate
        canvas.place(switch, x0, y0)
        canvas.box("Metal1", x0 + 0.07, y + 0.45, x0 + 0.23, y0 + 0.1)
        canvas.box("GatPoly", x0 + 0.34, y0 + 1.2, x0 + 0.47, y + 2.2)
        canvas.box("GatPoly", x0 + 0.255, y + 2.2, x0 + 0.555, y + 2.5)
        canvas.square("Cont", x0 + 0.405, y + 2.35, 0.16)
        ty = y + track(slot.bit)
        canvas.box("Metal1", x0 + 0.275, y + 2.22, x0 + 0.535, ty + VIA / 2 + 0.05)
        canvas.via(1, 2, x0 + 0.405, ty)
        dx = x0 + 0.55 + VIA_PAD / 2
        canvas.box("Metal1", x0 + 0.55, y0 + 0.1, x0 + 0.55 + VIA_PAD, y0 + 0.1 + VIA_PAD)
        canvas.via(1, 3, dx, y0 + 0.1 + VIA_PAD / 2)
        canvas.box("Metal2", x0 + 0.55, y0 + 0.1, x0 + 0.55 + VIA_PAD, y0 + 0.1 + PAD_LENGTH)
        canvas.box("Metal3", x0 + 0.55, y0 + 0.1, x0 + 0.55 + VIA_PAD, y + PLATE_VIA + VIA_PAD / 2)
        canvas.via(3, 5, dx, y + PLATE_VIA, along_x=True)

    # top plates: data rows, dummy ring
    plate = TM1_OVER_MIM
    for row in range(rows):
        y = row * pitch_y + mim_y
        if row in row_nets:
            canvas.box("TopMetal1", pitch_x + mim_x - plate, y - plate,
                       (columns - 2) * pitch_x + mim_x + side + plate, y + side + plate)
        else:
            canvas.box("TopMetal1", mim_x - plate, y - plate, (columns - 1) * pitch_x + mim_x + side + plate, y + side + plate)
    for column in (0, columns - 1):
        x = column * pitch_x + mim_x
        canvas.box("TopMetal1", x - plate, mim_y - plate, x + side + plate, (rows - 1) * pitch_y + mim_y + side + plate)

    # ring to VSS: a tab left of each left dummy
    tab = 2 * TV1_TM1 + TV1 + 0.6
    for row in range(rows):
        y = row * pitch_y + mim_y
        canvas.box("Metal5", mim_x - tab, y, mim_x, y + side)
        canvas.box("TopMetal1", mim_x - tab, y - plate, mim_x, y + side + plate)
        canvas.square("TopVia1", mim_x - tab + TV1_TM1 + TV1 / 2, y + side / 2, TV1)

    # top-plate spines, one real column each, the pairs at opposite ends
    plate_spines = {}
    for at, net in enumerate(NETS):
        column = 1 + at if at < 2 else columns - 1 - len(NETS) + at
        x = plate_spines[net] = (column + 0.5) * pitch_x
        canvas.box("TopMetal2", x - TM2_WIDTH / 2, 0, x + TM2_WIDTH / 2, height)
        for row, owner in row_nets.items():
            if owner == net:
                canvas.square("TopVia2", x, row * pitch_y + mim_y + side / 2, TV2)

    # ground riser off the substrate rail
    top = (rows - 1) * pitch_y + 0.25
    canvas.via(1, 3, width + 0.25, top)
    canvas.box("Metal3", width + 0.25 - VIA_PAD / 2, top - VIA_PAD / 2, width + 0.25 + VIA_PAD / 2, height)

    ends = {f"F{bit}": ("Metal3", spines[f"F{bit}"]) for bit in range(bits)}
    ends |= {net: ("TopMetal2", x) for net, x in plate_spines.items()} | {"VSS": ("Metal3", width + 0.25)}
    return cell, ends, height


# ------------------------------------------------------------------------------
# Device blocks
# ------------------------------------------------------------------------------
ROW_LENGTH = 18.0  # LU.a allows 20 um from p+ active to its n-tie
def finger_shape(device):
    """(kind, finger width, l) of a netlist transistor."""
    return netlist.MOS[device.model], device.finger_w, device.l


def most_fingers(kind, w, l):
    """Fingers in a row that keeps every active within LU.a of the tap at its end."""
    return max(2, int(ROW_LENGTH / Row(kind, w, l, ["S", "D"], ["G"], "B").pitch) // 2 * 2)


def single(device):
    """Rows of one device, source outermost."""
    drain, gate, source, body = device.nodes
    kind, w, l = finger_shape(device)
    strips, gates = alternate(source, drain, gate, device.fingers)
    return [Row(kind, w, l, *piece, body) for piece in folded(strips, gates, most_fingers(kind, w, l))]


def pair(first, second):
    """Rows of two devices on one source, interdigitated."""
    if (finger_shape(first), first.fingers, first.nodes[2:]) != (finger_shape(second), second.fingers, second.nodes[2:]):
        raise ValueError(f"{first.name} and {second.name} are no matched pair")
    kind, w, l = finger_shape(first)
    strips, gates = paired((first.nodes[2], first.nodes[0], first.nodes[1]),
                           (second.nodes[2], second.nodes[0], second.nodes[1]), first.fingers)
    return [Row(kind, w, l, *piece, first.nodes[3]) for piece in folded(strips, gates, most_fingers(kind, w, l))]


def mim(canvas, library, block, side, top_net, bottom_net, y):
    """A cap_cmim above the rows: bottom plate to one trunk on M5, top plate to another through a TM1 tab."""
    cap = pcell(library, "cmim", w=side, l=side)
    x = snap(MIM_METAL5 + 0.6)
    canvas.place(cap, x, y)
    canvas.box("Metal5", x - MIM_METAL5, y - MIM_METAL5, x + side + MIM_METAL5, y + side + MIM_METAL5)
    canvas.box("TopMetal1", x - TM1_OVER_MIM, y - TM1_OVER_MIM, x + side + TM1_OVER_MIM, y + side + TM1_OVER_MIM)

    # bottom plate: M5 tab to its trunk
    bottom = block.trunks[bottom_net]
    canvas.box("Metal5", bottom - VIA_PAD, y, x, y + 1.0)
    canvas.via(3, 5, bottom, y + 0.5)
    block.reach[bottom_net] = max(block.reach.get(bottom_net, 0), y + 0.5 + VIA_PAD / 2)

    # top plate: TM1 tab, TopVia1 onto an M5 pad above the bottom-plate tab
    if side < 3.0:
        raise ValueError("a capacitor under 3 um leaves no room between its two tabs")
    top = block.trunks[top_net]
    ty = y + side - 1.0
    canvas.box("TopMetal1", top - 1.0, ty - 0.9, x, ty + 0.9)
    canvas.box("Metal5", top - 0.5, ty - 0.5, top + 0.5, ty + 0.5)
    canvas.square("TopVia1", top - 0.05, ty, TV1)
    canvas.via(3, 5, top, ty)
    block.reach[top_net] = max(block.reach.get(top_net, 0), ty + VIA_PAD / 2)
    return y + side + MIM_METAL5


def draw_integrator(library, text):
    parts = {device.name: device for device in netlist.devices(text, "resonator_integrator")}
    cell = library.new_cell("resonator_integrator")
    canvas = Canvas(cell)
    block = Block(canvas, ["OUTA", "OUTB", "INA", "INB", "VSS", "VBP", "VDD", "RAIL"])
    rows = []
    for first, second in [("XMN1", "XMN2"), ("XMN3", "XMN6"), ("XMN4", "XMN5"),
                          ("XMP1", "XMP2"), ("XMP3", "XMP6"), ("XMP4", "XMP5")]:
        rows += pair(parts[first], parts[second])
    rows += single(parts["XMS"])
    for row in rows:
        block.row(row)
    decap = parts["XCR"]
    if decap.nodes != ("RAIL", "VSS"):
        raise ValueError("the rail decoupling runs from RAIL to VSS")
    mim(canvas, library, block, decap.w, "RAIL", "VSS", block.y + 1.0)
    block.finish()
    return cell, block


def draw_qbit(library, text, weight):
    parts = {device.name: device for device in netlist.devices(text, "resonator_qbit", weight=weight)}
    cell = library.new_cell(f"resonator_qbit_{weight}")
    block = Block(Canvas(cell), ["NP", "NN", "VSS", "VDD", "VBN", "VBP", "Q", "QB", "HS", "HEAD", "FS", "FOOT"])
    # neg-R pair next to the bus, so the node trunks stay short
    rows = pair(parts["XMN1"], parts["XMN2"]) + pair(parts["XMP1"], parts["XMP2"])
    rows += single(parts["XMF"]) + single(parts["XMH"]) + single(parts["XMI2"]) + single(parts["XMI1"])
    rows += single(parts["XMFS"]) + single(parts["XMHS"])
    for row in rows:
        block.row(row)
    block.finish()
    return cell, block


def draw_powerdown(library, devices):
    parts = {device.name: device for device in devices}
    cell = library.new_cell("resonator_powerdown")
    block = Block(Canvas(cell), ["VSS", "VDD", "PD", "PDB", "VBP"])
    for row in single(parts["XMPDN"]) + single(parts["XMPDP"]) + single(parts["XMPD"]):
        block.row(row)
    block.finish()
    return cell, block


def draw_node_cap(library, side, net):
    cell = library.new_cell(f"resonator_cap_{net}")
    canvas = Canvas(cell)
    block = Block(canvas, ["VSS", net])
    block.y = mim(canvas, library, block, side, net, "VSS", ROW_GAP) + ROW_GAP
    block.finish()
    return cell, block


# ------------------------------------------------------------------------------
# Resonator
# ------------------------------------------------------------------------------
BUS_SPACE  = 1.0
BUS_GAP    = 4.0


def draw_resonator(library, text):
    ports, _ = netlist.subcircuit(text, "resonator")
    top_devices = netlist.devices(text, "resonator")
    weights = netlist.code_weights(text, "resonator_fbit", "F")
    netlist.code_weights(text, "resonator_qbit", "Q")  # refuses a Q bit with two weights or a gap
    cell = library.new_cell("resonator")
    canvas = Canvas(cell)

    # blocks above the bus, left to right, with their net maps
    above = []
    integrator, block = draw_integrator(library, text)
    integrator_ports, _ = netlist.subcircuit(text, "resonator_integrator")
    for nodes, _ in netlist.instances(text, "resonator", "resonator_integrator"):
        above.append((integrator, block, dict(zip(integrator_ports, nodes)), len(above) == 1))
    qbit_ports, _ = netlist.subcircuit(text, "resonator_qbit")
    qbits = [(draw_qbit(library, text, weight), dict(zip(qbit_ports, nodes)))
             for nodes, weight in netlist.instances(text, "resonator", "resonator_qbit")]
    down, down_block = draw_powerdown(library, top_devices)
    middle = [(one, one_block, nets, False) for (one, one_block), nets in qbits]
    middle.append((down, down_block, {net: net for net in down_block.trunks}, False))
    above = [above[0], *middle, above[1]]

    # blocks below the bus: the F bank, then the fixed node capacitors
    bank, bank_ends, bank_height = draw_fbank(library, netlist.fbit_unit(text), weights)
    caps = [(device, draw_node_cap(library, device.w, device.nodes[0])) for device in top_devices
            if device.model == "cap_cmim"]
    if any(device.nodes[1] != "VSS" or device.w != device.l for device, _ in caps):
        raise ValueError("the fixed node capacitors are square and return to VSS")

    # bus tracks, one per port, no two nodes side by side
    order = ["VSS", "N1P", "VBP", "N2P", "VBN", "N1N", "PD", "N2N"]
    order += [port for port in ports if port not in order and port != "VDD"] + ["VDD"]
    if sorted(order) != sorted(ports):
        raise ValueError("every port takes one bus track")
    widths = {net: 1.0 if net in ("VDD", "VSS") else 0.3 for net in order}
    tracks, y = {}, 0.0
    for net in order:
        y -= widths[net] / 2
        tracks[net] = y
        y -= widths[net] / 2 + BUS_SPACE
    bus_low = y

    # place the blocks above
    x, risers = 0.0, []
    for child, child_block, nets, mirror in above:
        (x1, _), (x2, _) = child.bounding_box()
        x1, x2 = math.floor(x1 / 0.1) * 0.1, math.ceil(x2 / 0.1) * 0.1
        if mirror:
            cell.add(gdstk.Reference(child, (x + x2, BUS_GAP), rotation=math.pi, x_reflection=True))
            trunks = {net: x + x2 - at for net, at in child_block.trunks.items()}
        else:
            cell.add(gdstk.Reference(child, (x - x1, BUS_GAP)))
            trunks = {net: x - x1 + at for net, at in child_block.trunks.items()}
        risers += [("Metal3", at, BUS_GAP, nets[net], width(net)) for net, at in trunks.items()
                   if net in child_block.reach and nets.get(net) in tracks]
        x += x2 - x1 + 3.0
    right = x

    # the bank and the node capacitors below, their risers clear of those above
    (bx1, _), (bx2, _) = bank.bounding_box()
    bank_y = math.floor((bus_low - BUS_GAP - bank_height) / 0.1) * 0.1
    lower, x = [], bx2 + 3.0
    below = [(bank, 0.0, bank_y)]
    lower += [(layer, at, bank_y + bank_height, net, 0.3 if layer == "Metal3" else TM2_WIDTH)
              for net, (layer, at) in bank_ends.items()]
    for device, (child, child_block) in caps:
        (x1, _), (x2, y2) = child.bounding_box()
        x1, x2, y2 = math.floor(x1 / 0.1) * 0.1, math.ceil(x2 / 0.1) * 0.1, math.ceil(y2 / 0.1) * 0.1
        origin_y = bus_low - BUS_GAP - y2
        below.append((child, x - x1, origin_y))
        lower += [("Metal3", x - x1 + at, origin_y + child_block.reach[net], net, width(net))
                  for net, at in child_block.trunks.items() if net in child_block.reach]
        x += x2 - x1 + 3.0

    def clash(shift):
        for layer, at, y, net, wide in lower:
            if layer != "Metal3":
                continue
            for _, other, _, other_net, other_wide in risers:
                near = abs(at + shift - other) < (wide + other_wide) / 2 + 0.3
                if near and (net == other_net or tracks[net] > tracks[other_net]):
                    return True
        return False

    start = math.ceil(-bx1 / 0.1) * 0.1
    shift = next(start + step * 0.1 for step in range(2000) if not clash(start + step * 0.1))
    for child, at, y in below:
        cell.add(gdstk.Reference(child, (at + shift, y)))
    risers += [(layer, at + shift, y, net, wide) for layer, at, y, net, wide in lower]
    for layer, at, y, net, wide in risers:
        connect(canvas, layer, at, y, tracks[net], wide)
    right = max(right, x + shift)
    left = min(bx1 + shift, 0.0) - 2.0

    # tracks and port labels
    for net, at in tracks.items():
        half = widths[net] / 2
        reach = [x for _, x, _, one, _ in risers if one == net]
        start = min(reach) - 1.0 if net not in ("VDD", "VSS") else left
        canvas.box("Metal4", start, at - half, max(reach) + 1.0 if start != left else right, at + half)
        canvas.label("Metal4", net, start + 0.5, at)
    return cell


def connect(canvas, layer, x, y, track, wide):
    """Extend a trunk or spine ending at y to a bus track and drop onto it."""
    half = wide / 2
    if layer == "Metal3":
        canvas.box("Metal3", x - half, min(y, track - 0.2), x + half, max(y, track + 0.2))
        canvas.square("Via3", x, track, VIA)
        return
    # top-plate spine: TopVia2, a TM1 pad, TopVia1 and an M5 pad onto M4
    canvas.box("TopMetal2", x - half, y - 0.1, x + half, track + 2.6)
    canvas.box("TopMetal1", x - 1.0, track - 0.3, x + 1.0, track + 2.6)
    canvas.square("TopVia2", x, track + 1.4, TV2)
    canvas.box("Metal5", x - 0.4, track - 0.3, x + 0.4, track + 0.9)
    canvas.square("TopVia1", x, track + 0.45, TV1)
    canvas.square("Via4", x, track, VIA)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def write(cell, library, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    keep = gdstk.Library(unit=library.unit, precision=library.precision)
    for one in [cell, *cell.dependencies(True)]:
        keep.add(one)
    keep.write_gds(str(path))
    return path


def picture(gds, png, pixels=900):
    """Render a written cell with the kit's layer colours. Run it only on a cell that passed DRC."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    view.save_image(str(png), pixels, max(1, round(pixels * box.height() / box.width())))


def main():
    parser = argparse.ArgumentParser(description="Draw the resonator from its netlist.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "netlist/resonator.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/layout")
    parser.add_argument("--png", type=Path, help="a picture of the drawn resonator")
    args = parser.parse_args()

    text = args.netlist.read_text()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_resonator(library, text)
    path = write(top, library, args.out)
    (args.out / "resonator_units.spice").write_text(netlist.units_view(text))
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"{os.path.relpath(path, ROOT)}: {x2 - x1:.2f} x {y2 - y1:.2f} um")
    if args.png:
        picture(path, args.png)


if __name__ == "__main__":
    main()

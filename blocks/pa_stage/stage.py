"""Draws the whole programmable stage, pa_stage, into build/gds/pa_stage.gds.

The three power cells stand side by side with a channel on the left of each, where the gate and the
cascode gate leave the cell on Metal4, and each cell's gate clamp lies right under it. The RF input
runs below the clamps on Metal2 and Metal3 and feeds the DC blocks under them, the output is collected
on TopMetal1 over the drain straps and joined on TopMetal2, the decoupling of the cascode gate lies
above the cells and the bias groups below the DC blocks. The hand-written
blocks/pa_stage/pa_stage.spice is the LVS reference.
"""

import argparse
import math
import pathlib
import sys

import gdstk

from blocks.pa_stage import buses, power_cells
from duiprimkit import rules
from duiprimkit.cmim_bank import cmim_bank
from duiprimkit.guard_ring import CLEARANCE, RING_WIDTH, guard_ring
from duiprimkit.nmos_array import draw_strap, nmos_array
from duiprimkit.rppd_divider import rppd_divider
from duiprimkit.shapes import centre, label, rect, snap, square_array, square_column, square_row
from duiprimkit.wiring import stack, wire

CELLS = ("pa_cell_400", "pa_cell_300", "pa_cell_175")
SUFFIX = {"pa_cell_400": "400", "pa_cell_300": "300", "pa_cell_175": "175"}
ENABLE = {"400": "ENA", "300": "ENB", "175": "ENC"}

# Sizes of the hand-written schematic. Each long rppd is drawn as a string of equal bodies, which the
# schematic writes body by body.
DC_BLOCK = {"400": 36.0, "300": 31.0, "175": 24.0}
CLAMP = {"400": (450.0, 36), "300": (337.5, 27), "175": (200.0, 16)}
INVERTER = (40.0, 0.45, 2)
REPLICA = (5.0, 0.13, 1)
REPLICA_CAPACITOR = 10.0
BIAS_STRINGS = {"XRS": (1.0, 16.0, 4), "XRF": (1.0, 9.5, 2), "XRU": (1.0, 20.0, 4), "XRD": (1.0, 20.0, 6)}
CASCODE_STRINGS = {"XRL": (1.0, 4.0, 2), "XRA": (1.0, 12.0, 4), "XRB": (1.0, 6.0, 2)}
CASCODE_CLAMP = (30.0, 0.45, 2)
CASCODE_DIODE = (16.0, 0.13, 1)
DECOUPLING = (200.0, 2.0, 10)
DECOUPLING_ARRAYS = 17
DECOUPLING_ROWS = 2
DECOUPLING_COLUMNS = 9
DECOUPLING_PITCH = 25.8
STABILITY_RESISTORS = {"XRS": (6.0, 2.25), "XRF": (3.0, 6.0), "XRD": (8.0, 1.75)}
STABILITY_CAPACITOR = 18.0

CHANNEL = 3.0           # between neighbouring rings of the power cells
CLAMP_GAP = 1.2         # between a cell's ring and its gate clamp's ring below
CLAMP_STRAP = 2.0       # strap height of a gate clamp, which holds TopVia1 on its source strap
GAP = 2.4               # between rings of small arrays, room for a gate via stack
TRACK = 0.5             # Metal3 net track of a bias group
TRACK_PITCH = 1.2
LINE = 0.4              # vertical wire from a pin to its track
GATE_LINE = 1.5         # Metal4 gate and cascode gate lines in the channels
RFIN_HEIGHT = 4.0
TM1_LINE = 2.0
TM2_LINE = 2.0

# Width of the room kept beside the power cells for the temperature and process monitor, which a later
# issue draws. The room is as tall as the tallest cell.
MONITOR_WIDTH = 50.0


def moved(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


class Module:
    """A drawn cell placed once in the stage, with pins as (layer, box) in stage coordinates."""

    def __init__(self, cell, pins, bbox):
        self.cell, self.pins, self.bbox = cell, pins, bbox

    def place(self, top, x, y):
        """Put the module's lower left corner at (x, y)."""
        dx, dy = snap(x - self.bbox[0]), snap(y - self.bbox[1])
        top.add(gdstk.Reference(self.cell, (dx, dy)))
        self.pins = {name: (layer, moved(box, dx, dy)) for name, (layer, box) in self.pins.items()}
        self.bbox = moved(self.bbox, dx, dy)
        return self

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]


def turned(module, name):
    """The module turned by half a turn about its origin, so that its right side faces left."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(module.cell, rotation=math.pi))
    pins = {key: (layer, (-box[2], -box[3], -box[0], -box[1])) for key, (layer, box) in module.pins.items()}
    x0, y0, x1, y1 = module.bbox
    return Module(cell, pins, (-x1, -y1, -x0, -y0))


def without_labels(cell, name):
    copy = cell.copy(name)
    copy.remove(*copy.labels)
    return copy


def ringed_array(name, device, w, l, ng, tied=("s",), reach=0.8, exit_reach=0.8, **options):
    """An NMOS array in its own ring, with the tied straps run onto the ring.

    The gate leaves on Metal2 through the ring's left side, and an untied drain or source leaves in
    its strap's metals through the right side, reach and exit_reach um past the ring. options go to
    nmos_array.
    """
    array = nmos_array(device, w, l, ng, name=f"{name}_array", **options)
    ring = guard_ring(array.geometry["bbox"], name=f"{name}_ring")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(array.cell))
    cell.add(gdstk.Reference(ring.cell))
    x0, y0, x1, y1 = ring.geometry["outer"]
    width = ring.geometry["width"]
    straps = {"s": array.geometry["source_strap"], "d": array.geometry["drain_strap"]}
    pins = {}
    for terminal, strap in straps.items():
        if terminal in tied:
            draw_strap(cell, (x0, strap[1], x1, strap[3]), vias=False)
            for x in (x0 + width / 2, x1 - width / 2):
                square_column(cell, rules.VIA1, x, strap[1] + rules.MN_C1, strap[3] - rules.MN_C1, rules.V1_A, rules.V1_B)
        else:
            draw_strap(cell, (strap[0], strap[1], x1 + exit_reach, strap[3]), vias=False)
            pins[terminal] = (rules.METAL2, (snap(x1 + exit_reach - LINE), strap[1], snap(x1 + exit_reach), strap[3]))

    # gate bar covered in Metal2 and led out on the left
    bar = array.geometry["gate_bar"]
    low, high = array.geometry["gate_straps"][0][1], array.geometry["gate_straps"][1][3]
    rect(cell, rules.METAL2, bar[0], low, bar[2], high)
    square_column(cell, rules.VIA1, (bar[0] + bar[2]) / 2, low + rules.V1_C1, high - rules.V1_C1, rules.V1_A, rules.V1_B)
    middle = snap((low + high) / 2)
    stub = (snap(x0 - reach), middle - 0.25, bar[2], middle + 0.25)
    rect(cell, rules.METAL2, *stub)
    pins["g"] = (rules.METAL2, (stub[0], stub[1], snap(stub[0] + LINE), stub[3]))
    for terminal in tied:
        pins[terminal] = (rules.METAL2, (x0, straps[terminal][1], x1, straps[terminal][3]))
    pins["ring"] = (rules.METAL1, (x0, y0, x1, y1))
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return Module(cell, pins, (snap(bx0), snap(by0), snap(bx1), snap(by1)))


def resistor_string(name, w, l, bodies):
    """A string of rppd bodies with a Via1 row and a Metal2 strip on each end head."""
    divider = rppd_divider(w, l, bodies, name=name)
    cell = divider.cell
    pins = {}
    for port in divider.ports:
        box = port.box
        # The end node's Metal1 runs from its pin across the whole head
        if box[0] < 0:
            head = (box[0], box[1], snap(w - 0.02), box[3])
        else:
            head = (snap((bodies - 1) * divider.geometry["pitch"] + 0.02), box[1], box[2], box[3])
        square_row(cell, rules.VIA1, (head[1] + head[3]) / 2, head[0] + 0.05, head[2] - 0.05, rules.V1_A, rules.V1_B)
        rect(cell, rules.METAL2, *head)
        pins[port.name] = (rules.METAL2, box)
        pins[port.name + "_head"] = (rules.METAL2, head)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    return Module(cell, pins, (snap(bx0), snap(by0), snap(bx1), snap(by1)))


def capacitor(name, side):
    bank = cmim_bank(side, side, 1, 1, name=name)
    pins = {"top": (rules.TOPMETAL1, bank.geometry["top_plate"]), "bottom": (rules.METAL5, bank.geometry["bottom_plate"]),
            "left_tab": (rules.METAL5, bank.geometry["tabs"][0]), "right_tab": (rules.METAL5, bank.geometry["tabs"][1]),
            "mim": (rules.MIM, bank.geometry["units"][0])}
    return Module(bank.cell, pins, bank.geometry["bbox"])


class Router:
    """Pins of one group led straight down to horizontal Metal3 tracks, a track a net.

    A pin on Metal2 runs down on Metal2 and a pin in a strap's metals runs down on Metal4, so the
    vertical wires of neighbouring pins may share a gap at different heights.
    """

    def __init__(self, top, floor):
        self.top, self.floor = top, floor
        self.nets = {}
        self.order = []

    def track(self, net):
        if net not in self.order:
            self.order.append(net)
        index = self.order.index(net)
        y1 = snap(self.floor - index * TRACK_PITCH)
        return (y1 - TRACK, y1)

    def connect(self, net, box, layer=rules.METAL2, x=None, joined=False):
        """Run a vertical wire from the pin box down to the net's track; joined says that the pin
        already reaches the wire's layer."""
        y0, y1 = self.track(net)
        x = (box[0] + box[2]) / 2 if x is None else x
        vertical = (snap(x - LINE / 2), y0, snap(x + LINE / 2), box[3])
        wire(self.top, layer, vertical)
        if layer == rules.METAL4:
            if not joined:
                stack(self.top, (vertical[0], box[1], vertical[2], box[3]), rules.METAL2, rules.METAL4)
            stack(self.top, (vertical[0], y0, vertical[2], y1), rules.METAL3, rules.METAL4)
        else:
            stack(self.top, (vertical[0], y0, vertical[2], y1), rules.METAL2, rules.METAL3)
        self.nets.setdefault(net, []).append(vertical[0:1] + vertical[2:3])
        return vertical

    def draw_tracks(self):
        """Draw each track from its leftmost to its rightmost wire."""
        boxes = {}
        for net, spans in self.nets.items():
            y0, y1 = self.track(net)
            xs = [x for span in spans for x in span]
            boxes[net] = wire(self.top, rules.METAL3, (min(xs), y0, max(xs), y1))
        return boxes


def inset(box, margin):
    return (snap(box[0] + margin), snap(box[1] + margin), snap(box[2] - margin), snap(box[3] - margin))


def top_vias(top, box, layer):
    """TopVia1 or TopVia2 over the whole of box, where both metals cover it."""
    if layer == rules.TOPVIA1:
        return square_array(top, layer, inset(box, rules.TV1_D), rules.TV1_A, rules.TV1_B)
    return square_array(top, layer, inset(box, rules.TV2_C), rules.TV2_A, rules.TV2_B)


def place_cells(top):
    """The power cells side by side, rings on y = 0, each with its channel on the left from x = 0 on.

    A cell narrower than its DC block leaves a gap to the next channel.
    """
    placed = {}
    x = 0.0
    for name in CELLS:
        cell = power_cells.build(name, 1.0, 2.5)
        ring = cell.geometry["ring"]
        dx, dy = snap(x + CHANNEL - ring[0]), snap(-ring[1])
        top.add(gdstk.Reference(without_labels(cell.cell, f"{name}_drawn"), (dx, dy)))
        geometry = {key: moved(cell.geometry[key], dx, dy)
                    for key in ("ring", "lv_gate_bar", "hv_gate_bar", "source_strap", "drain_strap")}
        ring = geometry["ring"]
        source = geometry["source_strap"]
        geometry["tie"] = (ring[0], source[1], ring[2], source[3])
        geometry["channel"] = (snap(x), snap(x + CHANNEL))
        placed[SUFFIX[name]] = geometry

        # The next channel keeps clear of this cell's DC block, which dc_blocks puts at the channel, and
        # of the clamp's gate line beside the block
        block_end = x + CHANNEL / 2 + rules.TM1_A / 2 + 0.6 + DC_BLOCK[SUFFIX[name]] + 2 * (rules.MIM_C + 2.0)
        x = snap(max(ring[2], block_end + 4.0))
    return placed


def gate_exits(top, placed):
    """Each cell's gate and cascode gate bars covered in Metal2 and led into the channel to Metal4."""
    for geometry in placed.values():
        centre_x = sum(geometry["channel"]) / 2
        for bar_name, exit_name in (("lv_gate_bar", "in_exit"), ("hv_gate_bar", "cg_exit")):
            bar = geometry[bar_name]
            # Metal2 over the bar keeps 0.24 um from the first finger line, which is wide
            cover = (bar[0], bar[1], snap(bar[2] - 0.02), bar[3])
            rect(top, rules.METAL2, *cover)
            square_column(top, rules.VIA1, (cover[0] + cover[2]) / 2, cover[1] + rules.V1_C1, cover[3] - rules.V1_C1,
                          rules.V1_A, rules.V1_B)
            middle = snap((bar[1] + bar[3]) / 2)
            exit_box = (snap(centre_x - GATE_LINE / 2), middle - 0.5, snap(centre_x + GATE_LINE / 2), middle + 0.5)
            rect(top, rules.METAL2, exit_box[0], exit_box[1], cover[2], exit_box[3])
            geometry[exit_name] = stack(top, exit_box, rules.METAL2, rules.METAL4)


def covered(boxes, x):
    """Merged height of the boxes over the vertical line at x."""
    spans = sorted((box[1], box[3]) for box in boxes if box[0] <= x <= box[2])
    total, reach = 0.0, -float("inf")
    for y0, y1 in spans:
        if y1 > reach:
            total += y1 - max(y0, reach)
            reach = y1
    return total


def sized_bus(top, placed, strap, tm1_boxes, label_x, span, edge, base, upward):
    """A TopMetal2 bus from span[0] to span[1], in pieces between the cells' ring edges.

    Each piece reaches from edge up or down as far as the greatest current across it needs beside the
    TopMetal1 under it, with 0.1 um to spare and at least base, so that the bus carries the cells'
    design current to the label.
    The piece that holds the label carries the greater of the currents from its two sides.
    """
    spans = {name: (placed[suffix][strap][0], placed[suffix][strap][2])
             for name, suffix in SUFFIX.items()}
    currents = buses.cell_currents()
    edges = {x for geometry in placed.values() for x in geometry["ring"][0::2] if span[0] < x < span[1]}
    marks = sorted({span[0], span[1]} | edges)
    pieces = []
    for start, end in zip(marks, marks[1:]):
        needed = max(buses.topmetal2_needed(buses.cut_current(x, spans, currents, label_x), covered(tm1_boxes, x))
                     for x in buses.cuts(start, end, label_x))
        height = max(base, math.ceil(needed / 0.1 - 1e-6) * 0.1 + 0.1)
        box = (start, edge, end, snap(edge + height)) if upward else (start, snap(edge - height), end, edge)
        pieces.append(wire(top, rules.TOPMETAL2, box))
    return pieces


def output_and_ground(top, placed, left, right):
    """The cells' TopMetal1 over their drain and source straps, joined on TopMetal2 and, for VSS, on TopMetal1.

    A strap too short for TopVia2 gets its TopMetal1 widened away from the cell's arrays, over the ring.
    The TopMetal2 buses are sized for the cells' design current on its way to the labels in the 300
    cell, which splits the stage's current most evenly between its two sides.
    """
    reach = rules.TV2_A + 2 * rules.TV2_C
    drains = [wire(top, rules.TOPMETAL1, (box[0], box[1], box[2], max(box[3], snap(box[1] + reach))))
              for box in (geometry["drain_strap"] for geometry in placed.values())]
    ties = [wire(top, rules.TOPMETAL1, (box[0], min(box[1], snap(box[3] - reach)), box[2], box[3]))
            for box in (geometry["tie"] for geometry in placed.values())]
    first, last = placed["400"]["ring"][0], placed["175"]["ring"][2]
    ground_tm1 = wire(top, rules.TOPMETAL1, (0.0, placed["400"]["tie"][1], last,
                                             min(geometry["tie"][3] for geometry in placed.values())))

    output_label, ground_label = centre(placed["300"]["drain_strap"])[0], centre(placed["300"]["tie"])[0]
    top_edge = max(b[3] for b in drains)
    outputs = sized_bus(top, placed, "drain_strap", drains, output_label, (left, right), top_edge,
                        top_edge - min(b[1] for b in drains), upward=False)
    bottom_edge = min(b[1] for b in ties)
    sized_bus(top, placed, "source_strap", ties + [ground_tm1], ground_label, (first, last), bottom_edge,
              max(b[3] for b in ties) - bottom_edge, upward=True)
    for box in drains + ties:
        top_vias(top, box, rules.TOPVIA2)
    return outputs[-1], ground_tm1


def dc_blocks(top, placed, rfin):
    """A DC block under each cell. Its bottom plate is the RF input, reached by a Metal5 neck down to
    the bus, and its top plate is the gate, led left over the plate's whole side into the channel.
    """
    blocks = {}
    for suffix, geometry in placed.items():
        centre_x = sum(geometry["channel"]) / 2
        block = capacitor(f"dc_block_{suffix}", DC_BLOCK[suffix])
        block.place(top, snap(centre_x + rules.TM1_A / 2 + 0.6), snap(rfin[1] - 1.5 - block.height))
        plate = block.pins["top"][1]
        bottom = block.pins["bottom"][1]
        neck = (snap(plate[0] + 2.0), bottom[3], snap(plate[2] - 2.0), rfin[1])
        wire(top, rules.METAL5, neck)
        stack(top, (neck[0], rfin[1], neck[2], rfin[3]), rules.METAL3, rules.METAL5)

        # gate: the channel's Metal4 line down to a pad beside the plate, then TopMetal1 onto the plate
        pad = (snap(centre_x - rules.TM1_A / 2), snap(plate[3] - 2.0 - rules.TM1_A), snap(centre_x + rules.TM1_A / 2),
               snap(plate[3] - 2.0))
        stack(top, pad, rules.METAL4, rules.TOPMETAL1)
        line = geometry["in_exit"]
        wire(top, rules.METAL4, (line[0], pad[1], line[2], line[3]))
        lead = wire(top, rules.TOPMETAL1, (pad[0], plate[1], plate[0] + 1.0, plate[3]))
        blocks[suffix] = dict(plate=plate, lead=lead, bbox=block.bbox)
    return blocks


def clear_of(lane, x, width):
    """x, or the right side of lane where width um from x would reach into it."""
    if lane and x < lane[1] and x + width > lane[0]:
        return snap(lane[1])
    return x


def row_of(top, modules, x, y, gap=GAP, lane=None):
    """Place modules left to right from x, their rings or bodies standing on y, none within lane."""
    for module in modules:
        x = clear_of(lane, x, module.width)
        floor = module.pins["ring"][1][1] if "ring" in module.pins else module.bbox[1]
        module.place(top, x, y - (floor - module.bbox[1]))
        x = module.bbox[2] + gap
    return x


def exit_up(top, pin):
    """A TopMetal1 pad over a strap's exit, for a TopMetal1 line from above."""
    box = pin[1]
    pad = (snap(box[2] - rules.TM1_A), snap(box[3] - rules.TM1_A), box[2], box[3])
    return stack(top, pad, rules.METAL2, rules.TOPMETAL1)


def gate_clamp(top, geometry, suffix):
    """The off-cell gate clamp right under its cell, so that an off cell's gate sees the clamp alone.

    The clamp is turned, so that its source strap faces the cell's VSS tie and its drain strap runs
    left into the channel onto the gate line. Its source strap is joined to the cell's tie on
    TopMetal1. Returns the clamp and the Metal2 end of its gate stub.
    """
    width, fingers = CLAMP[suffix]
    line_x0 = snap(sum(geometry["channel"]) / 2 - GATE_LINE / 2)
    ring_x0 = geometry["ring"][0]
    array = ringed_array(f"gate_clamp_{suffix}", "sg13_lv_nmos", width, 0.13, fingers,
                         exit_reach=snap(ring_x0 - line_x0), strap=CLAMP_STRAP)
    clamp = turned(array, f"gate_clamp_{suffix}_turned")
    ring = clamp.pins["ring"][1]
    clamp.place(top, ring_x0 - (ring[0] - clamp.bbox[0]), -CLAMP_GAP - (ring[3] - clamp.bbox[1]))

    source = clamp.pins["s"][1]
    stack(top, source, rules.METAL5, rules.TOPMETAL1)
    wire(top, rules.TOPMETAL1, (source[0], source[1], source[2], snap(geometry["tie"][1] + 1.0)))
    return clamp, clamp.pins["g"][1]


def bias_group(top, suffix, x, y, lane):
    """Enable-fed replica bias and the enable inverter of one power cell, rings and bodies on y.

    No module lies within lane = (x0, x1), where the clamp's gate line comes down to the off track.
    Returns the router, whose tracks lie under the group, and the TopMetal1 pad of the gate.
    """
    inverter = ringed_array(f"enable_inverter_{suffix}", "sg13_hv_nmos", *INVERTER)
    replica = ringed_array(f"replica_{suffix}", "sg13_lv_nmos", *REPLICA)
    strings = {name: resistor_string(f"bias_{name.lower()}_{suffix}", *size) for name, size in BIAS_STRINGS.items()}
    gate_pad = stack(top, (x, y, snap(x + rules.TM1_A), snap(y + rules.TM1_A)), rules.METAL4, rules.TOPMETAL1)
    end = row_of(top, [inverter, replica, strings["XRD"], strings["XRU"]], snap(gate_pad[2] + GAP), y, lane=lane)

    # The replica capacitor lies over the feed bodies and reaches past them, so both keep clear of the lane
    capacitor_module = capacitor(f"replica_capacitor_{suffix}", REPLICA_CAPACITOR)
    feeds = strings["XRS"].width + GAP + strings["XRF"].width
    end = row_of(top, [strings["XRS"], strings["XRF"]], clear_of(lane, end, max(feeds, capacitor_module.width)), y)

    router = Router(top, snap(y - 3.0))
    for net in ("gate", "replica", "off", "enable", "VDD", "VSS"):
        router.track(net)
    router.connect("gate", gate_pad, rules.METAL4, x=gate_pad[0] + 0.3, joined=True)
    for module, gate, drain in ((inverter, "enable", "off"), (replica, "replica", "replica")):
        router.connect(gate, module.pins["g"][1])
        if drain:
            router.connect(drain, module.pins["d"][1], rules.METAL4)
        tie = module.pins["s"][1]
        router.connect("VSS", (tie[0], tie[1], snap(tie[0] + 1.0), tie[3]), x=tie[0] + 0.8)
    for name, (high, low) in {"XRD": ("off", "VSS"), "XRU": ("VDD", "off"), "XRS": ("enable", "replica"),
                              "XRF": ("replica", "gate")}.items():
        router.connect(high, strings[name].pins["top"][1])
        router.connect(low, strings[name].pins["bottom"][1])

    # replica capacitor over the feed bodies, its plates led down to the replica and VSS tracks
    bodies = strings["XRS"].bbox
    capacitor_module.place(top, bodies[0], snap(bodies[3] - capacitor_module.height - 1.0))
    plate = capacitor_module.pins["top"][1]
    lead = wire(top, rules.TOPMETAL1, (plate[0], snap(plate[1] - 2.5), plate[2], plate[1]))
    pad = (lead[0], lead[1], snap(lead[0] + rules.TM1_A), snap(lead[1] + rules.TM1_A))
    stack(top, pad, rules.METAL4, rules.TOPMETAL1)
    router.connect("replica", (pad[0], pad[1], pad[2], pad[1] + 0.5), rules.METAL4, x=pad[0] + 0.3)
    tab = capacitor_module.pins["right_tab"][1]
    foot = (tab[0], tab[1], tab[2], snap(tab[1] + 2.0))
    stack(top, foot, rules.METAL4, rules.METAL5)
    router.connect("VSS", foot, rules.METAL4, x=tab[2] - 0.3)
    return router, gate_pad, max(end, capacitor_module.bbox[2] + GAP)


def cascode_group(top, x, y):
    """Cascode gate bias below VDD: the VDD-sensing HV clamp under its rppd load, and its divider."""
    clamp = ringed_array("cascode_clamp", "sg13_hv_nmos", *CASCODE_CLAMP)
    diode = ringed_array("cascode_diode", "sg13_lv_nmos", *CASCODE_DIODE)
    strings = {name: resistor_string(f"cascode_{name.lower()}", *size) for name, size in CASCODE_STRINGS.items()}
    end = row_of(top, [clamp, diode] + [strings[name] for name in ("XRL", "XRA", "XRB")], x, y)
    router = Router(top, snap(y - 3.0))
    for net in ("CG", "sense", "diode", "spare", "VDD", "VSS"):
        router.track(net)
    router.connect("sense", clamp.pins["g"][1])
    router.connect("CG", clamp.pins["d"][1], rules.METAL4)
    router.connect("diode", diode.pins["g"][1])
    router.connect("diode", diode.pins["d"][1], rules.METAL4)
    for module in (clamp, diode):
        tie = module.pins["s"][1]
        router.connect("VSS", (tie[0], tie[1], snap(tie[0] + 1.0), tie[3]), x=tie[0] + 0.8)
    for name, (high, low) in {"XRL": ("VDD", "CG"), "XRA": ("VDD", "sense"), "XRB": ("sense", "diode")}.items():
        router.connect(high, strings[name].pins["top"][1])
        router.connect(low, strings[name].pins["bottom"][1])
    return router, end


def decoupling_block(top, x, y_top):
    """The cascode gate's MOS decoupling as one block in one ring, its rows split by a substrate tie.

    Each row holds arrays of ten fingers side by side. Their lines and straps stop at Metal3, so that the
    DC blocks and the stability network's capacitors lie over them on Metal5 and TopMetal1. Each array's
    gate leaves left on Metal2 into the gap before it and rises to a Metal4 bar along the row's middle.
    Returns the block's ring box, the rows' Metal4 bars and the tie's box.
    """
    width, length, fingers = DECOUPLING
    array = nmos_array("sg13_hv_nmos", width, length, fingers, name="decoupling_array", top_metal=rules.METAL3)
    bbox = array.geometry["bbox"]
    bar = array.geometry["gate_bar"]
    strap_low, strap_high = array.geometry["source_strap"], array.geometry["drain_strap"]
    row_height = snap(bbox[3] - bbox[1])
    row_pitch = snap(row_height + 2 * CLEARANCE + RING_WIDTH)
    stack_width = 0.62
    inner_x0 = snap(x + RING_WIDTH + CLEARANCE)
    first_x = snap(inner_x0 - min(bbox[0], bar[0] - stack_width))
    inner_top = snap(y_top - RING_WIDTH - CLEARANCE)

    rows = []
    placed = 0
    for row in range(DECOUPLING_ROWS):
        row_y = snap(inner_top - row * row_pitch - bbox[3])
        count = min(DECOUPLING_COLUMNS, DECOUPLING_ARRAYS - placed)
        origins = [snap(first_x + column * DECOUPLING_PITCH) for column in range(count)]
        for origin in origins:
            top.add(gdstk.Reference(array.cell, (origin, row_y)))
            # gate bar covered in Metal2 and led left to a stack up to the row's Metal4 bar
            low, high = snap(row_y + array.geometry["gate_straps"][0][1]), snap(row_y + array.geometry["gate_straps"][1][3])
            rect(top, rules.METAL2, snap(origin + bar[0]), low, snap(origin + bar[2]), high)
            square_column(top, rules.VIA1, origin + (bar[0] + bar[2]) / 2, low + rules.V1_C1, high - rules.V1_C1,
                          rules.V1_A, rules.V1_B)
            middle = snap(row_y + (bar[1] + bar[3]) / 2)
            stack(top, (snap(origin + bar[0] - stack_width), snap(middle - 1.0), snap(origin + bar[0]), snap(middle + 1.0)),
                  rules.METAL2, rules.METAL4)
        placed += count
        rows.append((row_y, origins))

    # the ring about every row, and the tie between the rows
    last_right = max(snap(origins[-1] + bbox[2]) for _, origins in rows)
    inner = (inner_x0, snap(rows[-1][0] + bbox[1]), last_right, inner_top)
    ring = guard_ring(inner, name="decoupling_ring")
    top.add(gdstk.Reference(ring.cell))
    outer = ring.geometry["outer"]
    ties = []
    for upper, lower in zip(rows, rows[1:]):
        y0 = snap(lower[0] + bbox[3] + CLEARANCE)
        tie = (snap(outer[0] + RING_WIDTH / 2), y0, snap(outer[2] - RING_WIDTH / 2), snap(y0 + RING_WIDTH))
        for layer in (rules.ACTIV, rules.METAL1):
            rect(top, layer, *tie)
        rect(top, rules.PSD, tie[0], snap(tie[1] - rules.PSD_C1), tie[2], snap(tie[3] + rules.PSD_C1))
        square_row(top, rules.CONT, (tie[1] + tie[3]) / 2, snap(outer[0] + RING_WIDTH + 0.2),
                   snap(outer[2] - RING_WIDTH - 0.2), rules.CNT_A, rules.CNT_B)
        ties.append(tie)

    # source and drain rails of each row across the whole ring, onto its sides
    bars = []
    for row_y, origins in rows:
        for strap in (strap_low, strap_high):
            rail = (outer[0], snap(row_y + strap[1]), outer[2], snap(row_y + strap[3]))
            draw_strap(top, rail, vias=False, top_metal=rules.METAL3)
            for side in (outer[0] + RING_WIDTH / 2, outer[2] - RING_WIDTH / 2):
                square_column(top, rules.VIA1, side, rail[1] + rules.MN_C1, rail[3] - rules.MN_C1, rules.V1_A, rules.V1_B)
        middle = snap(row_y + (bar[1] + bar[3]) / 2)
        bars.append(wire(top, rules.METAL4, (snap(origins[0] + bar[0] - stack_width), snap(middle - 1.0),
                                             snap(origins[-1] + bbox[2]), snap(middle + 1.0))))
    return outer, bars, ties


def stability_network(top, x, y, rfin, output, vss_rail, riser_x, column_x):
    """The series RC feedback from the output to the input and the RC damping of the output.

    The two capacitors stand in a column from y down over the decoupling, and the three rppd stand in a
    row above the input bus right of column_x, under the monitor's room. The output comes down on
    TopMetal2 at column_x, turns right over the rppd onto XRD and comes down again onto the feedback
    capacitor's top plate. VSS comes up on a Metal4 riser at riser_x from the groups' rail.
    Returns the riser's right side, the capacitors' box, the rppd row's right side and the x span of
    the damping node's TopMetal1 lead.
    """
    feedback = capacitor("feedback_capacitor", STABILITY_CAPACITOR).place(top, x, snap(y - 19.2))
    damping = capacitor("damping_capacitor", STABILITY_CAPACITOR).place(top, x, snap(feedback.bbox[1] - 1.5 - 19.2))
    resistors = {name: resistor_string(f"stability_{name.lower()}", w, l, 1) for name, (w, l) in STABILITY_RESISTORS.items()}
    turn = (snap(rfin[3] + 18.0), snap(rfin[3] + 18.0 + TM2_LINE))
    row_top = snap(turn[0] - 1.0)
    place = snap(column_x + TM2_LINE + 2.0)
    for name in ("XRF", "XRD", "XRS"):
        resistors[name].place(top, place, snap(row_top - resistors[name].height))
        place = snap(resistors[name].bbox[2] + 2.0)

    # input ends of XRF and XRS down onto the input bus
    for name in ("XRF", "XRS"):
        head = resistors[name].pins["bottom_head"][1]
        wire(top, rules.METAL2, (head[0], snap(rfin[3] - 0.5), head[2], head[3]))

    # output down at column_x, right over XRD's top head and down onto the feedback capacitor's top plate
    plate = feedback.pins["top"][1]
    drop = (snap(x - 2.0 - TM2_LINE), plate[1], snap(x - 2.0), turn[1])
    wire(top, rules.TOPMETAL2, drop)
    wire(top, rules.TOPMETAL2, (column_x, turn[0], drop[2], turn[1]))
    wire(top, rules.TOPMETAL2, (column_x, turn[0], snap(column_x + TM2_LINE), output[1] + 1.0))
    wire(top, rules.TOPMETAL2, (drop[0], plate[1], plate[2], plate[3]))
    top_vias(top, plate, rules.TOPVIA2)
    head = resistors["XRD"].pins["top_head"][1]
    landing = stack(top, (head[0], head[1], snap(head[0] + TM2_LINE), snap(head[1] + TM2_LINE)), rules.METAL2,
                    rules.TOPMETAL2)
    wire(top, rules.TOPMETAL2, (landing[0], landing[1], landing[2], turn[1]))

    # feedback node: XRF's top head down on Metal4 and across onto the feedback capacitor's left tab
    head = resistors["XRF"].pins["top_head"][1]
    tab = feedback.pins["left_tab"][1]
    riser = stack(top, (head[0], head[1], snap(head[0] + 1.0), snap(head[1] + 1.0)), rules.METAL2, rules.METAL4)
    across = (riser[0], snap(tab[3] - 3.0), tab[2], snap(tab[3] - 1.0))
    wire(top, rules.METAL4, (riser[0], across[1], riser[2], riser[3]))
    wire(top, rules.METAL4, across)
    stack(top, (tab[0], across[1], tab[2], across[3]), rules.METAL4, rules.METAL5)

    # damping node: XRD's bottom head down on TopMetal1 and across onto the damping capacitor's top plate
    head = resistors["XRD"].pins["bottom_head"][1]
    plate = damping.pins["top"][1]
    lead_x = snap(min(head[2], drop[0] - 0.5) - rules.TM1_A)
    landing = stack(top, (lead_x, snap(head[3] - rules.TM1_A), snap(lead_x + rules.TM1_A), head[3]), rules.METAL2,
                    rules.TOPMETAL1)
    middle = snap((plate[1] + plate[3]) / 2)
    wire(top, rules.TOPMETAL1, (landing[0], snap(middle - 1.0), landing[2], landing[3]))
    wire(top, rules.TOPMETAL1, (landing[0], snap(middle - 1.0), snap(plate[0] + 1.0), snap(middle + 1.0)))

    # VSS: XRS's top head and the damping capacitor's bottom plate onto a riser from the groups' rail
    head = resistors["XRS"].pins["top_head"][1]
    if riser_x < resistors["XRS"].bbox[2] + 1.0 or riser_x < damping.bbox[2] + 1.0:
        raise ValueError(f"the stability network's VSS riser at x = {riser_x} um would cross it")
    riser = (riser_x, vss_rail[0], snap(riser_x + 2.0), snap(head[1] + 1.0))
    wire(top, rules.METAL4, riser)
    stack(top, (riser[0], vss_rail[0], riser[2], vss_rail[1]), rules.METAL3, rules.METAL4)
    wire(top, rules.METAL2, (head[0], head[1], riser[2], snap(head[3] + 0.2)))
    stack(top, (riser[0], head[1], riser[2], snap(head[1] + 1.0)), rules.METAL2, rules.METAL4)
    tab = damping.pins["right_tab"][1]
    foot = stack(top, (tab[0], tab[1], tab[2], snap(tab[1] + 2.0)), rules.METAL4, rules.METAL5)
    wire(top, rules.METAL4, (foot[0], foot[1], riser[2], foot[3]))
    boxes = (feedback.bbox[0], damping.bbox[1], feedback.bbox[2], feedback.bbox[3])
    return riser[2], boxes, resistors["XRS"].bbox[2], (landing[0], snap(plate[0] + 1.0))


def free_columns(blocked, x0, x1, width, step):
    """Left edges of columns width um wide from x0 to x1, step um apart, that meet no blocked (x0, x1)."""
    columns = []
    x = x0
    while x + width <= x1:
        if all(x + width <= low or x >= high for low, high in blocked):
            columns.append(snap(x))
            x += step
        else:
            x += 0.5
    return columns


def draw():
    top = gdstk.Cell("pa_stage")
    placed = place_cells(top)
    gate_exits(top, placed)
    right = placed["175"]["ring"][2]
    output, ground_tm1 = output_and_ground(top, placed, 0.0, snap(right + 6.0))
    clamps = {suffix: gate_clamp(top, geometry, suffix) for suffix, geometry in placed.items()}
    rfin_top = snap(min(clamp.bbox[1] for clamp, _ in clamps.values()) - 1.0)
    rfin = stack(top, (0.0, rfin_top - RFIN_HEIGHT, right, rfin_top), rules.METAL2, rules.METAL3)
    blocks = dc_blocks(top, placed, rfin)
    monitor = (snap(right + 8.0), 0.0, snap(right + 8.0 + MONITOR_WIDTH), max(g["ring"][3] for g in placed.values()))
    riser_x = -7.0

    # decoupling under the DC blocks, its ring joined to the clamps' rings above on Metal1 under the input bus
    ring, bars, ties = decoupling_block(top, -3.0, snap(rfin[1] - 1.5))
    cascode_x = snap(max(monitor[2] + 4.0, ring[2] + 6.0))
    for clamp, _ in clamps.values():
        clamp_ring = clamp.pins["ring"][1]
        for x in range(int(clamp_ring[0]) + 2, int(clamp_ring[2]) - 2, 6):
            wire(top, rules.METAL1, (float(x), ring[3] - RING_WIDTH, float(x + 1), clamp_ring[1] + RING_WIDTH))

    # Bias groups under the decoupling. Each gate pad rises on TopMetal1 to its plate, with a jog on a
    # level of its own where the pad does not lie under the plate. Later groups jog higher, so that no
    # jog crosses a rise of another group.
    group_y = snap(ring[1] - 1.5 - 25.1)
    routers = {}
    blocked = []
    start = -4.0
    for level, (suffix, block) in enumerate(blocks.items()):
        plate = block["plate"]
        blocked.append((block["bbox"][0] - 2.0, block["bbox"][2] + 2.0))
        # The clamp's gate runs right on Metal2 past the DC block, down on TopMetal1 over the decoupling,
        # and on Metal4 through a lane in the bias group to its off track.
        off_x = snap(block["bbox"][2] + 1.5)
        following = [geometry["channel"][0] for geometry in placed.values() if geometry["channel"][0] > off_x]
        limit = min(following, default=right + 8.0) - 1.5
        if off_x > limit:
            raise ValueError(f"the {suffix} clamp's gate line at x = {off_x} um would reach the next channel")
        router, pad, start = bias_group(top, suffix, snap(max(start, plate[0] - 8.0)), group_y,
                                        (snap(off_x - 1.2), snap(off_x + 1.2)))
        routers[suffix] = router
        stub = clamps[suffix][1]
        lane = (snap(off_x - rules.TM1_A / 2), snap(off_x + rules.TM1_A / 2))
        wire(top, rules.METAL2, (stub[0], stub[1], lane[1], snap(stub[1] + 1.0)))
        stack(top, (lane[0], snap(stub[1] - 0.64), lane[1], snap(stub[1] + 1.0)), rules.METAL2, rules.TOPMETAL1)
        below = (lane[0], snap(ring[1] - 1.0 - rules.TM1_A), lane[1], snap(ring[1] - 1.0))
        wire(top, rules.TOPMETAL1, (lane[0], below[1], lane[1], stub[1]))
        stack(top, below, rules.METAL4, rules.TOPMETAL1)
        router.connect("off", below, rules.METAL4, x=off_x, joined=True)
        blocked.append((lane[0] - 2.0, lane[1] + 2.0))

        skirt = wire(top, rules.TOPMETAL1, (plate[0], snap(plate[1] - 1.2), plate[2], snap(plate[1] + 0.5)))
        target = min(max(pad[0], plate[0]), snap(plate[2] - rules.TM1_A))
        blocked.append((min(pad[0], target) - 2.0, max(pad[2], target + rules.TM1_A) + 2.0))
        if target == pad[0]:
            wire(top, rules.TOPMETAL1, (pad[0], pad[1], pad[2], skirt[3]))
            continue
        jog = snap(pad[3] + 2.0 + 3.6 * level)
        wire(top, rules.TOPMETAL1, (pad[0], pad[1], pad[2], snap(jog + rules.TM1_A)))
        wire(top, rules.TOPMETAL1, (min(pad[0], target), jog, max(pad[2], snap(target + rules.TM1_A)),
                                    snap(jog + rules.TM1_A)))
        wire(top, rules.TOPMETAL1, (target, jog, snap(target + rules.TM1_A), skirt[3]))
    routers["cascode"], start = cascode_group(top, start, group_y)

    # VDD and VSS rails under every group, and the enable tracks' pins
    for net in ("VDD", "VSS"):
        spans = [x for router in routers.values() for x in [s for span in router.nets.get(net, []) for s in span]]
        y0, y1 = routers["400"].track(net)
        rail_end = wire(top, rules.METAL3, (riser_x if net == "VSS" else min(spans), y0, max(spans), y1))[2]
    tracks = {suffix: router.draw_tracks() for suffix, router in routers.items()}
    for suffix in ("400", "300", "175"):
        box = tracks[suffix]["enable"]
        label(top, rules.METAL3, ENABLE[suffix], box[0] + 0.3, (box[1] + box[3]) / 2)
    vdd = tracks["400"]["VDD"]
    label(top, rules.METAL3, "VDD", vdd[0] + 0.3, (vdd[1] + vdd[3]) / 2)

    # stability network over the decoupling's right end, its resistors right of the ring
    vss_rail = routers["400"].track("VSS")
    wire(top, rules.METAL3, (snap(rail_end - 1.0), vss_rail[0], snap(cascode_x - 1.0), vss_rail[1]))
    network_x = snap(ring[2] - 2.0 - 23.2)
    _, network, rfin_end, lead = stability_network(top, network_x, snap(rfin[1] - 1.5), rfin, output, vss_rail,
                                                   snap(cascode_x - 3.0), snap(right + 4.0))
    blocked += [(network[0] - 2.0, network[2] + 2.0), (lead[0] - 2.0, lead[1] + 2.0)]
    for layer in (rules.METAL2, rules.METAL3):
        wire(top, layer, (rfin[2] - 1.0, rfin[1], rfin_end, rfin[3]))
    stack(top, (snap(rfin[2] + 0.3), rfin[1], rfin_end, rfin[3]), rules.METAL2, rules.METAL3)

    # Cascode gate: a TopMetal1 bus with TopMetal2 over it above the cells, the channels' lines up to
    # it, and TopMetal2 risers at both ends down to the decoupling's collector, the right one from the
    # cascode bias.
    # The bus's TopMetal2 keeps 5 um from the output's, as TM2.bR asks of wide lines side by side.
    bus_y = snap(max(geometry["ring"][3] for geometry in placed.values()) + 1.0)
    left_riser = (-6.0, -2.0)
    right_riser = (cascode_x, snap(cascode_x + 4.0))
    upper = wire(top, rules.TOPMETAL2, (left_riser[0], snap(output[3] + 5.0), right_riser[1], snap(output[3] + 8.0)))
    bus = wire(top, rules.TOPMETAL1, (left_riser[0], bus_y, right_riser[1], upper[3]))
    top_vias(top, upper, rules.TOPVIA2)
    for geometry in placed.values():
        line = geometry["cg_exit"]
        wire(top, rules.METAL4, (line[0], line[1], line[2], bus[3]))
        stack(top, (snap(line[0] - 0.07), bus[1], snap(line[2] + 0.07), bus[3]), rules.METAL4, rules.TOPMETAL1)
    middle = snap((ties[0][1] + ties[0][3]) / 2)
    collector = wire(top, rules.TOPMETAL2, (left_riser[0], snap(middle - 2.5), right_riser[1], snap(middle + 2.5)))
    for riser in (left_riser, right_riser):
        wire(top, rules.TOPMETAL2, (riser[0], collector[1], riser[1], upper[3]))
    cg_track = tracks["cascode"]["CG"]
    foot = (right_riser[0], snap(cg_track[1] - 0.45), right_riser[1], snap(cg_track[1] + 1.55))
    wire(top, rules.METAL3, (cg_track[2] - 0.5, cg_track[1], foot[2], cg_track[3]))
    stack(top, foot, rules.METAL3, rules.TOPMETAL2)
    wire(top, rules.TOPMETAL2, (foot[0], foot[1], foot[2], collector[3]))

    # collector taps: Metal4 across both rows' bars, up to TopMetal2 where no capacitor or line lies over
    for x in free_columns(blocked, ring[0] + 1.0, ring[2] - 4.0, 3.0, 12.0):
        wire(top, rules.METAL4, (x, bars[-1][1], snap(x + 3.0), bars[0][3]))
        stack(top, (x, collector[1], snap(x + 3.0), collector[3]), rules.METAL4, rules.TOPMETAL2)

    # VSS riser at the left, from the groups' rail to the cells' TopMetal1 bus, and the decoupling's ring onto it
    rail = routers["400"].track("VSS")
    riser = (riser_x, rail[0], snap(riser_x + 2.0), ground_tm1[3])
    wire(top, rules.METAL4, riser)
    stack(top, (riser[0], rail[0], riser[2], rail[1]), rules.METAL3, rules.METAL4)
    stack(top, (riser[0], ground_tm1[1], riser[2], ground_tm1[3]), rules.METAL4, rules.TOPMETAL1)
    wire(top, rules.TOPMETAL1, (riser[0], ground_tm1[1], ground_tm1[0] + 1.0, ground_tm1[3]))
    for tie in ties:
        stack(top, (riser[0], tie[1] - 0.5, riser[2], tie[3] + 0.5), rules.METAL1, rules.METAL4)
        wire(top, rules.METAL1, (riser[0], tie[1], tie[0] + 1.0, tie[3]))

    # The monitor's pins stand in its place on Metal2 until the monitor is drawn there
    for index, name in enumerate(("TEMP_P", "TEMP_N", "PROC")):
        pin = wire(top, rules.METAL2, (snap(monitor[0] + 2.0 + 3.0 * index), snap(monitor[1] + 2.0),
                                       snap(monitor[0] + 3.0 + 3.0 * index), snap(monitor[1] + 3.0)))
        label(top, rules.METAL2, name, *centre(pin))

    for suffix, geometry in placed.items():
        bar = geometry["lv_gate_bar"]
        label(top, rules.METAL2, f"gate{suffix}", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    label(top, rules.TOPMETAL1, "RFOUT", *centre(placed["300"]["drain_strap"]))
    label(top, rules.TOPMETAL1, "VSS", *centre(placed["300"]["tie"]))
    label(top, rules.METAL3, "RFIN", *centre(rfin))
    capacitors = [block["bbox"] for block in blocks.values()] + [network]
    return top, {"monitor": monitor, "decoupling": ring, "capacitors": capacitors}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()
    try:
        stage, _ = draw()
    except ValueError as error:
        sys.exit(f"stage refused: {error}")
    folder = pathlib.Path(arguments.out) / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(stage, *stage.dependencies(True))
    library.write_gds(folder / "pa_stage.gds")
    (x0, y0), (x1, y1) = stage.bounding_box()
    print(f"pa_stage: {x1 - x0:.3f} x {y1 - y0:.3f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    main()

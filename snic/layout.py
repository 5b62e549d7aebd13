import argparse
import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import klayout.db as db

from . import devices, template
from .template import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PIN, PSD, TEXT,
                       VIA1, VIA2)

ROOT = Path(__file__).resolve().parent.parent
DBU = 0.001

# landing pads of a 0.19 um via as (along, across) half sizes, the endcap lying along
VIA_HALF = template.VIA_SIZE / 2
PAD_METAL1 = (VIA_HALF + 0.05, VIA_HALF + 0.01)
PAD_UPPER = (VIA_HALF + 0.05, VIA_HALF + 0.005)
PAD_STACK = (0.23, VIA_HALF + 0.01)
STACK_HALF = 0.19

# gate contacts drawn here: poly pad, its Metal1 and the distances to Activ
CONT_HALF = template.CONT_SIZE / 2
POLY_PAD_HALF = CONT_HALF + 0.07
GATE_METAL1 = (CONT_HALF + 0.05, CONT_HALF)
BAR_GAP = 0.07
BAR_HEIGHT = 0.32
CONT_ACTIV_SPACE = 0.14

# left for right, upside down, both
TURNS = {(False, False): db.DCplxTrans(), (True, False): db.DCplxTrans(1, 180, True, 0, 0),
         (False, True): db.DCplxTrans(1, 0, True, 0, 0), (True, True): db.DCplxTrans(1, 180, False, 0, 0)}

SPACINGS = {ACTIV: template.ACTIV_SPACE, GATPOLY: template.GATPOLY_SPACE, CONT: template.CONT_SPACE,
            METAL1: template.METAL1_SPACE, VIA1: template.VIA_SPACE, METAL2: template.METAL2_SPACE,
            VIA2: template.VIA_SPACE, METAL3: template.METAL3_SPACE, PSD: template.PSD_SPACE}


class LayoutError(RuntimeError):
    pass


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def snap(value):
    return round(value / template.GRID) * template.GRID


class Terminals:
    """A placed device's Activ, gate fingers, and source/drain and gate contact Metal1, all sorted left to right."""

    def __init__(self, layout, cell, transform):
        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).transformed(transform).merged()

        def boxes(found):
            return sorted((piece.bbox().to_dtype(DBU) for piece in found.each()), key=lambda one: (one.center().x, one.center().y))

        activ, poly, contacts, metal = region(ACTIV), region(GATPOLY), region(CONT), region(METAL1)
        self.name = cell.name
        self.activ = activ.bbox().to_dtype(DBU)
        self.poly = poly.bbox().to_dtype(DBU)
        self.fingers = boxes(poly.interacting(activ))
        self.sd = boxes(metal.interacting(contacts & activ))
        self.gates = boxes(metal.interacting((contacts & poly) - activ))
        if not self.sd or not self.fingers:
            raise LayoutError(f"{cell.name} has no gate finger or source/drain contact")

    def gate(self, index=0):
        if not self.gates:
            raise LayoutError(f"{self.name} is drawn without gate contacts")
        return self.gates[index]


class Cell:
    def __init__(self, name, width_sites, found, shapes, schematic=None):
        self.name = name
        self.schematic = schematic
        self.sites = self.width = None
        if width_sites is not None:
            self.set_width(width_sites)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.devices = {one.name: one for one in found}
        self.masters = {}
        for one in found:
            if one.cell in self.masters:
                continue
            source = db.Layout()
            source.read(str(shapes[one.cell]))
            if not source.has_cell(one.cell):
                raise LayoutError(f"{shapes[one.cell]} holds no cell {one.cell}")
            master = self.layout.create_cell(one.cell)
            master.copy_tree(source.cell(one.cell))
            self.masters[one.cell] = master
        self.frame = {}
        self.labels = []
        self.placed = {}

    def set_width(self, width_sites):
        template.tap_tracks(width_sites)
        self.sites = width_sites
        self.width = width_sites * template.SITE

    # placing devices

    def device(self, name):
        if name not in self.devices:
            raise LayoutError(f"{self.name} places {name}, which its device list does not name")
        return self.devices[name]

    def _terminals(self, name, transform):
        return Terminals(self.layout, self.masters[self.device(name).cell], transform.to_itrans(DBU))

    def _transform(self, name, x, y, mirror, flip):
        turn = TURNS[bool(mirror), bool(flip)]
        centre = self._terminals(name, turn).activ.center()
        return db.DCplxTrans(db.DVector(snap(x - centre.x), snap(y - centre.y))) * turn

    def draft(self, name, mirror=False, flip=False):
        """A device's terminals with its Activ centred on the origin, placed nowhere."""
        return self._terminals(name, self._transform(name, 0, 0, mirror, flip))

    def place(self, name, x, y, mirror=False, flip=False):
        """Places a device with its Activ centred on (x, y); mirror turns it left for right, flip upside down."""
        if name in self.placed:
            raise LayoutError(f"{name} is placed twice")
        transform = self._transform(name, x, y, mirror, flip)
        self.top.insert(db.DCellInstArray(self.masters[self.device(name).cell].cell_index(), transform))
        self.placed[name] = self._terminals(name, transform)
        return self.placed[name]

    # drawing

    def rect(self, layer, shape, frame=False):
        shape = db.DBox(snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top))
        if shape.width() <= 0 or shape.height() <= 0:
            raise LayoutError(f"{self.name}: an empty shape on {layer_name(layer)} at {shape}")
        if frame:
            self.frame.setdefault(layer, []).append(shape)
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        return shape

    def wire(self, layer, points, width=0.16):
        """A Manhattan wire through the points, its ends extended by half its width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise LayoutError(f"{self.name}: the wire from ({x1}, {y1}) to ({x2}, {y2}) is not Manhattan")
            self.rect(layer, box(x1, y1, x2, y2).enlarged(half, half))

    def via(self, x, y, upto=METAL2, along="y", upper_along="y", small=False):
        """A Via1, and a Via2 over it when upto is Metal3, with pads long in x or y on Metal1 and Metal2.
        A stack gets a Metal1 pad big enough for the area rule unless small, where its wire already is."""
        def pad(halves, direction):
            wide, narrow = halves
            sizes = (wide, narrow) if direction == "x" else (narrow, wide)
            return box(x - sizes[0], y - sizes[1], x + sizes[0], y + sizes[1])

        cut = box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
        metal1 = self.rect(METAL1, pad(PAD_METAL1 if upto == METAL2 or small else PAD_STACK, along))
        self.rect(VIA1, cut)
        if upto == METAL2:
            self.rect(METAL2, pad(PAD_UPPER, upper_along))
        else:
            self.rect(METAL2, box(x - STACK_HALF, y - STACK_HALF, x + STACK_HALF, y + STACK_HALF))
            self.rect(VIA2, cut)
        return metal1

    def bias(self, net, x, along="x", small=False):
        """A via stack from Metal1 at x up to the VBN or VBP track. Returns its Metal1 pad."""
        return self.via(x, {"VBN": template.VBN_Y, "VBP": template.VBP_Y}[net], upto=METAL3, along=along, small=small)

    def gate_contact(self, x, y, along="x"):
        """A contact on a poly pad, its Metal1 long in x or y. Returns the Metal1."""
        wide, narrow = GATE_METAL1 if along == "x" else GATE_METAL1[::-1]
        self.rect(GATPOLY, box(x - POLY_PAD_HALF, y - POLY_PAD_HALF, x + POLY_PAD_HALF, y + POLY_PAD_HALF))
        self.rect(CONT, box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF))
        return self.rect(METAL1, box(x - wide, y - narrow, x + wide, y + narrow))

    def gate_bar(self, device, side, left=None, right=None, height=BAR_HEIGHT):
        """A poly bar joining every finger's end on one side, off Activ by the poly to Activ space. Returns it."""
        fingers = device.fingers
        if side == "top":
            bottom = device.activ.top + BAR_GAP
        else:
            bottom = device.activ.bottom - BAR_GAP - height
        start = fingers[0].left if left is None else min(left, fingers[0].left)
        end = fingers[-1].right if right is None else max(right, fingers[-1].right)
        return self.rect(GATPOLY, box(start, bottom, end, bottom + height))

    def bar_contact_y(self, device, side):
        """The height of a contact on a gate bar, clear of Activ by the contact rule."""
        if side == "top":
            return device.activ.top + CONT_ACTIV_SPACE + CONT_HALF + 0.01
        return device.activ.bottom - CONT_ACTIV_SPACE - CONT_HALF - 0.01

    def to_vss(self, terminal):
        self.rect(METAL1, box(terminal.left, terminal.top, terminal.right, template.VSS_Y))

    def to_vdd(self, terminal):
        """Joins a terminal to the ntap strap of the nearest tap site, the only Metal1 that meets the VDD taps."""
        x = min((template.track_x(index) for index in template.tap_tracks(self.sites)), key=lambda one: abs(one - terminal.center().x))
        half = template.NTAP_STRAP / 2
        self.rect(METAL1, box(x - half, terminal.bottom, x + half, template.VDD_Y))

    def bridge_to_vdd(self, terminal):
        """Runs a terminal straight up and bridges the two ntap straps around it, for a column off the site grid."""
        x, half = terminal.center().x, template.NTAP_STRAP / 2
        straps = [template.track_x(index) for index in template.tap_tracks(self.sites)]
        left = max([one for one in straps if one <= x] or [straps[0]])
        right = min([one for one in straps if one > x] or [straps[-1]])
        strap_bottom = template.NTAP_Y - CONT_HALF
        self.rect(METAL1, box(terminal.left, terminal.bottom, terminal.right, template.VDD_Y))
        self.rect(METAL1, box(min(left, x) - half, strap_bottom, max(right, x) + half, template.VDD_Y))

    def pin(self, net, track, reach=None):
        """A Metal2 pin on a site track over the pin span, its wire running on to reach when given."""
        x = template.track_x(track)
        half = template.PIN_WIDTH / 2
        shape = box(x - half, template.PIN_BOTTOM, x + half, template.PIN_TOP)
        self.rect(METAL2, shape)
        if reach is not None:
            self.rect(METAL2, box(x - half, min(reach, template.PIN_BOTTOM), x + half, max(reach, template.PIN_TOP)))
        self.label(net, METAL2, shape)
        return x

    def name_net(self, net, layer, x, y):
        """A text label alone, which names an inner net for probes and makes no pin."""
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, x, y))

    def label(self, net, layer, shape):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(shape)
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, shape.center().x, shape.center().y))
        self.labels.append((net, layer, shape))

    # template

    def frame_shapes(self):
        width, height = self.width, template.HEIGHT
        half_rail, half_bias = template.RAIL_WIDTH / 2, template.BIAS_WIDTH / 2
        self.rect(BOUNDARY, box(0, 0, width, height), frame=True)

        # rails and bias tracks
        for net, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
            self.label(net, METAL1, self.rect(METAL1, box(0, y - half_rail, width, y + half_rail), frame=True))
        for net, y in (("VBN", template.VBN_Y), ("VBP", template.VBP_Y)):
            self.label(net, METAL3, self.rect(METAL3, box(0, y - half_bias, width, y + half_bias), frame=True))

        # wells and implants
        ntap_bottom = template.NTAP_Y - template.TAP_HEIGHT / 2
        self.rect(NWELL, box(0, template.NWELL_BOTTOM, width, height), frame=True)
        self.rect(PSD, box(0, template.PSD_EDGE, width, ntap_bottom - template.PSD_NTAP_SPACE), frame=True)

        # taps, kept in from the sides to clear a neighbour's and enclosed by the cell's own NWell and pSD
        half_tap = template.TAP_HEIGHT / 2
        inset = {template.PTAP_Y: template.margin(template.ACTIV_SPACE), template.NTAP_Y: template.NWELL_NTAP_ENCLOSURE}
        for y, side in inset.items():
            self.rect(ACTIV, box(side, y - half_tap, width - side, y + half_tap), frame=True)
        self.rect(PSD, box(0, template.PTAP_Y - half_tap - template.PSD_ENCLOSURE,
                           width, template.PTAP_Y + half_tap + template.PSD_ENCLOSURE), frame=True)
        for index in template.tap_tracks(self.sites):
            x = template.track_x(index)
            for y in inset:
                self.rect(CONT, box(x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF), frame=True)
            self.rect(METAL1, box(x - template.NTAP_STRAP / 2, template.NTAP_Y - CONT_HALF,
                                  x + template.NTAP_STRAP / 2, template.VDD_Y), frame=True)

    # checks

    def faults(self):
        """Shapes of the cell's own that come closer to an edge than half their spacing rule, and stray pins."""
        found = []
        width, height = self.width, template.HEIGHT
        for layer, spacing in SPACINGS.items():
            region = db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()
            region -= db.Region([shape.to_itype(DBU) for shape in self.frame.get(layer, [])])
            keep = template.margin(spacing) - 1e-6
            for piece in region.each():
                shape = piece.bbox().to_dtype(DBU)
                if shape.left < keep or shape.right > width - keep:
                    found.append(f"{layer_name(layer)} at {shape} is within {keep:.3g} um of the left or right edge")
                if shape.bottom < keep or shape.top > height - keep:
                    found.append(f"{layer_name(layer)} at {shape} is within {keep:.3g} um of the top or bottom edge")
        for net, layer, shape in self.labels:
            if layer == METAL2:
                x = shape.center().x
                if abs(template.nearest_track(x) - x) > 1e-6 or (shape.bottom, shape.top) != (template.PIN_BOTTOM, template.PIN_TOP):
                    found.append(f"the pin {net} at {shape} is off its site track or pin span")
        return found

    def write(self, path):
        if self.width is None:
            raise LayoutError(f"{self.name} has no width")
        self.frame_shapes()
        if faults := self.faults():
            raise LayoutError(f"{self.name}: " + "; ".join(faults))
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


# rows of devices routed over Metal2 tracks

N_TOP = template.NWELL_BOTTOM - 0.31
P_TOP = 6.56
N_TRACKS = [round(1.45 + 0.41 * index, 3) for index in range(8)]
P_TRACKS = [5.40, 5.81, 6.22]
ROW_GAP = 0.5
CONTACT_GAP = 0.62
CONTACT_OFFSET = 0.27
TRACK_SPACE = template.METAL2_SPACE
RISER_PITCH = 0.45
SEGMENT_MIN = 0.75
STRIPE = 0.16
STACK_STRIPE = 0.45
STRIPE_LENGTH_MIN = 0.45


@dataclasses.dataclass
class Terminal:
    net: str
    zone: str
    x: float
    width: float
    shape: db.DBox
    device: str

    def stripe(self, y_low, y_high):
        half = self.width / 2
        return box(self.x - half, min(self.shape.bottom, y_low), self.x + half, max(self.shape.top, y_high))


def place_rows(cell, nmos, pmos, start):
    """Places NMOS Activ tops on one line and PMOS on another, left to right; a number in a row is extra space."""
    ends = []
    for row, top, model in ((nmos, N_TOP, "sg13_lv_nmos"), (pmos, P_TOP, "sg13_lv_pmos")):
        x = start
        for entry in row:
            if isinstance(entry, (int, float)):
                x += entry
                continue
            if cell.device(entry).model != model:
                raise LayoutError(f"{entry} is no {model} and cannot sit in its row")
            draft = cell.draft(entry)
            cell.place(entry, x + draft.activ.width() / 2, top - draft.activ.height() / 2)
            x += draft.activ.width() + (CONTACT_GAP if cell.device(entry).gate == "none" else ROW_GAP)
        ends.append(x)
    return max(ends)


def terminals_of(cell):
    """Every source/drain column and gate contact of the placed devices with its net, rails on outer columns."""
    found = []
    for name, device in cell.placed.items():
        model, _, _, _, _, nodes = cell.schematic.devices[name]
        drain, gate, source, bulk = nodes
        zone = "n" if model == "sg13_lv_nmos" else "p"
        if bulk != {"n": "VSS", "p": "VDD"}[zone]:
            raise LayoutError(f"{name} has its bulk on {bulk}; the template ties NMOS to VSS and PMOS to VDD")
        outer, inner = (source, drain) if source in ("VSS", "VDD") else (drain, source)
        for index, column in enumerate(device.sd):
            found.append(Terminal(outer if index % 2 == 0 else inner, zone, column.center().x, column.width(), column, name))
        style = cell.device(name).gate
        if style not in ("top", "none"):
            raise LayoutError(f"{name} has its gate contacts at the {style}; routed rows take top or none")
        if style == "top" and cell.device(name).l < STRIPE_LENGTH_MIN:
            raise LayoutError(f"{name} is too short (l < {STRIPE_LENGTH_MIN:g} um) for a gate stripe between its columns; "
                              "draw it with gate contact none")
        if style == "none":
            x = device.activ.right + CONTACT_OFFSET
            cell.gate_bar(device, "top", right=x)
            # a PMOS pad lies flat to keep clear of the ntap straps above it
            metal = cell.gate_contact(x, cell.bar_contact_y(device, "top"), along="y" if zone == "n" else "x")
            found.append(Terminal(gate, zone, x, STRIPE, metal, name))
        else:
            found += [Terminal(gate, zone, pad.center().x, STRIPE, pad, name) for pad in device.gates]
    return found


def assign_tracks(segments, tracks, allowed, zone):
    """Left-edge packing of net segments {net: (left, right)} onto tracks, nets held to one track first.
    Returns {net: y}."""
    taken, chosen = {track: [] for track in tracks}, {}

    def fits(track, left, right):
        return all(left - end >= TRACK_SPACE - 1e-6 or begin - right >= TRACK_SPACE - 1e-6 for begin, end in taken[track])

    def held(net):
        return len(allowed.get(net, tracks)) != 1

    for net in sorted(segments, key=lambda one: (held(one), segments[one][0], one)):
        left, right = segments[net]
        free = [track for track in tracks if track in allowed.get(net, tracks) and fits(track, left, right)]
        if not free:
            raise LayoutError(f"no free {zone} track for {net} from x = {left:.3f} to {right:.3f}; reorder the row")
        chosen[net] = free[0]
        taken[free[0]].append((left, right))
    return chosen


PIN_TRACKS = {"in": None, "jump": None, "low": [N_TRACKS[0]], "p1": [P_TRACKS[1]], "p2": [P_TRACKS[2]]}
# a jump's Metal2 ends this far inside the nearest pin; further jumps step a riser pitch inwards, since Magic
# joins Via2 cuts at the minimum space, as those of two jumps on neighbouring tracks would be
JUMP_INSET = 0.5


def route_rows(cell, nmos, pmos, pins=(), pin_track=1, names=()):
    """Places two rows of devices and wires every net: Metal1 columns up or down to a Metal2 track of each row,
    Metal3 risers between the rows, rails and bias tracks directly.

    pins lists (net, side, track) for pins at the left or right end of the rows: track "in" is a track inside the
    pin span, which only the pin next to the devices may take, "low" the lowest NMOS track, which passes under
    the pins nearer the devices, "p1" or "p2" a PMOS track above the pin span, and "jump" a track inside the span
    that hops over the pins nearer the devices on Metal3. names lists inner nets that get a text label on their NMOS track."""
    for net, side, kind in pins:
        if side not in ("left", "right") or kind not in PIN_TRACKS:
            raise LayoutError(f"the pin {net} asks for side {side} and track {kind}")
    left_pins = [one for one in pins if one[1] == "left"]
    right_pins = [one for one in pins if one[1] == "right"]
    pin_x = {net: template.track_x(pin_track + index) for index, (net, _, _) in enumerate(left_pins)}
    left_limit = max(pin_x.values()) if left_pins else None
    start = left_limit + 0.7 if left_pins else 0.4
    end = place_rows(cell, nmos, pmos, start)
    if right_pins:
        first = math.ceil((end + 0.2 - template.SITE / 2) / template.SITE)
        for index, (net, _, _) in enumerate(right_pins):
            pin_x[net] = template.track_x(first + index)
        cell.set_width(first + len(right_pins) + 1)
    else:
        cell.set_width(math.ceil((end + 0.2) / template.SITE))
    right_limit = min(pin_x[net] for net, _, _ in right_pins) if right_pins else None
    kinds = {net: kind for net, _, kind in pins}
    jump_x, clearance = {}, {}
    for side, limit, sense in (("left", left_limit, 1), ("right", right_limit, -1)):
        jumps = [net for net, where, kind in pins if where == side and kind == "jump"]
        for index, net in enumerate(jumps):
            jump_x[net] = limit + sense * (JUMP_INSET + index * RISER_PITCH)
        clearance[side] = JUMP_INSET + len(jumps) * RISER_PITCH + 0.2 if jumps else 0.6
    left_clearance, right_clearance = clearance["left"], clearance["right"]
    terminals = terminals_of(cell)

    # rails and bias tracks
    tracked = {"n": {}, "p": {}}
    for one in terminals:
        if one.net == "VSS" and one.zone == "n":
            cell.rect(METAL1, one.stripe(template.VSS_Y, one.shape.top))
        elif one.net == "VDD" and one.zone == "p":
            cell.bridge_to_vdd(one.stripe(one.shape.bottom, one.shape.top))
        elif one.net == "VBN":
            if one.zone != "n":
                raise LayoutError(f"{one.device} puts a PMOS terminal on VBN, which this router does not reach")
            cell.rect(METAL1, one.stripe(template.VBN_Y - PAD_STACK[0], one.shape.top))
            cell.bias("VBN", one.x, along="y")
        elif one.net == "VBP" and one.zone == "p":
            # a gate stripe runs on down over its channel to meet the Metal1 area rule
            cell.rect(METAL1, one.stripe(template.VBP_Y - STACK_STRIPE, template.VBP_Y + PAD_METAL1[0]))
            cell.bias("VBP", one.x, along="y", small=True)
        else:
            tracked[one.zone].setdefault(one.net, []).append(one)
    if "VDD" in tracked["n"]:
        tracked["p"]["VDD"] = [one for one in terminals if one.net == "VDD" and one.zone == "p"]
    for net, kind in kinds.items():
        zone = "p" if kind.startswith("p") else "n"
        if net not in tracked[zone]:
            raise LayoutError(f"the pin {net} has no {'PMOS' if zone == 'p' else 'NMOS'} terminal to join")

    # a PMOS gate on VSS reaches down through the nearest NMOS column on VSS
    if "VSS" in tracked["p"]:
        grounded = [one for one in terminals if one.net == "VSS" and one.zone == "n"]
        if not grounded:
            raise LayoutError("a PMOS terminal is on VSS, but no NMOS column on VSS is there to reach it")
        target = sum(one.x for one in tracked["p"]["VSS"]) / len(tracked["p"]["VSS"])
        tracked["n"]["VSS"] = [min(grounded, key=lambda one: (abs(one.x - target), one.x))]

    # risers between the rows, and one into the VBP track
    cross = sorted(net for net in tracked["n"] if net in tracked["p"] or net == "VBP")
    risers, spots = {}, []
    for net in cross:
        lower = [one.x for one in tracked["n"][net]]
        upper = [one.x for one in tracked["p"].get(net, [])] or lower

        def cost(x):
            return sum(max(0, min(xs) - x) + max(0, x - max(xs)) for xs in (lower, upper))

        candidates = sorted({round(x + step * RISER_PITCH, 3) for x in lower + upper for step in range(-4, 5)}, key=lambda x: (cost(x), x))
        fit = [x for x in candidates if all(abs(x - other) >= RISER_PITCH - 1e-6 for other in spots)
               and (left_limit is None or x > left_limit + left_clearance)
               and (right_limit is None or x < right_limit - right_clearance)
               and 0.4 < x < cell.width - 0.4]
        if not fit:
            raise LayoutError(f"no room for the riser of {net}")
        risers[net] = fit[0]
        spots.append(fit[0])

    # tracks
    ys, drawn = {}, []
    for zone, tracks in (("n", N_TRACKS), ("p", P_TRACKS)):
        segments, allowed = {}, {}
        for net, members in tracked[zone].items():
            xs = [one.x for one in members] + ([risers[net]] if net in risers else [])
            left, right = min(xs) - PAD_UPPER[0], max(xs) + PAD_UPPER[0]
            kind = kinds.get(net)
            if kind is not None and (zone == "p") == kind.startswith("p"):
                half = template.PIN_WIDTH / 2
                if net in jump_x:
                    left, right = min(left, jump_x[net] - PAD_UPPER[0]), max(right, jump_x[net] + PAD_UPPER[0])
                else:
                    left, right = min(left, pin_x[net] - half), max(right, pin_x[net] + half)
                allowed[net] = PIN_TRACKS[kind] or [
                    y for y in tracks if template.PIN_BOTTOM + 0.1 <= y <= template.PIN_TOP - 0.1]
            segments[net] = (left, max(right, left + SEGMENT_MIN))
        ys[zone] = assign_tracks(segments, tracks, allowed, zone)
        for net, (left, right) in segments.items():
            y = ys[zone][net]
            drawn.append((net, left, right, y))
            cell.rect(METAL2, box(left, y - template.PIN_WIDTH / 2, right, y + template.PIN_WIDTH / 2))
            for one in tracked[zone][net]:
                cell.rect(METAL1, one.stripe(y - PAD_METAL1[0], y + PAD_METAL1[0]))
                cell.via(one.x, y, along="y", upper_along="x")

    # inner nets named for probes
    for net in names:
        found = [(left, right, y) for one, left, right, y in drawn if one == net and y in N_TRACKS]
        if not found:
            raise LayoutError(f"the inner net {net} has no NMOS track to name")
        left, right, y = found[0]
        cell.name_net(net, METAL2, round((left + right) / 2, 3), y)

    # pins, each reaching its own track, and no other net's track near one
    half, space = template.PIN_WIDTH / 2, template.METAL2_SPACE
    reaches = {}
    for net, kind in kinds.items():
        y = ys["p" if kind.startswith("p") else "n"][net]
        inside = template.PIN_BOTTOM <= y <= template.PIN_TOP
        reaches[net] = (min(y, template.PIN_BOTTOM), max(y, template.PIN_TOP))
        cell.pin(net, round((pin_x[net] - template.SITE / 2) / template.SITE), reach=None if inside else y)
        if net in jump_x:
            for x in (pin_x[net], jump_x[net]):
                cell.rect(VIA2, box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
            reach = VIA_HALF + 0.05
            cell.rect(METAL3, box(min(pin_x[net], jump_x[net]) - reach, y - template.PIN_WIDTH / 2,
                                  max(pin_x[net], jump_x[net]) + reach, y + template.PIN_WIDTH / 2))
    for net, left, right, y in drawn:
        for other, (bottom, top) in reaches.items():
            x = pin_x[other]
            across = max(left - (x + half), (x - half) - right)
            along = max((y - half) - top, bottom - (y + half))
            if other != net and across < space - 1e-6 and along < space - 1e-6:
                raise LayoutError(f"the track of {net} at y = {y:g} comes too close to the pin {other}")

    # risers
    for net, x in risers.items():
        bottom = ys["n"][net]
        top = ys["p"][net] if net in ys["p"] else template.VBP_Y
        for y in {bottom, top} - {template.VBP_Y}:
            cell.rect(VIA2, box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF))
        cell.rect(METAL3, box(x - template.BIAS_WIDTH / 2, bottom - VIA_HALF - 0.05, x + template.BIAS_WIDTH / 2,
                              top + (VIA_HALF + 0.05 if top != template.VBP_Y else 0)))


def layer_name(layer):
    names = {value: key for key, value in vars(template).items() if isinstance(value, tuple) and key.isupper()}
    return names.get(layer, f"{layer[0]}/{layer[1]}")


def load_description(name, root=ROOT):
    path = root / "cells" / name / "layout.py"
    if not path.is_file():
        raise LayoutError(f"no layout description at {path}")
    spec = importlib.util.spec_from_file_location(f"cells_{name}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for needed in ("SITES", "DEVICES", "draw"):
        if not hasattr(module, needed):
            raise LayoutError(f"{path} defines no {needed}")
    return module


def build(name, root=ROOT):
    description = load_description(name, root)
    found = devices.devices(description.DEVICES)
    schematic = devices.read_cdl(root / "cells" / name / f"{name}.cdl", name)
    if faults := devices.compare(found, schematic):
        raise LayoutError(f"{name}: the layout's devices differ from the schematic: " + "; ".join(faults))
    shapes = devices.build(found, root / "build" / "devices" / name)
    cell = Cell(name, description.SITES, found, shapes, schematic)
    description.draw(cell)
    if missing := [one for one in cell.devices if one not in cell.placed]:
        raise LayoutError(f"{name}: {', '.join(missing)} not placed")
    return cell.write(root / "build" / "gds" / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snic.layout", description="Draws a cell's layout into build/gds.")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        path = build(arguments.cell)
    except (LayoutError, devices.DeviceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

from collections import defaultdict

import klayout.db as kdb

from . import mos
from .shapes import add, close_gaps, grow, label, snap
from .taps import RING_WIDTH, guard_ring
from .tech import DBU, RULES

COLUMN_GAP = 0.43  # diffusion to diffusion between neighbouring units
ROW_EXTRA = 3.55  # row pitch above the finger width: both routing channels
RING_CLEARANCE = 0.4  # unit extent (wells and implants included) to the ring
TRACK = 0.3  # met2 track width
TRACK_PITCH = 0.5
BOTTOM_TRACK = 0.55  # diffusion bottom to the first source or drain track centre
TOP_TRACK = 0.85  # diffusion top to the first gate track centre
TRUNK = 0.4  # vertical met1 trunk width
TRUNK_PITCH = 0.8
TRUNK_GAP = 0.5  # ring outer edge to the first trunk
PIN_LENGTH = 0.5
VIA = RULES["via1.size"]
VIA_END = RULES["via1.met_enc_end"]


class Unit:
    """The fingers of one slot, with the nets that the description gives them."""

    def __init__(self, slot, devices):
        self.slot = slot
        first = devices[0]
        self.model = first.model
        self.w = first.params["w"]
        self.l = first.params["l"]
        for device in devices:
            if (device.model, device.params["w"], device.params["l"]) != (self.model, self.w, self.l):
                raise ValueError(f"slot {slot}: fingers of different model or size")
        gates = {device.nets[1] for device in devices}
        bulks = {device.nets[3] for device in devices}
        if len(gates) != 1 or len(bulks) != 1:
            raise ValueError(f"slot {slot}: fingers do not share one gate and one bulk")
        self.gate = gates.pop()
        self.bulk = bulks.pop()

        # Fingers alternate around shared strips: source, drain, source, ...
        strips = [None] * (len(devices) + 1)
        for index, device in enumerate(devices):
            drain, _, source, _ = device.nets
            left, right = (source, drain) if index % 2 == 0 else (drain, source)
            for position, net in ((index, left), (index + 1, right)):
                if strips[position] not in (None, net):
                    raise ValueError(f"slot {slot}: strip {position} is both {strips[position]} and {net}")
                strips[position] = net
        self.strips = strips
        self.dummy = len(set(strips) | {self.gate, self.bulk}) == 1
        self.sources = sorted(set(strips[0::2]))
        self.drains = sorted(set(strips[1::2]))
        self.group = None


def _units(cell):
    by_slot = defaultdict(list)
    for device in cell.devices:
        if device.slot is None:
            raise ValueError(f"device {device.name} has no slot in the array")
        by_slot[device.slot].append(device)
    units = []
    for slot in sorted(by_slot):
        devices = sorted(by_slot[slot], key=lambda device: device.name)
        units.append(Unit(slot, devices))
    return units


def _via(layout, cell, x, y):
    add(layout, cell, "via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw(cell):
    units = _units(cell)
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)

    bulks = {unit.bulk for unit in units}
    if len(bulks) != 1:
        raise ValueError(f"units sit on more than one well: {', '.join(sorted(bulks))}")
    well = bulks.pop()
    for unit in units:
        if unit.dummy and unit.gate != well:
            raise ValueError(f"dummy at slot {unit.slot} is tied to {unit.gate}, not to the well {well}")
    active = [unit for unit in units if not unit.dummy]
    if not active:
        raise ValueError("no active unit in the array")

    # UNITS
    fingers = {len(unit.strips) - 1 for unit in units}
    sizes = {(unit.w, unit.l) for unit in units}
    if len(fingers) != 1 or len(sizes) != 1:
        raise ValueError("every slot must hold the same number and size of fingers")
    w, l = sizes.pop()
    unit_width = mos.width_of(fingers.pop(), l)
    pitch_x = snap(unit_width + COLUMN_GAP)
    pitch_y = snap(w + ROW_EXTRA)
    for unit in units:
        row, column = unit.slot
        unit.group = mos.draw(layout, top, unit.model, w, l, unit.strips, unit.gate,
                              column * pitch_x, row * pitch_y)

    rows = sorted({unit.slot[0] for unit in units})
    columns = sorted({unit.slot[1] for unit in units})
    extents = [unit.group.extent for unit in units]
    inner = grow((min(e[0] for e in extents), min(e[1] for e in extents),
                  max(e[2] for e in extents), max(e[3] for e in extents)), RING_CLEARANCE)
    inner = tuple(snap(value) for value in inner)

    # GUARD RING
    outer = guard_ring(layout, top, *inner, kind="n")
    ring_left = snap(inner[0] - RING_WIDTH / 2)
    ring_right = snap(inner[2] + RING_WIDTH / 2)

    # DUMMIES
    # Every terminal of a dummy is joined in li at the gate bar, and the bar's li and met1
    # run on to the ring. A row of dummies only shares one line from ring to ring.
    for unit in units:
        if not unit.dummy:
            continue
        group = unit.group
        gate_li = group.gate_li
        for strip in group.strips:
            add(layout, top, "li", strip.li[0], strip.li[3] - 0.01, strip.li[2], gate_li[3])
        add(layout, top, "li", group.strips[0].li[0], gate_li[1], group.strips[-1].li[2], gate_li[3])
    for row in rows:
        row_units = [unit for unit in units if unit.slot[0] == row]
        dummies = [unit for unit in row_units if unit.dummy]
        if not dummies:
            continue
        gate_li = dummies[0].group.gate_li
        gate_met1 = dummies[0].group.gate_met1
        if len(dummies) == len(row_units):
            spans = [(ring_left, ring_right)]
        else:
            spans = []
            for unit in dummies:
                group = unit.group
                if unit.slot[1] == columns[0]:
                    spans.append((ring_left, group.gate_met1[2]))
                elif unit.slot[1] == columns[-1]:
                    spans.append((group.gate_met1[0], ring_right))
                else:
                    raise ValueError(f"dummy at slot {unit.slot} is inside the array; it has no path to the ring")
        for x1, x2 in spans:
            add(layout, top, "li", x1, gate_li[1], x2, gate_li[3])
            add(layout, top, "met1", x1, gate_met1[1], x2, gate_met1[3])

    # TRACKS AND TRUNKS
    sides = sorted({(unit.gate, unit.drains[0]) for unit in active})
    if len(sides) != 2 or any(len(unit.drains) != 1 for unit in active):
        raise ValueError("the pair needs exactly two sides, each with one gate and one drain")
    sources = sorted({net for unit in active for net in unit.sources})
    left_gate, left_drain = sides[0]
    right_gate, right_drain = sides[1]
    active_x1 = min(unit.group.diff[0] for unit in active)
    active_x2 = max(unit.group.diff[2] for unit in active)

    def trunk_x(order, right):
        offset = TRUNK_GAP + TRUNK / 2 + order * TRUNK_PITCH
        return snap(outer[2] + offset) if right else snap(outer[0] - offset)

    trunks = {}
    for order, net in enumerate(sources):
        trunks[(net, "left")] = trunk_x(order, False)
        trunks[(net, "right")] = trunk_x(order, True)
    trunks[(left_drain, "left")] = trunk_x(len(sources), False)
    trunks[(right_drain, "right")] = trunk_x(len(sources), True)
    trunks[(left_gate, "left")] = trunk_x(len(sources) + 1, False)
    trunks[(right_gate, "right")] = trunk_x(len(sources) + 1, True)

    def track_span(net):
        if net in sources:
            return trunks[(net, "left")] - TRUNK / 2, trunks[(net, "right")] + TRUNK / 2
        if net in (left_gate, left_drain):
            return trunks[(net, "left")] - TRUNK / 2, active_x2
        return active_x1, trunks[(net, "right")] + TRUNK / 2

    track_y = defaultdict(list)
    active_rows = sorted({unit.slot[0] for unit in active})
    for number, row in enumerate(active_rows):
        row_units = [unit for unit in active if unit.slot[0] == row]
        base = row * pitch_y
        # The two sides swap tracks from one active row to the next, so each
        # side sees the near and the far track equally often.
        gates = [left_gate, right_gate] if number % 2 == 0 else [right_gate, left_gate]
        drains = [left_drain, right_drain] if number % 2 == 0 else [right_drain, left_drain]
        below = {net: snap(base - BOTTOM_TRACK - index * TRACK_PITCH)
                 for index, net in enumerate(sources + drains)}
        above = {net: snap(base + w + TOP_TRACK + index * TRACK_PITCH)
                 for index, net in enumerate(gates)}
        for net, y in list(below.items()) + list(above.items()):
            x1, x2 = track_span(net)
            add(layout, top, "met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
            track_y[net].append(y)

        for unit in row_units:
            group = unit.group
            for strip in group.strips:
                y = below[strip.net]
                end = y - VIA / 2 - VIA_END
                add(layout, top, "met1", strip.met1[0], end, strip.met1[2], strip.met1[1])
                _via(layout, top, strip.centre, y)
            y = above[unit.gate]
            x = snap((group.gate_bar[0] + group.gate_bar[2]) / 2)
            add(layout, top, "met1", x - mos.STRIP_METAL / 2, group.gate_met1[1],
                x + mos.STRIP_METAL / 2, y + VIA / 2 + VIA_END)
            _via(layout, top, x, y)

    trunk_top = outer[3]
    for (net, _), x in trunks.items():
        low = min(track_y[net]) - VIA / 2 - 0.125
        add(layout, top, "met1", x - TRUNK / 2, low, x + TRUNK / 2, trunk_top)
        for y in track_y[net]:
            _via(layout, top, x, y)
        label(layout, top, "met1", net,
              (x - TRUNK / 2, trunk_top - PIN_LENGTH, x + TRUNK / 2, trunk_top))

    # WELL PORT
    centre = snap((outer[0] + outer[2]) / 2)
    label(layout, top, "met1", well,
          (centre - PIN_LENGTH / 2, inner[3] + 0.04, centre + PIN_LENGTH / 2, outer[3] - 0.04))

    # MERGED LAYERS
    close_gaps(layout, top, "psdm", RULES["implant.space"])
    close_gaps(layout, top, "nsdm", RULES["implant.space"])
    close_gaps(layout, top, "lvtn", RULES["implant.space"])
    close_gaps(layout, top, "npc", RULES["npc.space"])
    close_gaps(layout, top, "nwell", RULES["nwell.space"])
    return layout

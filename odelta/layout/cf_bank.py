import klayout.db as kdb

from ..cells import MIM, NFET_LVT
from . import mos
from .mim import VIA2, VIA3, VIA_CLEARANCE, Canvas, Mim, via_column, via_row
from .shapes import add, grow, label
from .taps import METAL_INSET, RING_WIDTH, guard_ring
from .tech import DBU, RULES

PATTERN = ["ABBA", "BAAB"]
GAP = 2.1  # capm to capm across the array, room for a bottom-plate tab on both sides
TRIM_CHANNEL = 2.4  # capm to capm between the trim column and the dummy column
TRIM_GAP = 1.6  # capm to capm between trims, and across the in crossing
TRIM_ABOVE = [2, 4]  # top to bottom, above the in crossing on the centre line
TRIM_BELOW = [3, 1, 0]
OUT_BAR = 0.6  # met3 joining the trims' bottom plates on the channel side
RING_CLEARANCE = 1.2  # capm to the guard ring's inner edge, above and below the array

WIRE = 0.4  # met4 on the top plates
HALF = WIRE / 2
MET2 = 0.3
TAB = 1.2  # length of a bottom-plate tab along the capm side
TAB_DEPTH = VIA_CLEARANCE + VIA2 + RULES["via2.met3_enc"] + 0.005
MET2_VIA2 = RULES["via2.met2_enc_end"]
ENTRY = 0.8  # a top-plate wire meets its capm this far from the corner
DOWN = 2.0  # bottom-plate met2 crosses between rows this far inside a capm
EXIT = 0.6  # out wires leave beside the vertical centre line

# switch column, left to right from the guard ring's inner edge
LABEL_INSET = 0.3  # ring to the gate labels
LABEL_LENGTH = 0.5
VCMI_BUS = 1.3  # ring to the vcmi bus centre
BUS_TO_SWITCH = 0.6  # bus centre to the next diffusion edge
SWITCH_GAP = 1.0  # return switch to series switch, room for the plate's via stack
# The in stack's met3 must keep 1.34 um from every capm that it does not surround.
SWITCH_CLEARANCE = 1.8  # in bus centre to the trims' capm
STUB = 0.26  # met1 from a strip to a bus, and the plate link
GATE_LINE = 1.23  # series gate line above the row centre, clear of the return switch's gate pad
VIA1 = RULES["via1.size"]
VIA1_END = RULES["via1.met_enc_end"]
PAD2 = VIA2 + 2 * RULES["via2.met2_enc_end"]
PAD3 = 0.5  # met3 under via2 and via3, at the area rule
PAD4 = WIRE
VIA4 = RULES["via4.size"]
PAD4_WIDE = VIA4 + 2 * RULES["via4.met4_enc"]
PAD5 = RULES["met5.width"]
VCMI_DROP = 1.8  # lowest switch row to the met5 that joins both sides' vcmi
STACK = [("via1", VIA1), ("met2", PAD2), ("via2", VIA2), ("met3", PAD3), ("via3", VIA3),
         ("met4", PAD4), ("via4", VIA4), ("met5", PAD5)]


# Side b is side a turned by 180 degrees about the array's centre. The turn maps ABBA/BAAB
# onto itself with the sides exchanged, so both sides get the same wiring. No mirror does
# that without crossing the top-plate wires at a corner.
def rotated(box):
    x1, y1, x2, y2 = box
    return (-x2, -y2, -x1, -y1)


def square(x, y, size):
    return grow((x, y, x, y), size / 2)


def stack(draw, x, y, bottom, top):
    """Vias and pads centred on (x, y) from the cut named bottom up to the metal named top."""
    names = [name for name, _ in STACK]
    for name, size in STACK[names.index(bottom):names.index(top) + 1]:
        if name == "met4" and top == "met5":
            size = PAD4_WIDE
        draw(name, square(x, y, size))


class Bank:
    def __init__(self, cell):
        self.canvas = Canvas()
        if not cell.pattern or ["".join(row) for row in cell.pattern] != PATTERN:
            raise ValueError(f"cf_bank is drawn for pattern {'/'.join(PATTERN)} only")
        units = [device for device in cell.devices if device.slot is not None]
        self.units = {device.slot: device for device in units}
        self.check(cell, units)
        self.side = units[0].params["w"]
        self.rows = len(cell.pattern) + 2
        self.columns = len(cell.pattern[0]) + 2
        self.pitch = self.side + GAP
        self.half = self.side / 2

    def check(self, cell, units):
        """Refuses a description that this drawing would not reproduce device for device."""
        for device in units:
            if device.model != MIM:
                raise ValueError(f"{device.name} is a {device.model}, not a {MIM}")
        sizes = {(device.params["w"], device.params["l"]) for device in units}
        if len(sizes) != 1:
            raise ValueError(f"cf_bank units differ in size: {sorted(sizes)}")
        w, l = sizes.pop()
        if w != l:
            raise ValueError(f"cf_bank units are drawn square, not {w} x {l} um")
        for device in units:
            row, column = device.slot
            inside = 1 <= row <= len(PATTERN) and 1 <= column <= len(PATTERN[0])
            side = {"A": "a", "B": "b"}[PATTERN[row - 1][column - 1]] if inside else None
            nets = (f"in{side}", f"out{side}") if side else ("vss", "vss")
            if tuple(device.nets) != nets:
                raise ValueError(f"{device.name} at slot {device.slot} joins {device.nets}, not {nets}")
        if len(self.units) != (len(PATTERN) + 2) * (len(PATTERN[0]) + 2):
            raise ValueError("cf_bank needs one unit in every slot of the array and its dummy ring")
        self.check_trim([device for device in cell.devices if device.slot is None])

    def check_trim(self, devices):
        """Per side and bit: capacitor from plate to out, series switch to in, return switch to vcmi."""
        bits = TRIM_ABOVE + TRIM_BELOW
        drawn = {}
        for side in "ab":
            for bit in bits:
                plate = f"p{side}{bit}"
                drawn[(MIM, (plate, f"out{side}"))] = ("trim", bit)
                drawn[(NFET_LVT, (f"in{side}", f"t{side}{bit}", plate, "vss"))] = ("series", bit)
                drawn[(NFET_LVT, (plate, f"t{side}{bit}_b", "vcmi", "vss"))] = ("return", bit)
        found = {}
        for device in devices:
            key = (device.model, tuple(device.nets))
            if key not in drawn:
                raise ValueError(f"{device.name} ({device.model} on {', '.join(device.nets)}) "
                                 "has no place in the drawn trim")
            if key in found:
                raise ValueError(f"{device.name} repeats {found[key].name}")
            found[key] = device
        missing = [f"{kind} {bit} ({key[1][0]})" for key, (kind, bit) in drawn.items() if key not in found]
        if missing:
            raise ValueError(f"cf_bank trim lacks {', '.join(sorted(missing))}")
        self.trim_caps = {}
        switch_sizes = set()
        for key, device in found.items():
            kind, bit = drawn[key]
            size = (device.params["w"], device.params["l"])
            if kind == "trim":
                if size[0] != size[1]:
                    raise ValueError(f"{device.name} is drawn square, not {size[0]} x {size[1]} um")
                if self.trim_caps.setdefault(bit, size[0]) != size[0]:
                    raise ValueError(f"trim bit {bit} differs between the sides")
            else:
                switch_sizes.add(size)
        if len(switch_sizes) != 1:
            raise ValueError(f"trim switches differ in size: {sorted(switch_sizes)}")
        self.switch_w, self.switch_l = switch_sizes.pop()

    # PLACEMENT

    def x(self, column):
        return (column - (self.columns - 1) / 2) * self.pitch

    def y(self, row):
        return ((self.rows - 1) / 2 - row) * self.pitch

    def mim(self, row, column):
        return Mim(self.x(column), self.y(row), self.side, self.side)

    def both(self, layer, box):
        """A shape of side a and its image for side b."""
        self.canvas.box(layer, *box)
        self.canvas.box(layer, *rotated(box))

    # TOP PLATES

    def top_plates(self):
        half = self.half
        pitch = self.pitch
        unit = self.mim
        left_channel = self.x(1) - pitch / 2
        bottom_channel = self.y(2) - pitch / 2
        stub = self.y(1) - half + 1.0
        entry = self.x(2) - half + ENTRY
        up = self.x(3) + half - ENTRY
        into = self.x(4) - half + ENTRY

        # around the left of (2,1) to (2,2)
        self.both("met4", (left_channel - HALF, stub - HALF, unit(1, 1).top[0] + HALF, stub + HALF))
        self.both("met4", (left_channel - HALF, bottom_channel - HALF, left_channel + HALF, stub + HALF))
        self.both("met4", (left_channel - HALF, bottom_channel - HALF, entry + HALF, bottom_channel + HALF))
        self.both("met4", (entry - HALF, bottom_channel - HALF, entry + HALF, unit(2, 2).top[1] + HALF))

        # (2,2) to (2,3), then through the corner to (1,4)
        self.both("met4", (unit(2, 2).top[2] - HALF, self.y(2) - HALF,
                           unit(2, 3).top[0] + HALF, self.y(2) + HALF))
        self.both("met4", (up - HALF, -HALF, up + HALF, unit(2, 3).top[3] - HALF))
        self.both("met4", (up - HALF, -HALF, into + HALF, HALF))
        self.both("met4", (into - HALF, -HALF, into + HALF, unit(1, 4).top[1] + HALF))
        return left_channel

    # BOTTOM PLATES

    def tab(self, mim, side, centre):
        """A met3 tab on one side of a bottom plate, with via2 down to a met2 pad; returns the pad's x."""
        x1, _, x2, _ = mim.capm
        if side == "right":
            via = x2 + VIA_CLEARANCE + VIA2 / 2
            self.canvas.box("met3", x2, centre - TAB / 2, x2 + TAB_DEPTH, centre + TAB / 2)
        else:
            via = x1 - VIA_CLEARANCE - VIA2 / 2
            self.canvas.box("met3", x1 - TAB_DEPTH, centre - TAB / 2, x1, centre + TAB / 2)
        via_column(self.canvas, "via2", via, centre - TAB / 2 + 0.1, centre + TAB / 2 - 0.1,
                   ["met2"], [MET2_VIA2])
        return via

    def wire2(self, x1, y1, x2, y2):
        """A met2 segment between two centre points, one of them shared in x or y."""
        half = MET2 / 2
        box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.both("met2", box)

    def bottom_plates(self):
        half = self.half
        unit = self.mim
        high = self.y(1) + half - 1.0
        low = self.y(2) - half + 1.0
        middle = self.y(1) - 1.0

        # each tab drawn for side a and turned for side b
        tabs = [((1, 1), "right", high), ((2, 2), "left", low),
                ((1, 4), "left", middle), ((2, 3), "right", low)]
        pads = {}
        for slot, side, centre in tabs:
            mim = unit(*slot)
            turned = unit(self.rows - 1 - slot[0], self.columns - 1 - slot[1])
            pads[slot] = self.tab(mim, side, centre)
            self.tab(turned, "left" if side == "right" else "right", -centre)

        # (1,1) drops inside its own capm, the trunk runs under row 2
        drop = self.x(1) + half - DOWN
        self.wire2(pads[(1, 1)], high, drop, high)
        self.wire2(drop, high, drop, low)
        self.wire2(drop, low, pads[(2, 3)], low)
        turn = self.x(3) + half - DOWN
        self.wire2(pads[(1, 4)], middle, turn, middle)
        self.wire2(turn, middle, turn, low)
        return low

    # DUMMY RING

    def dummies(self, ring_top):
        rows, columns = self.rows, self.columns
        half = self.half
        plate = RULES["capm.met3_enc"]
        left = self.x(0) - half - plate
        right = self.x(columns - 1) + half + plate
        for row, outward in ((0, 1), (rows - 1, -1)):
            inner = self.y(row) - outward * (half + plate)
            self.canvas.box("met3", left, inner, right, outward * (ring_top + RING_WIDTH))
            for column in range(columns):
                self.via3_tie(self.mim(row, column), outward)
                self.ring_tie(self.x(column), outward * (ring_top + RING_WIDTH / 2))
            for column in (0, columns - 1):
                # side dummies reach the corner dummy by a met3 bridge
                side_row = row + outward
                x = self.x(column)
                self.canvas.box("met3", x - half - plate, self.y(side_row), x + half + plate, self.y(row))
                self.via3_tie(self.mim(side_row, column), outward)

    def via3_tie(self, mim, outward):
        """Ties a dummy's top plate to its bottom plate by via3 beyond the capm edge."""
        x1, y1, x2, y2 = mim.capm
        edge = y2 if outward > 0 else y1
        centre = edge + outward * (VIA_CLEARANCE + VIA3 / 2)
        top = mim.top
        reach = centre + outward * (VIA3 / 2 + RULES["via3.met4_enc"])
        self.canvas.box("met4", top[0], top[1] if outward > 0 else reach, top[2], reach if outward > 0 else top[3])
        self.canvas.box("met3", x1, edge, x2, centre + outward * (VIA3 / 2 + RULES["via3.met3_enc_end"]))
        via_row(self.canvas, "via3", centre, top[0] + RULES["via3.met4_enc"], top[2] - RULES["via3.met4_enc"],
                [], [])

    def ring_tie(self, x, y):
        """met3 down to the guard ring's met1 by via2 and via1."""
        stack(lambda name, box: self.canvas.box(name, *box), x, y, "via1", "via2")

    # TRIM CAPACITORS

    def trim_centres(self):
        """Centre line of each trim capm; the in wire crosses the column on y = 0."""
        sizes = self.trim_caps
        centres = {}
        edge = TRIM_GAP / 2
        for bit in reversed(TRIM_ABOVE):
            centres[bit] = edge + sizes[bit] / 2
            edge += sizes[bit] + TRIM_GAP
        edge = -TRIM_GAP / 2
        for bit in TRIM_BELOW:
            centres[bit] = edge - sizes[bit] / 2
            edge -= sizes[bit] + TRIM_GAP
        return centres

    def trim_column(self, right_edge, centres):
        """Side a's trims, right-aligned on right_edge, their bottom plates joined by a met3 bar."""
        for bit, y in centres.items():
            size = self.trim_caps[bit]
            x = right_edge - size / 2
            Mim(x, y, size, size).draw(self.canvas)
            Mim(-x, -y, size, size).draw(self.canvas)
        top = max(y + self.trim_caps[bit] / 2 for bit, y in centres.items())
        bottom = min(y - self.trim_caps[bit] / 2 for bit, y in centres.items())
        self.both("met3", (right_edge, bottom - RULES["capm.met3_enc"],
                           right_edge + OUT_BAR, top + RULES["capm.met3_enc"]))

    def trim_out(self, right_edge, trunk):
        """The bottom-plate bar down to the out trunk: via2 on the bar, met2 along the trunk's line."""
        x = right_edge + OUT_BAR / 2 + 0.05  # via2 0.25 um clear of the trims' capm
        for layer, size in (("via2", VIA2), ("met2", PAD2)):
            self.both(layer, square(x, trunk, size))
        self.wire2(x, trunk, self.x(1) + self.half - DOWN, trunk)

    # TRIM SWITCHES

    def switch_columns(self, layout, top, ring_left, in_bus, centres, plate_ends):
        """Side a's switches drawn at their place, and side b's as the same drawing turned."""
        for side, turn in (("a", kdb.Trans.R0), ("b", kdb.Trans.R180)):
            column = layout.create_cell(f"cf_bank_switches_{side}")
            stacks = self.switch_column(layout, column, side, ring_left, in_bus, centres)
            top.insert(kdb.CellInstArray(column.cell_index(), kdb.Trans(turn, 0, 0)))
        for bit, (x, y) in stacks.items():
            self.both("met4", (x - PAD4 / 2, y - HALF, plate_ends[bit], y + HALF))

    def join_vcmi(self, ring_left, centres):
        """Both sides' vcmi buses down to one met5 wire below the lowest switch row."""
        x = ring_left + VCMI_BUS
        low, high = min(centres.values()), max(centres.values())
        y = min(low, -high) - VCMI_DROP
        ends = VIA1 / 2 + VIA1_END
        for bus_x, bus_low in ((x, low - ends), (-x, -high - ends)):
            self.canvas.box("met2", bus_x - MET2 / 2, y - PAD2 / 2, bus_x + MET2 / 2, bus_low)
            stack(lambda name, box: self.canvas.box(name, *box), bus_x, y, "via2", "met5")
        self.canvas.label("met5", "vcmi", x, y - PAD5 / 2, -x, y + PAD5 / 2)

    def switch_column(self, layout, cell, side, ring_left, in_bus, centres):
        """One row a bit: return switch (vcmi, plate) and series switch (plate, in) on the trim's centre line."""
        w, l = self.switch_w, self.switch_l
        vcmi_bus = ring_left + VCMI_BUS
        return_x = vcmi_bus + BUS_TO_SWITCH
        series_x = return_x + mos.width_of(1, l) + SWITCH_GAP
        label_x = ring_left + LABEL_INSET
        stacks = {}
        for bit, y in centres.items():
            plate = f"p{side}{bit}"
            gate, gate_b = f"t{side}{bit}", f"t{side}{bit}_b"
            back = mos.draw(layout, cell, NFET_LVT, w, l, ("vcmi", plate), gate_b, return_x, y - w / 2)
            series = mos.draw(layout, cell, NFET_LVT, w, l, (plate, f"in{side}"), gate, series_x, y - w / 2)

            # plate link and its stack to met4
            left = back.strips[1].met1[0]
            right = series.strips[0].met1[2]
            add(layout, cell, "met1", left, y - STUB / 2, right, y + STUB / 2)
            x = (back.strips[1].centre + series.strips[0].centre) / 2
            stacks[bit] = (x, y)
            stack(lambda name, box: add(layout, cell, name, *box), x, y, "via1", "met4")

            # strips to the buses
            add(layout, cell, "met1", vcmi_bus - VIA1 / 2 - VIA1_END, y - STUB / 2,
                back.strips[0].met1[2], y + STUB / 2)
            add(layout, cell, "via1", *square(vcmi_bus, y, VIA1))
            add(layout, cell, "met1", series.strips[1].met1[0], y - STUB / 2,
                in_bus + VIA1 / 2 + VIA1_END, y + STUB / 2)
            add(layout, cell, "via1", *square(in_bus, y, VIA1))

            # gate lines to their labels at the ring
            x1, y1, x2, y2 = back.gate_met1
            add(layout, cell, "met1", label_x, y1, x2, y2)
            label(layout, cell, "met1", gate_b, (label_x, y1, label_x + LABEL_LENGTH, y2))
            x1, y1, x2, y2 = series.gate_met1
            line = (y + GATE_LINE - STUB / 2, y + GATE_LINE + STUB / 2)
            add(layout, cell, "met1", x1, y1, x2, line[1])
            add(layout, cell, "met1", label_x, line[0], x2, line[1])
            label(layout, cell, "met1", gate, (label_x, line[0], label_x + LABEL_LENGTH, line[1]))

        # buses, and the in bus up to the in wire on y = 0
        for x in (vcmi_bus, in_bus):
            ends = VIA1 / 2 + VIA1_END
            add(layout, cell, "met2", x - MET2 / 2, min(centres.values()) - ends,
                x + MET2 / 2, max(centres.values()) + ends)
        stack(lambda name, box: add(layout, cell, name, *box), in_bus, 0.0, "via2", "met4")
        return stacks


def draw(cell):
    if cell.name != "cf_bank":
        raise ValueError(f"cf_bank.draw got cell '{cell.name}'")
    bank = Bank(cell)
    canvas = bank.canvas

    # UNITS AND DUMMIES
    for row, column in bank.units:
        bank.mim(row, column).draw(canvas)

    # ROUTING
    left_channel = bank.top_plates()
    trunk = bank.bottom_plates()

    # TRIM
    right_edge = bank.x(0) - bank.half - TRIM_CHANNEL
    centres = bank.trim_centres()
    bank.trim_column(right_edge, centres)
    bank.trim_out(right_edge, trunk)
    largest = max(bank.trim_caps.values())
    in_bus = right_edge - largest - SWITCH_CLEARANCE
    widths = 2 * mos.width_of(1, bank.switch_l) + SWITCH_GAP + 2 * BUS_TO_SWITCH
    ring_left = in_bus - widths - VCMI_BUS
    plate_ends = {bit: right_edge - bank.trim_caps[bit] / 2 for bit in centres}

    # in wire from the array's left channel to the in bus
    bank.both("met4", (in_bus - PAD4 / 2, -HALF, left_channel + HALF, HALF))
    pin = right_edge + OUT_BAR + 0.4
    for side, turn in (("a", lambda box: box), ("b", rotated)):
        canvas.label("met4", f"in{side}", *turn((pin, -HALF, pin + 0.6, HALF)))

    # GUARD RING AND SUPPLY
    ring_top = bank.y(0) + bank.half + RING_CLEARANCE
    bank.dummies(ring_top)
    outer = ring_top + RING_WIDTH
    bank.both("met2", (-EXIT - MET2 / 2, -outer, -EXIT + MET2 / 2, trunk + MET2 / 2))
    for side, turn in (("a", lambda box: box), ("b", rotated)):
        canvas.label("met2", f"out{side}", *turn((-EXIT - MET2 / 2, -outer, -EXIT + MET2 / 2, -outer + 0.6)))
    canvas.label("met1", "vss", ring_left - RING_WIDTH + METAL_INSET, -0.5, ring_left - METAL_INSET, 0.5)

    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("cf_bank")
    bank.switch_columns(layout, top, ring_left, in_bus, centres, plate_ends)
    bank.join_vcmi(ring_left, centres)
    canvas.write(layout, top)
    top.flatten(-1, True)
    guard_ring(layout, top, ring_left, -ring_top, -ring_left, ring_top, kind="p")
    return layout

"""C_F bank layout: the common-centroid MIM array, its dummy ring, the trim and the guard ring."""

import klayout.db as kdb

from ..cells import MIM
from .mim import VIA2, VIA3, VIA_CLEARANCE, Canvas, Mim, via_column, via_row
from .taps import METAL_INSET, RING_WIDTH, guard_ring
from .tech import DBU, RULES

PATTERN = ["ABBA", "BAAB"]
GAP = 2.1  # capm to capm across the array, room for a bottom-plate tab on both sides
TRIM_CHANNEL = 2.4  # capm to capm between the trim column and the dummy column
TRIM_GAP = 1.6  # capm to capm between trims
TRIM_ORDER = [1, 3, 4, 2, 0]  # top to bottom; the middle one sits on the centre line
TRIM_TAB = 0.6  # width of the met3 from a trim's bottom plate to its label
RING_CLEARANCE = 1.2  # capm to the guard ring's inner edge

WIRE = 0.4  # met4 on the top plates
HALF = WIRE / 2
MET2 = 0.3
TAB = 1.2  # length of a bottom-plate tab along the capm side
TAB_DEPTH = VIA_CLEARANCE + VIA2 + RULES["via2.met3_enc"] + 0.005
MET2_VIA2 = RULES["via2.met2_enc_end"]
ENTRY = 0.8  # a top-plate wire meets its capm this far from the corner
DOWN = 2.0  # bottom-plate met2 crosses between rows this far inside a capm
EXIT = 0.6  # out wires leave beside the vertical centre line


# Side b is side a turned by 180 degrees about the array's centre. The turn maps ABBA/BAAB
# onto itself with the sides exchanged, so both sides get the same wiring. No mirror does
# that without crossing the top-plate wires at a corner.
def rotated(box):
    x1, y1, x2, y2 = box
    return (-x2, -y2, -x1, -y1)


def mirrored(box):
    x1, y1, x2, y2 = box
    return (-x2, y1, -x1, y2)


class Bank:
    def __init__(self, cell):
        self.canvas = Canvas()
        if ["".join(row) for row in cell.pattern] != PATTERN:
            raise ValueError(f"cf_bank is drawn for pattern {'/'.join(PATTERN)} only")
        for device in cell.devices:
            if device.model != MIM:
                raise ValueError(f"{device.name} is a {device.model}, not a {MIM}")
        units = [device for device in cell.devices if device.slot is not None]
        self.units = {device.slot: device for device in units}
        self.trims = {device.nets[1]: device for device in cell.devices if device.slot is None}
        self.check(cell, units)
        self.side = units[0].params["w"]
        self.rows = len(cell.pattern) + 2
        self.columns = len(cell.pattern[0]) + 2
        self.pitch = self.side + GAP
        self.half = self.side / 2

    def check(self, cell, units):
        """Refuses a description that this drawing would not reproduce device for device."""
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
        names = sorted(f"t{side}{bit}" for side in "ab" for bit in TRIM_ORDER)
        if sorted(self.trims) != names or len(cell.devices) != len(units) + len(names):
            raise ValueError(f"cf_bank trims must be exactly {', '.join(names)}")
        for name, device in self.trims.items():
            if tuple(device.nets) != (f"in{name[1]}", name):
                raise ValueError(f"{device.name} joins {device.nets}, not in{name[1]} and {name}")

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
        for via, size in (("via2", RULES["via2.size"]), ("via1", RULES["via1.size"])):
            self.canvas.box(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        pad = RULES["via2.size"] / 2 + RULES["via2.met2_enc_end"]
        self.canvas.box("met2", x - pad, y - pad, x + pad, y + pad)

    # TRIM

    def trim_column(self, spine_x, right_edge, ring_left):
        """Side a's trim column, left of the array; side b's is its mirror image."""
        gap = TRIM_GAP
        sizes = {bit: self.trims[f"ta{bit}"].params["l"] for bit in TRIM_ORDER}
        middle = len(TRIM_ORDER) // 2
        centres = {TRIM_ORDER[middle]: 0.0}
        above = below = sizes[TRIM_ORDER[middle]] / 2
        for bit in reversed(TRIM_ORDER[:middle]):
            centres[bit] = above + gap + sizes[bit] / 2
            above += gap + sizes[bit]
        for bit in TRIM_ORDER[middle + 1:]:
            centres[bit] = -(below + gap + sizes[bit] / 2)
            below += gap + sizes[bit]
        for bit in TRIM_ORDER:
            device = self.trims[f"ta{bit}"]
            size = device.params["w"]
            mim = Mim(right_edge - size / 2, centres[bit], size, device.params["l"])
            y = centres[bit]
            stub = (mim.top[2] - HALF, y - HALF, spine_x + HALF, y + HALF)
            tab = (ring_left, y - TRIM_TAB / 2, mim.bottom[0] + 0.1, y + TRIM_TAB / 2)
            for side, flip in (("a", lambda box: box), ("b", mirrored)):
                if self.trims[f"t{side}{bit}"].params != device.params:
                    raise ValueError(f"trim bit {bit} differs between the sides")
                Mim(flip(mim.capm)[0] + size / 2, y, size, mim.l).draw(self.canvas)
                self.canvas.box("met4", *flip(stub))
                self.canvas.box("met3", *flip(tab))
                self.canvas.label("met3", f"t{side}{bit}",
                                  *flip((ring_left, y - TRIM_TAB / 2, ring_left + TRIM_TAB, y + TRIM_TAB / 2)))
        top, bottom = centres[TRIM_ORDER[0]], centres[TRIM_ORDER[-1]]
        for side, flip in (("a", lambda box: box), ("b", mirrored)):
            self.canvas.box("met4", *flip((spine_x - HALF, bottom - HALF, spine_x + HALF, top + HALF)))
            self.canvas.label("met4", f"in{side}", *flip((spine_x - HALF, top - HALF, spine_x + HALF, top + HALF)))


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
    spine = bank.x(0) - bank.half - TRIM_CHANNEL / 2
    largest = max(device.params["w"] for device in bank.trims.values())
    ring_left = right_edge - largest - RING_CLEARANCE
    bank.trim_column(spine, right_edge, ring_left)
    bank.both("met4", (spine - HALF, -HALF, left_channel + HALF, HALF))

    # GUARD RING AND SUPPLY
    ring_top = bank.y(0) + bank.half + RING_CLEARANCE
    bank.dummies(ring_top)
    outer = ring_top + RING_WIDTH
    bank.both("met2", (-EXIT - MET2 / 2, -outer, -EXIT + MET2 / 2, trunk + MET2 / 2))
    for side, flip in (("a", lambda box: box), ("b", rotated)):
        canvas.label("met2", f"out{side}", *flip((-EXIT - MET2 / 2, -outer, -EXIT + MET2 / 2, -outer + 0.6)))
    canvas.label("met1", "vss", ring_left - RING_WIDTH + METAL_INSET, -0.5, ring_left - METAL_INSET, 0.5)

    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("cf_bank")
    canvas.write(layout, top)
    guard_ring(layout, top, ring_left, -ring_top, -ring_left, ring_top, kind="p")
    return layout

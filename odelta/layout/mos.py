from dataclasses import dataclass, field

from ..cells import NFET_LVT, PFET_LVT
from .shapes import add, bounds, cut_row, grow, snap
from .tech import RULES

# model: polarity, implant, shortest L in um
MODELS = {
    PFET_LVT: ("p", "psdm", 0.35),
    NFET_LVT: ("n", "nsdm", 0.15),
}

STRIP = 0.29  # source or drain strip: licon with 0.06 to each gate
BAR_GAP = 0.2  # diffusion edge to the gate bar
BAR_HEIGHT = 0.37  # licon with 0.1 of poly on both sides, so npc fits inside
STRIP_METAL = 0.26  # met1 over a strip, wide enough for a via1 on it
ENDCAP = 0.15  # poly past the diffusion at the open end of the fingers
STRAP_GAP = 0.35  # diffusion edge to the met1 strap below the group
MIN_LI = 0.4  # li and met1 pieces are stretched to this length to meet the area rules


@dataclass
class Strip:
    net: str
    x1: float
    x2: float
    li: tuple
    met1: tuple

    @property
    def centre(self):
        return snap((self.x1 + self.x2) / 2)


@dataclass
class FingerGroup:
    """One row of fingers on one diffusion, placed with its lower left diffusion corner at (x, y)."""
    model: str
    w: float
    l: float
    nets: tuple  # net of every strip, left to right; one more than the fingers
    gate: str
    x: float = 0.0
    y: float = 0.0
    strips: list = field(default_factory=list)
    diff: tuple = None
    gate_bar: tuple = None
    gate_li: tuple = None
    gate_met1: tuple = None
    strap: tuple = None
    extent: tuple = None

    @property
    def fingers(self):
        return len(self.nets) - 1

    @property
    def width(self):
        return width_of(self.fingers, self.l)


def width_of(fingers, l):
    """Diffusion width of a group: a strip at both ends and between every two fingers."""
    return snap((fingers + 1) * STRIP + fingers * l)


def _check(model, w, l, nets):
    if model not in MODELS:
        raise ValueError(f"no finger drawing for model {model}")
    _, _, shortest = MODELS[model]
    if w < 0.42 - 1e-9:
        raise ValueError(f"finger width {w} um is below 0.42 um")
    if l < shortest - 1e-9:
        raise ValueError(f"{model} length {l} um is below {shortest} um")
    for value in (w, l):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the 5 nm grid")
    if len(nets) < 2:
        raise ValueError("a finger group needs at least one finger")


def _stretched(rect, length, vertical=True):
    """rect grown about its centre to at least length along one axis."""
    x1, y1, x2, y2 = rect
    if vertical and y2 - y1 < length:
        extra = snap((length - (y2 - y1)) / 2 + 0.0025)
        return (x1, y1 - extra, x2, y2 + extra)
    if not vertical and x2 - x1 < length:
        extra = snap((length - (x2 - x1)) / 2 + 0.0025)
        return (x1 - extra, y1, x2 + extra, y2)
    return rect


def draw(layout, cell, model, w, l, nets, gate, x=0.0, y=0.0, strap=None):
    """Draw the fingers flat into cell; returns the FingerGroup with its contact geometry.

    Gate fingers run vertically and the contacted gate bar sits above the diffusion. The
    strips of net strap, if given, are joined by a met1 bar below the diffusion.
    """
    _check(model, w, l, nets)
    polarity, implant, _ = MODELS[model]
    group = FingerGroup(model, w, l, tuple(nets), gate, x, y)
    top = y + w
    drawn = []

    # DIFFUSION
    group.diff = add(layout, cell, "diff", x, y, x + group.width, top)
    drawn.append(group.diff)

    # SOURCE AND DRAIN STRIPS
    licon = RULES["licon.size"]
    mcon = RULES["mcon.size"]
    for index, net in enumerate(nets):
        x1 = snap(x + index * (STRIP + l))
        x2 = x1 + STRIP
        cuts = cut_row(x1, y, x2, top, licon, RULES["licon.space"], RULES["licon.diff_enc_end"])
        for cut in cuts:
            add(layout, cell, "licon", *cut)
        li = grow(bounds(cuts), 0, RULES["li.licon_enc_end"])
        li = _stretched(li, MIN_LI)
        add(layout, cell, "li", *li)
        vias = cut_row(*li, mcon, RULES["mcon.space"])
        for cut in vias:
            add(layout, cell, "mcon", *cut)
        centre = snap((x1 + x2) / 2)
        column = bounds(vias)
        met1 = (centre - STRIP_METAL / 2, column[1] - RULES["met1.mcon_enc_end"],
                centre + STRIP_METAL / 2, column[3] + RULES["met1.mcon_enc_end"])
        met1 = _stretched(met1, MIN_LI)
        add(layout, cell, "met1", *met1)
        group.strips.append(Strip(net, x1, x2, li, met1))
        drawn += [li, met1]

    # GATES
    gates = []
    for index in range(group.fingers):
        x1 = snap(x + STRIP + index * (STRIP + l))
        gates.append((x1, y, x1 + l, top))
    bar_y1 = top + BAR_GAP
    bar_y2 = bar_y1 + BAR_HEIGHT
    bar = _stretched((gates[0][0], bar_y1, gates[-1][2], bar_y2),
                     licon + 2 * RULES["licon.poly_enc_end"], vertical=False)
    group.gate_bar = add(layout, cell, "poly", *bar)
    for gate_box in gates:
        add(layout, cell, "poly", gate_box[0], y - ENDCAP, gate_box[2], bar_y1)
    drawn.append((bar[0], y - ENDCAP, bar[2], bar_y2))

    # GATE CONTACTS
    cuts = cut_row(*bar, licon, RULES["licon.space"], RULES["licon.poly_enc_end"])
    for cut in cuts:
        add(layout, cell, "licon", *cut)
    row = bounds(cuts)
    drawn.append(add(layout, cell, "npc", *grow(row, RULES["licon.npc_enc"])))
    li = _stretched(grow(row, RULES["li.licon_enc_end"], 0), MIN_LI, vertical=False)
    group.gate_li = add(layout, cell, "li", *li)
    vias = cut_row(*li, mcon, RULES["mcon.space"])
    for cut in vias:
        add(layout, cell, "mcon", *cut)
    pad = grow(bounds(vias), RULES["met1.mcon_enc_end"], RULES["met1.mcon_enc"])
    group.gate_met1 = add(layout, cell, "met1", *_stretched(pad, MIN_LI, vertical=False))
    drawn.append(group.gate_met1)

    # STRAP
    if strap is not None:
        joined = [strip for strip in group.strips if strip.net == strap]
        if not joined:
            raise ValueError(f"no strip of net {strap} to strap")
        y2 = y - STRAP_GAP
        y1 = y2 - STRIP_METAL
        group.strap = add(layout, cell, "met1", joined[0].met1[0], y1, joined[-1].met1[2], y2)
        for strip in joined:
            add(layout, cell, "met1", strip.met1[0], y1, strip.met1[2], strip.met1[1])
        drawn.append(group.strap)

    # IMPLANT, THRESHOLD AND WELL
    area = bounds(gates)
    drawn.append(add(layout, cell, implant, *grow(group.diff, RULES["implant.diff_enc"])))
    drawn.append(add(layout, cell, "lvtn", *grow(area, RULES["lvtn.gate_enc"])))
    if polarity == "p":
        drawn.append(add(layout, cell, "nwell", *grow(group.diff, RULES["nwell.pdiff_enc"])))

    group.extent = bounds(drawn)
    return group

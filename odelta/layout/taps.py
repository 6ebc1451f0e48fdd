import klayout.db as kdb

from .shapes import box, cut_row, layer, snap
from .tech import RULES

RING_WIDTH = 0.41  # tap diffusion; licon centred with 0.12 on both sides
METAL_INSET = 0.04  # li and met1 inside the tap edges
CUT_MARGIN = 0.2  # strip end to the first cut


def _kind(kind):
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind is 'p' or 'n', not '{kind}'")
    return "psdm" if kind == "p" else "nsdm"


def _cuts(layout, cell, rect):
    for cut in cut_row(*rect, RULES["licon.size"], RULES["licon.space"], CUT_MARGIN):
        cell.shapes(layer(layout, "licon")).insert(box(*cut))
    for cut in cut_row(*rect, RULES["mcon.size"], RULES["mcon.space"], CUT_MARGIN):
        cell.shapes(layer(layout, "mcon")).insert(box(*cut))


def tap(layout, cell, x1, y1, x2, y2, kind="p"):
    """A single contacted tap strip: p+ in the substrate, or n+ in its own n-well."""
    implant = _kind(kind)
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    if min(x2 - x1, y2 - y1) < RING_WIDTH - 1e-9:
        raise ValueError(f"tap strip narrower than {RING_WIDTH} um")
    cell.shapes(layer(layout, "tap")).insert(box(x1, y1, x2, y2))
    enclosure = RULES["implant.diff_enc"]
    cell.shapes(layer(layout, implant)).insert(
        box(x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure))
    inset = METAL_INSET
    for name in ("li", "met1"):
        cell.shapes(layer(layout, name)).insert(box(x1 + inset, y1 + inset, x2 - inset, y2 - inset))
    _cuts(layout, cell, (x1, y1, x2, y2))
    if kind == "n":
        well = RULES["nwell.ntap_enc"]
        wx1, wy1, wx2, wy2 = x1 - well, y1 - well, x2 + well, y2 + well
        widen_x = max(0.0, snap((RULES["nwell.width"] - (wx2 - wx1)) / 2 + 0.0025))
        widen_y = max(0.0, snap((RULES["nwell.width"] - (wy2 - wy1)) / 2 + 0.0025))
        cell.shapes(layer(layout, "nwell")).insert(
            box(wx1 - widen_x, wy1 - widen_y, wx2 + widen_x, wy2 + widen_y))
    return (x1, y1, x2, y2)


def guard_ring(layout, cell, x1, y1, x2, y2, kind="p"):
    """Closed tap ring whose inner edge is the box (x1, y1)-(x2, y2); returns the outer box.

    kind "p" is p+ in the substrate, "n" is n+ in an n-well that also covers the inside.
    """
    implant = _kind(kind)
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    w = RING_WIDTH
    outer = (x1 - w, y1 - w, x2 + w, y2 + w)
    sides = [
        (x1 - w, y1 - w, x2 + w, y1),  # bottom
        (x1 - w, y2, x2 + w, y2 + w),  # top
        (x1 - w, y1, x1, y2),  # left
        (x2, y1, x2 + w, y2),  # right
    ]
    tap_region = kdb.Region()
    for side in sides:
        tap_region.insert(box(*side))
    cell.shapes(layer(layout, "tap")).insert(tap_region.merged())
    inset = METAL_INSET
    metal = kdb.Region(box(outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset))
    metal -= kdb.Region(box(x1 - inset, y1 - inset, x2 + inset, y2 + inset))
    cell.shapes(layer(layout, "li")).insert(metal)
    cell.shapes(layer(layout, "met1")).insert(metal)

    enclosure = RULES["implant.diff_enc"]
    ring_implant = kdb.Region(box(outer[0] - enclosure, outer[1] - enclosure,
                                  outer[2] + enclosure, outer[3] + enclosure))
    ring_implant -= kdb.Region(box(x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure))
    cell.shapes(layer(layout, implant)).insert(ring_implant)

    # Cuts stay out of the corners, where the bottom and top strips meet the sides.
    for index, side in enumerate(sides):
        strip = (side[0] + w, side[1], side[2] - w, side[3]) if index < 2 else side
        _cuts(layout, cell, strip)

    if kind == "n":
        well = RULES["nwell.ntap_enc"]
        cell.shapes(layer(layout, "nwell")).insert(
            box(outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well))
    return outer

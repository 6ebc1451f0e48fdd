import math

import klayout.db as kdb

from .tech import GRID, LAYERS, um


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return kdb.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def add(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(box(x1, y1, x2, y2))
    return (x1, y1, x2, y2)


def cut_centres(start, stop, size, pitch):
    """Centres of the most cuts of a given size and pitch that fit in [start, stop], centred."""
    count = int((stop - start - size) / pitch + 1e-6) + 1
    if count < 1:
        return []
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


def cut_row(x1, y1, x2, y2, size, space, margin=0.0):
    """Square cuts centred in the box, in a row along its longer side; [] if none fit."""
    horizontal = (x2 - x1) >= (y2 - y1)
    low = x1 if horizontal else y1
    high = x2 if horizontal else y2
    if high - low - 2 * margin < size - 1e-9:
        return []
    centres = cut_centres(low + margin, high - margin, size, size + space)
    start = snap_down(centres[0] - size / 2 - low)
    cuts = []
    for index in range(len(centres)):
        offset = start + index * (size + space)
        if horizontal:
            centre = snap_down((y1 + y2 - size) / 2)
            cuts.append((x1 + offset, centre, x1 + offset + size, centre + size))
        else:
            centre = snap_down((x1 + x2 - size) / 2)
            cuts.append((centre, y1 + offset, centre + size, y1 + offset + size))
    return cuts


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def close_gaps(layout, cell, name, space):
    """Merge a layer and fill notches and gaps narrower than space."""
    index = layer(layout, name)
    region = kdb.Region(cell.shapes(index))
    half = um(space / 2) + 1
    region = region.sized(half).sized(-half)
    region.merge()
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def label(layout, cell, metal, text, rect):
    """Port label on a metal: the text on the label datatype, a pin box under it."""
    add(layout, cell, metal, *rect)
    add(layout, cell, f"{metal}_pin", *rect)
    x = snap((rect[0] + rect[2]) / 2)
    y = snap((rect[1] + rect[3]) / 2)
    cell.shapes(layer(layout, f"{metal}_label")).insert(kdb.Text(text, kdb.Trans(um(x), um(y))))

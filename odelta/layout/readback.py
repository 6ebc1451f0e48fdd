"""Devices read back from a GDS, and from a netlist, for comparison."""

from collections import Counter
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS

MIM = "sky130_fd_pr__cap_mim_m3_1"


class ReadbackError(ValueError):
    pass


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _mos_model(gate, nwell, psdm, nsdm, lvtn, hvtp):
    probe = kdb.Region(gate)
    in_well = (probe - nwell).is_empty()
    if in_well and not (probe & psdm).is_empty():
        kind = "pfet"
    elif not in_well and not (probe & nsdm).is_empty():
        kind = "nfet"
    else:
        raise ReadbackError(f"gate at {gate.center()} has no matching implant and well")
    if not (probe & lvtn).is_empty():
        return f"sky130_fd_pr__{kind}_01v8_lvt"
    if kind == "pfet" and not (probe & hvtp).is_empty():
        return "sky130_fd_pr__pfet_01v8_hvt"
    return f"sky130_fd_pr__{kind}_01v8"


def devices_in_gds(path, top=None):
    """Counter of (model, w, l) in um for every MOS gate and MIM in the flattened cell."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no GDS file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadbackError(f"cannot read GDS {path}: {error}") from error
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise ReadbackError(f"no cell {top or '(top)'} in {path}")
    scale = layout.dbu

    found = Counter()
    for polygon in _region(layout, cell, "capm").each():
        if not polygon.is_box():
            raise ReadbackError(f"capm at {polygon.bbox().center()} is not a rectangle")
        box = polygon.bbox()
        found[(MIM, round(box.width() * scale, 3), round(box.height() * scale, 3))] += 1

    poly = _region(layout, cell, "poly")
    diff = _region(layout, cell, "diff")
    nwell = _region(layout, cell, "nwell")
    psdm = _region(layout, cell, "psdm")
    nsdm = _region(layout, cell, "nsdm")
    lvtn = _region(layout, cell, "lvtn")
    hvtp = _region(layout, cell, "hvtp")
    terminals = diff - poly
    for gate in (poly & diff).each():
        if not gate.is_box():
            raise ReadbackError(f"gate at {gate.bbox().center()} is not a rectangle")
        box = gate.bbox()
        # source and drain lie beside the gate across its length
        beside_x = kdb.Region(box.enlarged(1, 0)) & terminals
        if not beside_x.is_empty():
            length, width = box.width(), box.height()
        else:
            length, width = box.height(), box.width()
        model = _mos_model(gate, nwell, psdm, nsdm, lvtn, hvtp)
        found[(model, round(width * scale, 3), round(length * scale, 3))] += 1
    return found


def devices_in_spice(path, subcircuit):
    """Counter of (model, w, l) of the X lines inside one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no netlist {path}")
    found = Counter()
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if not words[0].upper().startswith("X"):
            raise ReadbackError(f"{path}:{number}: not a subcircuit instance: {line.strip()}")
        params = dict(word.split("=", 1) for word in words if "=" in word)
        names = [word for word in words if "=" not in word]
        try:
            found[(names[-1], round(float(params["w"]), 3), round(float(params["l"]), 3))] += 1
        except (KeyError, ValueError) as error:
            raise ReadbackError(f"{path}:{number}: no usable w and l: {line.strip()}") from error
    if not found:
        raise ReadbackError(f"{path}: no devices in subcircuit {subcircuit}")
    return found

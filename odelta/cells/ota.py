import json
from pathlib import Path

import math

from . import Cell, Device, MIM, MIM_CA, MIM_DW, NFET_LVT, PFET_LVT, RES_XHIGH, cf_bank
from .. import topology

DESIGN = Path("build/tia/design.json")
MODELS = {"nfet_01v8_lvt": NFET_LVT, "pfet_01v8_lvt": PFET_LVT, "res_xhigh_po_0p35": RES_XHIGH}

# tia's own groups and capacitors, read from the same design
SWITCH_GROUPS = ("reset_in", "reset_out", "cmfb")
CAPACITOR_KEYS = ("c_s", "c_c")


def load(path=DESIGN):
    path = Path(path)
    try:
        design = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"no design {path}; `odelta size specs/tia.toml` writes it") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} is not a readable design: {error}") from None
    check(design, path)
    return design


def check(design, path):
    def table(value, key):
        if not isinstance(value, dict):
            raise ValueError(f"{path}: {key} is missing or not an object")
        return value

    def number(value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: {key} is missing or not a positive number")

    table(design, "the top level")
    if design.get("status") == "failed":
        raise ValueError(f"{path}: the point could not be sized ({design.get('reason', 'no reason given')}); "
                         f"there is nothing to draw")
    capacitors = table(design.get("capacitors"), "capacitors")
    units = capacitors.get("c_f_fixed_units", cf_bank.DRAWN_UNITS)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"{path}: capacitors.c_f_fixed_units is not a whole number of 1 or more")
    number(capacitors.get("trim_lsb", cf_bank.TRIM_LSB), "capacitors.trim_lsb")
    try:
        topo = topology.load(design.get("topology") or "")
    except topology.TopologyError as error:
        raise ValueError(f"{path}: {error}") from None
    groups = table(design.get("groups"), "groups")
    switches = [*SWITCH_GROUPS, "reset_boost"] if topo.booster.get("reset") else SWITCH_GROUPS
    for name in (*topo.groups, *topo.resistors, *switches):
        group = table(groups.get(name), f"groups.{name}")
        if group.get("device") not in MODELS:
            raise ValueError(f"{path}: groups.{name}.device is missing or not one of {', '.join(MODELS)}")
        number(group.get("w"), f"groups.{name}.w")
        number(group.get("l"), f"groups.{name}.l")
        if isinstance(group.get("fingers"), bool) or not isinstance(group.get("fingers"), int) \
                or group["fingers"] < 1:
            raise ValueError(f"{path}: groups.{name}.fingers is missing or not a whole number of 1 or more")
    capacitors = table(design.get("capacitors"), "capacitors")
    for key in (*CAPACITOR_KEYS, *(f"c_{name}" for name in topo.capacitors)):
        number(capacitors.get(key), f"capacitors.{key}")
    return topo


def fingers(name, group, nets):
    """One instance per finger; the netlist never uses m=."""
    finger_w = round(group["w"] / group["fingers"], 2)
    if finger_w < 0.42:
        raise ValueError(f"{name}: finger width {finger_w} um is below the 0.42 um that the kit models")
    return [Device(f"{name}_f{k}", MODELS[group["device"]], nets, {"w": finger_w, "l": group["l"]})
            for k in range(group["fingers"])]


def describe(design=None):
    design = design or load()
    topo = check(design, "the design")
    cell = Cell("ota", list(topo.ports))
    for group, spec in topo.groups.items():
        sized = design["groups"][group]
        for index, nets in enumerate(spec.nets):
            cell.devices += fingers(f"M{group}{'ab'[index] if len(spec.nets) > 1 else ''}", sized, nets)
    # resistors as equal units in series, bodies on vss
    for name, spec in topo.resistors.items():
        sized = design["groups"][name]
        for index, (top, bottom) in enumerate(spec.nets):
            suffix = "ab"[index] if len(spec.nets) > 1 else ""
            nets = [top, *(f"{top}_r{k}" for k in range(1, sized["fingers"])), bottom]
            cell.devices += [Device(f"R{name}{suffix}_u{k}", MODELS[sized["device"]], (nets[k], nets[k + 1], "vss"),
                                    {"l": sized["l"]}) for k in range(sized["fingers"])]
    # capacitors in equal units of at most the topology's unit
    for name, spec in topo.capacitors.items():
        total = design["capacitors"][f"c_{name}"]
        units = math.ceil(total / spec["unit"] - 1e-9)
        side = round(math.sqrt(total / units / MIM_CA) - MIM_DW, 2)
        for index, (top, bottom) in enumerate(spec["nets"]):
            suffix = "ab"[index] if len(spec["nets"]) > 1 else ""
            cell.devices += [Device(f"C{name}{suffix}{k}", MIM, (top, bottom), {"w": side, "l": side})
                             for k in range(units)]
    return cell

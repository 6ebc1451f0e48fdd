import json
from pathlib import Path

import math

from . import Cell, Device, MIM, MIM_CA, MIM_DW, NFET_LVT, PFET_LVT

DESIGN = Path("build/tia/design.json")
MODELS = {"nfet_01v8_lvt": NFET_LVT, "pfet_01v8_lvt": PFET_LVT}
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "cmfb", "ga", "gb"]
COMP_UNIT = 1.5e-12  # F, largest cap_mim_m3_1 of the boosters' compensation

# group: (drain, gate, source, body) per device; inp drives the fold fa, whose output is outn
CONNECTIONS = {
    "tail": [("tail", "vbp", "vdd", "vdd")],
    "input": [("fa", "inp", "tail", "tail"), ("fb", "inn", "tail", "tail")],
    "sink": [("fa", "cmfb", "vss", "vss"), ("fb", "cmfb", "vss", "vss")],
    "cascode_n": [("outn", "ga", "fa", "vss"), ("outp", "gb", "fb", "vss")],
    "cascode_p": [("outn", "vbp2", "pa", "vdd"), ("outp", "vbp2", "pb", "vdd")],
    "load": [("pa", "vbp", "vdd", "vdd"), ("pb", "vbp", "vdd", "vdd")],
    "bias_n": [("ibias", "ibias", "vss", "vss")],
    "mirror_n": [("vbp", "ibias", "vss", "vss")],
    "bias_p": [("vbp", "vbp", "vdd", "vdd")],
    "mirror_p": [("vbn2", "vbp", "vdd", "vdd")],
    "bias_cn": [("vbn2", "vbn2", "vss", "vss")],
    "mirror_n2": [("vbp2", "ibias", "vss", "vss")],
    "bias_cp": [("vbp2", "vbp2", "vdd", "vdd")],
    # gain boosting of the NMOS cascodes: vref is the replica's source, ga and gb the cascode gates
    "replica": [("vdd", "vbn2", "vref", "vss")],
    "replica_sink": [("vref", "ibias", "vss", "vss")],
    "boost_tail": [("bta", "vbp", "vdd", "vdd"), ("btb", "vbp", "vdd", "vdd")],
    "boost_ref": [("dra", "vref", "bta", "bta"), ("drb", "vref", "btb", "btb")],
    "boost_in": [("dia", "fa", "bta", "bta"), ("dib", "fb", "btb", "btb")],
    "boost_diode_ref": [("dra", "dra", "vss", "vss"), ("drb", "drb", "vss", "vss")],
    "boost_diode_in": [("dia", "dia", "vss", "vss"), ("dib", "dib", "vss", "vss")],
    "boost_sink": [("ga", "dra", "vss", "vss"), ("gb", "drb", "vss", "vss")],
    "boost_mirror": [("ma", "dia", "vss", "vss"), ("mb", "dib", "vss", "vss")],
    "boost_load": [("ma", "ma", "vdd", "vdd"), ("mb", "mb", "vdd", "vdd")],
    "boost_source": [("ga", "ma", "vdd", "vdd"), ("gb", "mb", "vdd", "vdd")],
}


# tia's own groups and capacitors, read from the same design
SWITCH_GROUPS = ("reset_in", "reset_out", "cmfb", "reset_boost")
CAPACITOR_KEYS = ("c_comp", "c_s", "c_c")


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
    groups = table(design.get("groups"), "groups")
    for name in (*CONNECTIONS, *SWITCH_GROUPS):
        group = table(groups.get(name), f"groups.{name}")
        if group.get("device") not in MODELS:
            raise ValueError(f"{path}: groups.{name}.device is missing or not one of {', '.join(MODELS)}")
        number(group.get("w"), f"groups.{name}.w")
        number(group.get("l"), f"groups.{name}.l")
        if isinstance(group.get("fingers"), bool) or not isinstance(group.get("fingers"), int) \
                or group["fingers"] < 1:
            raise ValueError(f"{path}: groups.{name}.fingers is missing or not a whole number of 1 or more")
    capacitors = table(design.get("capacitors"), "capacitors")
    for key in CAPACITOR_KEYS:
        number(capacitors.get(key), f"capacitors.{key}")


def fingers(name, group, nets):
    """One instance per finger; the netlist never uses m=."""
    finger_w = round(group["w"] / group["fingers"], 2)
    if finger_w < 0.42:
        raise ValueError(f"{name}: finger width {finger_w} um is below the 0.42 um that the kit models")
    return [Device(f"{name}_f{k}", MODELS[group["device"]], nets, {"w": finger_w, "l": group["l"]})
            for k in range(group["fingers"])]


def describe(design=None):
    design = design or load()
    cell = Cell("ota", list(PORTS))
    for group, devices in CONNECTIONS.items():
        spec = design["groups"][group]
        for index, nets in enumerate(devices):
            cell.devices += fingers(f"M{group}{'ab'[index] if len(devices) > 1 else ''}", spec, nets)
    # boosters' compensation, in equal units
    units = math.ceil(design["capacitors"]["c_comp"] / COMP_UNIT - 1e-9)
    side = round(math.sqrt(design["capacitors"]["c_comp"] / units / MIM_CA) - MIM_DW, 2)
    for gate in ("ga", "gb"):
        cell.devices += [Device(f"Ccomp{gate[1]}{k}", MIM, (gate, "vss"), {"w": side, "l": side}) for k in range(units)]
    return cell

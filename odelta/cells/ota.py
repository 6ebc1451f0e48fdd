import json
from pathlib import Path

from . import Cell, Device, NFET_LVT, PFET_LVT

DESIGN = Path("build/tia/design.json")
MODELS = {"nfet_01v8_lvt": NFET_LVT, "pfet_01v8_lvt": PFET_LVT}
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "cmfb"]

# group: (drain, gate, source, body) per device; inp drives the fold fa, whose output is outn
CONNECTIONS = {
    "tail": [("tail", "vbp", "vdd", "vdd")],
    "input": [("fa", "inp", "tail", "tail"), ("fb", "inn", "tail", "tail")],
    "sink": [("fa", "cmfb", "vss", "vss"), ("fb", "cmfb", "vss", "vss")],
    "cascode_n": [("outn", "vbn2", "fa", "vss"), ("outp", "vbn2", "fb", "vss")],
    "cascode_p": [("outn", "vbp2", "pa", "vdd"), ("outp", "vbp2", "pb", "vdd")],
    "load": [("pa", "vbp", "vdd", "vdd"), ("pb", "vbp", "vdd", "vdd")],
    "bias_n": [("ibias", "ibias", "vss", "vss")],
    "mirror_n": [("vbp", "ibias", "vss", "vss")],
    "bias_p": [("vbp", "vbp", "vdd", "vdd")],
    "mirror_p": [("vbn2", "vbp", "vdd", "vdd")],
    "bias_cn": [("vbn2", "vbn2", "vss", "vss")],
    "mirror_n2": [("vbp2", "ibias", "vss", "vss")],
    "bias_cp": [("vbp2", "vbp2", "vdd", "vdd")],
}


def load(path=DESIGN):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"no design {path}; `odelta size specs/tia.toml` writes it") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a readable design: {error}") from None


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
    return cell

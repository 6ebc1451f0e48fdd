import math
from dataclasses import dataclass, field

MIM = "sky130_fd_pr__cap_mim_m3_1"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

RES_XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
# res_xhigh_po_0p35 at tt, 27 C: R = units (rho l + end), from DC runs at l = 5, 10, 26.5 and 60 um
RES_OHMS_PER_UM = 7375.9
RES_END_OHMS = -213.0
RES_UNIT_MAX = 60.0  # um


def res_ohms(l, units=1):
    return units * (RES_OHMS_PER_UM * l + RES_END_OHMS)


def res_units(ohms):
    """(unit length in um, units in series) of a res_xhigh_po_0p35 of about ohms."""
    units = max(1, math.ceil(ohms / res_ohms(RES_UNIT_MAX)))
    return round((ohms / units - RES_END_OHMS) / RES_OHMS_PER_UM, 2), units


# cap_mim_m3_1 at tt: C = ca (w + dw) (l + dw)
MIM_CA = 2.0e-15  # F/um^2
MIM_DW = 0.15  # um


def mim_capacitance(w, l, ca=MIM_CA, dw=MIM_DW):
    """Model capacitance of one cap_mim_m3_1 in farad, w and l in um."""
    return ca * (w + dw) * (l + dw)


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict
    slot: tuple = None  # (row, column) in the array, dummies included


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pattern: list = None
    about: dict = field(default_factory=dict)
    children: list = field(default_factory=list)


def drawn():
    from . import cf_bank, input_pair
    return {"cf_bank": cf_bank.describe, "input_pair": input_pair.describe}


def registry(design=None):
    """Every cell with a netlist; ota and tia are read from the sized design."""
    from . import ota, tia
    path = design or ota.DESIGN
    return {**drawn(), "ota": lambda: ota.describe(ota.load(path)), "tia": lambda: tia.describe(ota.load(path))}

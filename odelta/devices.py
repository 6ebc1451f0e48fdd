import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
W_REF = 2.0
GRID = 0.005  # um, the kit's manufacturing grid
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
TEMP_RANGE = (-40, 125)  # C, of the kit's models; other temperatures are characterised on demand


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    l_min: float

    @property
    def subckt(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def inner(self):
        return f"msky130_fd_pr__{self.name}"


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    ef: float


# DEVICES
DEVICES = {d.name: d for d in (
    Device("nfet_01v8_lvt", 1, 0.15),
    Device("pfet_01v8_lvt", -1, 0.35),
    Device("nfet_03v3_nvt", 1, 0.5),
)}


def device(name):
    if name not in DEVICES:
        raise KitError(f"no device '{name}'; devices are {', '.join(DEVICES)}")
    return DEVICES[name]


# KIT FILES
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / KIT


def library():
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"no model library at {path}")
    return path


def model_file():
    path = kit_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise KitError(f"no model file at {path}")
    return path


# MODEL BINS
def model_bins(dev, path=None):
    path = Path(path) if path else model_file()
    text = path.read_text()
    body = re.search(rf"^\.subckt\s+{dev.subckt}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KitError(f"{path} has no subcircuit {dev.subckt}")
    bins = []
    for match in re.finditer(r"^\.model\s+(\S+)\s+[np]mos\s*\n((?:\+.*\n)+)", body.group(0), re.M | re.I):
        fields = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(2).lower()))
        try:
            um = [float(fields[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError as missing:
            raise KitError(f"{path}: model {match.group(1)} has no {missing}") from None
        # BSIM4's flicker exponent; 1 where the card leaves it out
        ef = float(fields.get("ef", 1.0))
        bins.append(Bin(match.group(1), *(round(v, 6) for v in um), ef))
    if not bins:
        raise KitError(f"{path}: {dev.subckt} has no model bins")
    return bins


def bin_at(bins, l, w=W_REF):
    """The bin that ngspice picks in HSPICE mode (ngbehavior=hsa): lmin <= L < lmax, and the same for W."""
    for b in bins:
        if b.lmin <= l < b.lmax and b.wmin <= w < b.wmax:
            return b
    return None


def lengths(dev, bins, w=W_REF):
    """Each bin's lower edge, geometric middle and one grid step below its upper edge. The models may step
    at an edge, so both sides are sampled; the upper edge of the last bin has no bin in HSPICE mode."""
    spans = sorted({(b.lmin, b.lmax) for b in bins if b.wmin <= w < b.wmax and b.lmin >= dev.l_min})
    if not spans:
        raise KitError(f"no model bin of {dev.name} holds W = {w} um and L >= {dev.l_min} um")
    for (_, high), (low, _) in zip(spans, spans[1:]):
        if not math.isclose(high, low):
            raise KitError(f"the bins of {dev.name} leave a gap between L = {high} and {low} um")
    points = []
    for low, high in spans:
        middle, below = round(math.sqrt(low * high), 2), round(high - GRID, 3)
        if not low < middle < below:
            raise KitError(f"the bin of {dev.name} from L = {low} to {high} um is too short to sample")
        points += [low, middle, below]
    return points

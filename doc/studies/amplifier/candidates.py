import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
ROOT = HERE.parents[2]
BASE = "39aa97d"  # the study's tree: cells/tia.spice of the landed, boosted design
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
EXTRA_LOAD_SIDE = 22.21  # um, 1 pF of cap_mim_m3_1 at tt

# NETLIST TEXT
def devices(name, model, drain, gate, source, body, w, l, count):
    return [f"XM{name}_f{k} {drain} {gate} {source} {body} {model} w={w} l={l}" for k in range(count)]


def ota(groups):
    """groups: (name, model, [(drain, gate, source, body) per side], w, l, fingers)"""
    lines = [".subckt ota vdd vss inp inn outp outn ibias cmfb"]
    for name, model, sides, w, l, count in groups:
        for index, (drain, gate, source, body) in enumerate(sides):
            suffix = "ab"[index] if len(sides) > 1 else ""
            lines += devices(name + suffix, model, drain, gate, source, body, w, l, count)
    return "\n".join(lines + [".ends ota"])


def with_ota(cells, text):
    return re.sub(r"^\.subckt ota .*?^\.ends ota[ \t]*$", lambda _: text, cells, count=1, flags=re.M | re.S)


def with_extra_load(cells):
    caps = "".join(f"XCX{out} {out} vss {MIM} w={EXTRA_LOAD_SIDE} l={EXTRA_LOAD_SIDE}\n" for out in ("outp", "outn"))
    return re.sub(r"^(\.ends tia)", caps + r"\1", cells, count=1, flags=re.M)


# CANDIDATES
# unboosted folded cascode as the sizer drew it before the boosters (6fe96fb), with the bias
# diodes at 19.99 um, inside the last model bin
PLAIN = [
    ("tail", PFET, [("tail", "vbp", "vdd", "vdd")], 2.05, 8, 28),
    ("input", PFET, [("fa", "inp", "tail", "tail"), ("fb", "inn", "tail", "tail")], 1.64, 1, 3),
    ("sink", NFET, [("fa", "cmfb", "vss", "vss"), ("fb", "cmfb", "vss", "vss")], 1.58, 8, 3),
    ("cascode_n", NFET, [("outn", "vbn2", "fa", "vss"), ("outp", "vbn2", "fb", "vss")], 1.25, 4, 2),
    ("cascode_p", PFET, [("outn", "vbp2", "pa", "vdd"), ("outp", "vbp2", "pb", "vdd")], 1.7, 4, 5),
    ("load", PFET, [("pa", "vbp", "vdd", "vdd"), ("pb", "vbp", "vdd", "vdd")], 2.02, 8, 7),
    ("bias_n", NFET, [("ibias", "ibias", "vss", "vss")], 0.57, 12.71, 1),
    ("mirror_n", NFET, [("vbp", "ibias", "vss", "vss")], 0.57, 12.71, 1),
    ("bias_p", PFET, [("vbp", "vbp", "vdd", "vdd")], 1.8, 8, 2),
    ("mirror_p", PFET, [("vbn2", "vbp", "vdd", "vdd")], 1.62, 8, 4),
    ("bias_cn", NFET, [("vbn2", "vbn2", "vss", "vss")], 0.42, 19.99, 1),
    ("mirror_n2", NFET, [("vbp2", "ibias", "vss", "vss")], 0.42, 19.99, 1),
    ("bias_cp", PFET, [("vbp2", "vbp2", "vdd", "vdd")], 0.42, 19.99, 1),
]


def resized(groups, changes):
    out = []
    for name, model, sides, w, l, count in groups:
        w, l, count = changes.get(name, (w, l, count))
        out.append((name, model, sides, w, l, count))
    return out


# the same amplifier sized for noise: more of the current in the pair (tail 28 to 34 fingers), a
# wider pair for gm/ID, branches cut from 7 to 4 load fingers, sinks at a higher current density
# (lower gm/ID) with the CMFB's reference diode matched to them, and the PMOS cascodes' diode
# widened for the larger current that the new reference mirrors into it
QUIET = resized(PLAIN, {
    "tail": (2.05, 8, 34),
    "input": (1.64, 1, 6),
    "load": (2.02, 8, 4),
    "cascode_p": (1.7, 4, 3),
    "sink": (1.6, 8, 2),
    "bias_n": (0.42, 19, 1),
    "mirror_n": (0.42, 19, 1),
    "bias_cp": (1.26, 19.99, 1),
})


# the boosted design with its boosters slowed 100 times: 3 pF on each booster output in place of 30 fF, as
# two units of 1.5 pF, so that the boosters' white noise leaves the loop's band
SLOW_SIDE = 27.24  # um, 1.5 pF of cap_mim_m3_1 at tt


def with_slow_boosters(cells):
    for side in "ab":
        old = f"XCcomp{side} g{side} vss {MIM} w=3.72 l=3.72"
        if old not in cells:
            raise ValueError(f"cells/tia.spice has no {old}")
        cells = cells.replace(old, "\n".join(f"XCcomp{side}{k} g{side} vss {MIM} w={SLOW_SIDE} l={SLOW_SIDE}"
                                             for k in range(2)))
    return cells


# the adopted (slow) design with its nfet current sources degenerated: every sink finger, the bias diode
# and the mirrors of ibias get their own source node and a resistor to vss, sized by their current for one
# drop under the sinks and one under the bias side, so that the bias diode, the CMFB's reference, still
# stands for the sinks' gate level at balance. A resistor under the vbn2 diode lifts vref, and with it the
# folding nodes.
# In the first three the resistors are ngspice R elements, a study stand-in for sky130_fd_pr__res_xhigh_po,
# to which ngspice gives no thermal noise; they hold no process spread and no temperature coefficient. The
# kit candidates draw them as xhigh_po units, whose noise the noise bench adds back.
ADOPTED = "21b7df8"  # cells/tia.spice of the adopted slow design with the booster reset switch
SIZED = "288ea11"  # cells/tia.spice of the degenerated design as the sizer draws it, adopted
SINKS = ("sinka", "sinkb")
BIAS_SIDE = ("bias_n", "mirror_n", "mirror_n2", "replica_sink")
# current per finger (uA) of each group in the adopted design, from an ngspice operating point at tt with
# no input; mirror_n2 carries 37 nA there, not the sizer's 24 nA
CURRENT = {"sinka": 0.330, "sinkb": 0.330, "bias_n": 0.080, "mirror_n": 0.085, "mirror_n2": 0.037,
           "replica_sink": 0.034, "bias_cn": 0.070}


def ideal_resistor(name, top, ohms):
    return [f"R{name} {top} vss {ohms / 1e3:.4g}k"]


# KIT RESISTORS
# sky130_fd_pr__res_xhigh_po_0p35 at tt and 27 C reads 73.546 kOhm at l = 10 um and 442.343 kOhm at
# l = 60 um in DC runs with the benches' header, so a unit is OHMS_PER_UM * l + OHMS_ENDS. The ends are
# negative: the model's effective length is 0.059 um short of l, more than its two heads add back.
# At the corners a unit follows the kit's sheet spread alone, 15 % up at the cold corners and 15 % down
# at the hot ones: ngspice applies no temperature coefficient to the voltage-dependent body.
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
OHMS_PER_UM = 7375.94
OHMS_ENDS = -213.2
UNIT_MAX = 60.0  # um
GRID = 0.005  # um


def unit_lengths(ohms):
    """The fewest equal series units, each at most UNIT_MAX long, that read ohms at tt and 27 C."""
    count = 1
    while (ohms / count - OHMS_ENDS) / OHMS_PER_UM > UNIT_MAX:
        count += 1
    return count, round((ohms / count - OHMS_ENDS) / OHMS_PER_UM / GRID) * GRID


def kit_resistor(name, top, ohms):
    count, length = unit_lengths(ohms)
    nodes = [top] + [f"{top}_{k}" for k in range(1, count)] + ["vss"]
    names = [f"XR{name}"] if count == 1 else [f"XR{name}_{k}" for k in range(count)]
    return [f"{names[k]} {nodes[k]} {nodes[k + 1]} vss {XHIGH} l={length:.3f}" for k in range(count)]


def with_degeneration(cells, drop, bias_drop, lift, resistor=ideal_resistor):
    """drop, bias_drop: volts across each resistor under the sinks and under the bias side at its current;
    lift: volts across a resistor under the bias_cn diode, none when 0; resistor draws one of them."""
    volts = dict.fromkeys(SINKS, drop) | dict.fromkeys(BIAS_SIDE, bias_drop) | ({"bias_cn": lift} if lift else {})
    lines, found = [], set()
    for line in cells.splitlines():
        words = line.split()
        match = re.match(r"XM(\w+)_f(\d+)$", words[0]) if words else None
        if match and match.group(1) in volts:
            group, finger = match.groups()
            if words[3] != "vss" or words[5] != NFET:
                raise ValueError(f"{words[0]} is not an nfet with its source on vss")
            node = f"degenerated_{group}_{finger}"
            words[3] = node
            lines += [" ".join(words), *resistor(f"{group}_{finger}", node, volts[group] / CURRENT[group] * 1e6)]
            found.add(group)
        else:
            lines.append(line)
    if found != set(volts):
        raise ValueError(f"cells/tia.spice has no group {', '.join(sorted(set(volts) - found))}")
    on_ibias = {re.sub(r"_f\d+$", "", words[0][2:]) for words in map(str.split, cells.splitlines())
                if words and words[0].startswith("XM") and words[2] == "ibias" and NFET in words}
    if not on_ibias <= set(BIAS_SIDE):
        raise ValueError(f"nfets on ibias without degeneration: {', '.join(sorted(on_ibias - set(BIAS_SIDE)))}")
    return "\n".join(lines) + ("\n" if cells.endswith("\n") else "")


# ATTEMPTS
# (sinks' drop, bias side's drop, lift) in volts. The folding node already sits at 0.252 V at fs_hot, so
# the first lifts vref by 18 mV, up to the 0.27 V that the pair leaves there, not by its whole drop; its
# NMOS cascodes left saturation at full scale at ss_hot and fs_hot. The second takes the lower drop with
# no lift, about the most that the sinks' margin at sf_cold allows; its outputs' common mode sat about
# 8 mV below the adopted design's, and the same cascodes still missed by 1.6 mV. The third gives the bias
# side 15 mV less than the sinks, which raises that common mode by about 20 mV at fs_hot.
# The bias side's drop also sets how far the gain deck's CMFB start, v(ibias), lies from the control
# node's steady state. Within about 1 mV of it, the deck's three readings follow the boosters' slower
# settling, and its ratio check voids the run, as at tt, ff_hot and sf_cold in the first attempt. Run
# alone at every corner's two temperatures, that start failed the check with 40 mV (fs_hot) and 45 mV
# (sf_cold) on the bias side, and passed everywhere with 35 mV.
DEGENERATION = {"degenerated": (0.075, 0.075, 0.018), "degenerated_low": (0.05, 0.05, 0.0),
                "degenerated_centred": (0.05, 0.035, 0.0)}
# The first takes the centred drops at tt. Its units read 15 % more at the cold corners, where the sinks'
# drop, 57.5 mV, moved the linearity deck's control node 1.45 mV at ss_cold, past the 1.4 mV limit, and
# left the sinks 2.2 mV of saturation margin at sf_cold. The second scales both drops by 0.85, so that
# the cold corners read just under the centred drops; the control node still moved 1.42 mV at ss_cold.
# That drift follows the bias side's drop, which sets the deck's CMFB start, and not smoothly: the
# linearity deck alone at ss_cold, with the sinks at 42.5 mV, read 1.18 mV with 24.5 mV on the bias
# side, 1.42 mV with 30 mV and 1.33 mV with 42.5 mV. The third takes 24.5 mV.
# The loop deck's operating point in a held state failed once in each of the first and third at the base
# load, at tt and at ff_cold. The units' voltage-dependent body sends Newton to a false point (outputs at
# vdd) or overflows its square during gmin stepping; the same deck with R elements of the values the units
# read at that corner converges at once to the held state.
KIT_DEGENERATION = {"degenerated_kit": (0.05, 0.035, 0.0), "degenerated_kit_cold": (0.0425, 0.03, 0.0),
                    "degenerated_kit_bias": (0.0425, 0.0245, 0.0)}


# the adopted design with each booster replaced by one nfet common-source device, its gate on the folding
# node, its drain on the cascode's gate and a pfet source from vbp as its load. The folding node then sits
# at the booster's own V_GS, so the replica and the vbn2 diode that made vref go too. The 3 pF on each
# booster output stay, to keep the booster's white noise out of the loop's band as in the adopted design.
REPLACED = ("XMboost_", "XMreplica_", "XMmirror_p_", "XMbias_cn_")
OTA_PORTS = ".subckt ota vdd vss inp inn outp outn ibias cmfb ga gb"
# booster and source as (W, L, fingers), and the tail's fingers. The tables' 32/8 um booster put about
# 0.85 pF of gate on each folding node, and the loop probe's deck at an operating point with no input
# read 53 to 60 degrees of phase margin with it; 16/4 um sits within 6 mV of its V_GS and reads 77 to 78.
# csboost_tail puts the current that the old boosters, the replica and the vbn2 branch drew into four
# more tail fingers. csboost_small keeps that tail with a booster of a quarter of the gate area: the
# 16/4 um gate lowered the folding node's pole enough to peak the closed loop, and the wider noise
# band took back at the cold corners what the booster's lower noise gave. Its V_GS is about 12 mV higher.
CS_BOOSTERS = {"csboost": {"booster": (2, 4, 8), "source": (0.42, 8, 1), "tail": 28},
               "csboost_tail": {"booster": (2, 4, 8), "source": (0.42, 8, 1), "tail": 32},
               "csboost_small": {"booster": (2, 2, 4), "source": (0.42, 8, 1), "tail": 32}}


def with_cs_boosters(cells, booster, source, tail):
    match = re.search(r"^\.subckt ota .*?^\.ends ota[ \t]*$", cells, re.M | re.S)
    if not match or not match.group(0).startswith(OTA_PORTS):
        raise ValueError(f"cells/tia.spice has no {OTA_PORTS}")
    kept = [line for line in match.group(0).splitlines()[1:-1] if not line.startswith(REPLACED)]
    tails = [line for line in kept if line.startswith("XMtail_f")]
    if not tails or any(not line.startswith(("XM", "XC")) for line in kept):
        raise ValueError("ota holds lines that are not devices, or no tail")
    kept = [line for line in kept if not line.startswith("XMtail_f")]
    template = tails[0].split(" ", 1)[1]
    groups = [f"XMtail_f{k} {template}" for k in range(tail)]
    for side, fold, gate in (("a", "fa", "ga"), ("b", "fb", "gb")):
        groups += devices(f"boost{side}", NFET, gate, fold, "vss", "vss", *booster)
        groups += devices(f"boost_source{side}", PFET, gate, "vbp", "vdd", "vdd", *source)
    body = [OTA_PORTS, *groups, *kept, ".ends ota"]
    # every net but a port must join two devices
    nets = {}
    for line in body[1:-1]:
        words = [word for word in line.split()[1:] if "=" not in word][:-1]
        for net in set(words):
            nets[net] = nets.get(net, 0) + 1
    loose = sorted(net for net, count in nets.items() if count < 2 and net not in OTA_PORTS.split())
    if loose:
        raise ValueError(f"nets left on one device: {', '.join(loose)}")
    return with_ota(cells, "\n".join(body))


def candidates(cells, resized=None, adopted=None, sized=None):
    """Each candidate as it stands and with the extra load; resized is the TIA that the sizer draws over
    the full search grid (full_grid.toml), adopted the cells/tia.spice that the degenerated and the
    common-source booster candidates edit, sized the degenerated design as the sizer draws it."""
    named = [("boosted", cells), ("plain", with_ota(cells, ota(PLAIN))), ("quiet", with_ota(cells, ota(QUIET))),
             ("slow", with_slow_boosters(cells))]
    if resized is not None:
        named.append(("resized", resized))
    if adopted is not None:
        named += [(name, with_degeneration(adopted, *volts)) for name, volts in DEGENERATION.items()]
        named += [(name, with_degeneration(adopted, *volts, resistor=kit_resistor))
                  for name, volts in KIT_DEGENERATION.items()]
        named += [(name, with_cs_boosters(adopted, **sizes)) for name, sizes in CS_BOOSTERS.items()]
    if sized is not None:
        named.append(("degenerated_sized", sized))
    out = {}
    for name, text in named:
        out[name] = text
        out[f"{name}_1p"] = with_extra_load(text)
    return out


def tree_cells(commit):
    return subprocess.run(["git", "-C", str(ROOT), "show", f"{commit}:cells/tia.spice"], capture_output=True,
                          text=True, check=True).stdout


def main(folder, resized=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edited = (*DEGENERATION, *KIT_DEGENERATION, *CS_BOOSTERS)
    source = ({"resized": str(resized)} | {name: f"cells/tia.spice of {ADOPTED}" for name in edited}
              | {"degenerated_sized": f"cells/tia.spice of {SIZED}"})
    for name, text in candidates(tree_cells(BASE), Path(resized).read_text() if resized else None,
                                 tree_cells(ADOPTED), tree_cells(SIZED)).items():
        header = (f"* written by doc/studies/amplifier/candidates.py from "
                  f"{source.get(name.removesuffix('_1p'), f'cells/tia.spice of {BASE}')}; candidate {name}\n")
        (folder / f"{name}.spice").write_text(header + text)
        print(folder / f"{name}.spice")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE / "netlists", sys.argv[2] if len(sys.argv) > 2 else None)

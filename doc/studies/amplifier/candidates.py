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


def candidates(cells, resized=None):
    """Each candidate as it stands and with the extra load; resized is the TIA that the sizer draws over
    the full search grid (full_grid.toml)."""
    named = [("boosted", cells), ("plain", with_ota(cells, ota(PLAIN))), ("quiet", with_ota(cells, ota(QUIET))),
             ("slow", with_slow_boosters(cells))]
    if resized is not None:
        named.append(("resized", resized))
    out = {}
    for name, text in named:
        out[name] = text
        out[f"{name}_1p"] = with_extra_load(text)
    return out


def main(folder, resized=None):
    cells = subprocess.run(["git", "-C", str(ROOT), "show", f"{BASE}:cells/tia.spice"], capture_output=True,
                           text=True, check=True).stdout
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = {"resized": str(resized)}
    for name, text in candidates(cells, Path(resized).read_text() if resized else None).items():
        header = (f"* written by doc/studies/amplifier/candidates.py from "
                  f"{source.get(name.removesuffix('_1p'), f'cells/tia.spice of {BASE}')}; candidate {name}\n")
        (folder / f"{name}.spice").write_text(header + text)
        print(folder / f"{name}.spice")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE / "netlists", sys.argv[2] if len(sys.argv) > 2 else None)

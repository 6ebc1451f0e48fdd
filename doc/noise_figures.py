import math
import sys
from pathlib import Path

from odelta import noise, tables
from odelta.noise import Group

# PLAN'S POINT
C_F, T_INT, PERIOD, C_L, C_P, FREQ = 0.5e-12, 1.99e-6, 2e-6, 1e-12, 0.027e-12, 1e4
R_138 = 3.98e6
GROUPS = {"input": Group("pfet_01v8_lvt", 1.0, 15, 0.7e-6, 0.3, 0.0),
          "sink": Group("nfet_01v8_lvt", 4.0, 8, 1.0e-6, 0.25),
          "load": Group("pfet_01v8_lvt", 4.0, 8, 0.3e-6, 0.25),
          "tail": Group("pfet_01v8_lvt", 4.0, 8, 1.4e-6, 0.25)}
# common gate: 0.15 uA through 3.98 Mohm leaves 0.6 V of the 1.2 V supply
CG_BIAS = Group("nfet_01v8_lvt", 4.0, 8, 0.15e-6, 0.3)


def amplifier(temp, where):
    parts, gm = noise.folded_cascode(GROUPS, "tt", temp, FREQ, where)
    pair = GROUPS["input"]
    table = tables.load(pair.device, where)
    point = {"corner": "tt", "temp": temp, "l": pair.l, "vds": pair.vds, "vsb": pair.vsb, "gm_id": pair.gm_id}
    c_in = table.lookup("cgg", **point) * pair.current / table.lookup("id", **point)
    return parts, gm, c_in


def nv(value):
    return f"{math.sqrt(value) * 1e9:.1f}"


def fa(value):
    return f"{math.sqrt(value) * 1e15:.1f}"


def report(where):
    lines = ["| Group | 27 C white | 27 C flicker | 125 C white | 125 C flicker |", "|---|---|---|---|---|"]
    results = {t: amplifier(t, where) for t in (27, 125)}
    for name in GROUPS:
        cells = [f(results[t][0][name][k]) for t in (27, 125) for k, f in ((0, nv), (1, nv))]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    totals = [nv(sum(p[k] for p in results[t][0].values())) for t in (27, 125) for k in (0, 1)]
    lines.append("| total | " + " | ".join(totals) + " |")
    print("\n".join(lines) + "\n")

    print("| Style | Term | 27 C | 125 C |\n|---|---|---|---|")
    styles = {}
    for temp, (parts, gm, c_in) in results.items():
        white = sum(p[0] for p in parts.values())
        flicker = sum(p[1] for p in parts.values())
        node = C_F + c_in + C_P
        f_cl = gm * C_F / node / (2 * math.pi * (C_L + C_F * (c_in + C_P) / node))
        lag = (C_L + C_F) * (c_in + C_F) / (gm * C_F)
        styles[temp] = {
            "common gate": noise.common_gate(R_138, sum(noise.drain_noise(
                CG_BIAS, tables.load(CG_BIAS.device, where), "tt", temp, FREQ)[1:]), temp),
            "resistive": noise.resistive(R_138, c_in, white + flicker, FREQ, temp),
            "capacitive": noise.capacitive(C_F, c_in, C_P, T_INT, PERIOD, temp, white, flicker, f_cl, FREQ, lag),
        }
        print(f"<!-- {temp} C: gm_in {gm * 1e6:.2f} uS, C_IN {c_in * 1e15:.1f} fF, f_cl {f_cl / 1e6:.2f} MHz, "
              f"lag {lag / T_INT * 100:.1f} % of T -->")
    for style in styles[27]:
        for term in list(styles[27][style]) + ["total"]:
            cells = [fa(noise.total(styles[t][style]) if term == "total" else styles[t][style][term])
                     for t in (27, 125)]
            print(f"| {style} | {term} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    report(Path(sys.argv[1]) if len(sys.argv) > 1 else tables.folder())

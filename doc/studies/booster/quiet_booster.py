import itertools
import math
import sys
from pathlib import Path

from odelta import sizing, tables
from odelta.sizing import Group

ROOT = Path(__file__).resolve().parents[3]
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
U_T_PER_K = sizing.K_B / sizing.Q_E
LOW_OUT = 0.4  # V, the outputs' low end, vcmo less the swing
VCMI = 0.35  # V
LENGTHS = (1.0, 1.41, 2.0, 2.83, 4.0, 5.66, 8.0)
WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
REPLICA_WIDTHS = (0.42, 1.0, 2.0, 4.0, 8.0)
CURRENTS = (10e-9, 15e-9, 20e-9, 30e-9, 50e-9, 70e-9, 100e-9)
FREQ = 1e4

# landed design points, per device, at tt 27 C
PAIR = Group("input", PFET, 1.0, 4.92, 3, 0.675e-6, 15)
SINK = Group("sink", NFET, 8.0, 4.74, 3, 0.975e-6, 14)
CASCODE = Group("cascode_n", NFET, 1.0, 0.63, 1, 0.3e-6, 20)


# SETUP
def setup():
    spec = sizing.load_spec(ROOT / "specs/tia.toml")
    corners, _ = sizing.load_limits(spec["limits"])
    devs = sizing.Devices(ROOT / "build/tables")
    groups = sizing.choose(spec, devs, {"pair": (1.0, 15), "sink": (8.0, 14), "load": (8.0, 14)})
    groups.update(sizing.switches(spec))
    present = {c["name"]: sizing.evaluate(spec, devs, groups, c) for c in corners}
    return spec, corners, devs, groups, present


def saturation(devs, group, corner, current, vds, vsb, measure):
    """V_DS a device needs: the sizer's 4 U_T plus overdrive, or the model's own V_DSAT."""
    process, temp = corner["process"], corner["temp"]
    op = devs.op(group, process, temp, current, vds, vsb)
    if measure == "sizer":
        return 4 * U_T_PER_K * (temp + 273.15) + max(op["vgs"] - op["vth"], 0.0), op
    table = devs.tables[group.device]
    vdsat = table.lookup("vdsat", corner=process, temp=temp, l=group.l, vds=vds, vsb=vsb, vgs=op["vgs"])
    return vdsat, op


def settled(step, start=0.2, passes=6):
    x = start
    for _ in range(passes):
        x = step(x)
    return x


# FOLDING NODE RANGE
def window(devs, corner, measure):
    def pair_need(vds):
        return saturation(devs, PAIR, corner, PAIR.current, max(vds, 0.05), 0.0, measure)[0]

    pair_vds = settled(pair_need)
    vsg = devs.op(PAIR, corner["process"], corner["temp"], PAIR.current, pair_vds)["vgs"]
    tail = VCMI + vsg
    floor = settled(lambda vds: saturation(devs, SINK, corner, SINK.current, max(vds, 0.05), 0.0, measure)[0])

    def cascode_limit(fold):
        need = saturation(devs, CASCODE, corner, CASCODE.current, max(LOW_OUT - fold, 0.05), max(fold, 0.0),
                          measure)[0]
        return LOW_OUT - need

    return {"vsg_pair": vsg, "ceiling_pair": tail - pair_vds, "ceiling_cascode": settled(cascode_limit),
            "floor": floor}


# the pair over the sink; the NMOS cascode's saturation at the outputs' low end is a third limit on
# the folding node
def limits(w, cascode=True):
    return w["floor"], min(w["ceiling_pair"], w["ceiling_cascode"]) if cascode else w["ceiling_pair"]


# NFET COMMON SOURCE
# gate on the folding node, source on vss, drain on the cascode's gate, a pfet source from vbp at the
# loads' L as its load; the folding node sits at the booster's own V_GS
def source_from_vbp(spec, groups, current):
    load = groups["load"]
    return Group("boost_source", PFET, load.l, current * load.w / spec["current"]["branch"], 1, current, 0.0)


def cascode_gate(devs, corner, fold, current, v_out):
    op = devs.op(CASCODE, corner["process"], corner["temp"], current, max(v_out - fold, 0.05), max(fold, 0.0))
    return fold + op["vgs"]


def nfet_cs(spec, devs, groups, present, corner, w, l, current):
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    here = present[corner["name"]]
    booster = Group("boost", NFET, l, w, 1, current, 0.0)
    source = source_from_vbp(spec, groups, current)
    i_load = here["currents"]["load"]
    fold, i_b, gate = 0.3, current, 0.7
    for _ in range(5):
        gate = cascode_gate(devs, corner, fold, i_load, spec["levels"]["vcmo"])
        i_b = devs.current(source, process, temp, vdd - here["nodes"]["vbp"], max(vdd - gate, 0.05))
        fold = devs.op(booster, process, temp, i_b, gate)["vgs"]
    return {"fold": fold, "current": i_b, "gate": gate, "booster": booster, "source": source}


# PFET COMMON SOURCE
# source on vdd: the folding node sits at vdd less the booster's V_SG
def pfet_from_vdd(devs, corner, w, l, current):
    booster = Group("boost", PFET, l, w, 1, current, 0.0)
    try:
        return corner["vdd"] - devs.op(booster, corner["process"], corner["temp"], current, 0.6)["vgs"]
    except tables.TableError:
        return None


# source on a node vs that a replica of the booster, its gate on vref, holds one V_SG above vref: the
# folding node then sits at vref at every corner, and the question is whether the drain, which can rise
# to vs less the booster's saturation, reaches the NMOS cascode's gate
def pfet_replica(spec, devs, present, corner, w, l, current, body, measure):
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    here = present[corner["name"]]
    fold = here["nodes"]["fa"]
    booster = Group("boost", PFET, l, w, 1, current, 0.0)
    need = max(cascode_gate(devs, corner, fold, here["currents"]["load"], v) for v in
               (LOW_OUT, spec["levels"]["vcmo"], 2 * spec["levels"]["vcmo"] - LOW_OUT))
    vs, vsb = fold + 0.4, 0.0
    for _ in range(6):
        vsb = min(max(vdd - vs, 0.0), 0.8) if body == "vdd" else 0.0
        vsd = max(vs - need, 0.05)
        vsg = devs.op(booster, process, temp, current, vsd, vsb)["vgs"]
        vs = fold + vsg
    sat, _ = saturation(devs, booster, corner, current, max(vs - need, 0.05), vsb, measure)
    return {"vs": vs, "vsg": vsg, "reach": vs - sat, "need": need, "margin": vs - sat - need,
            "headroom_above": vdd - vs}


# NOISE AND GAIN
def present_booster(devs, groups, present, corner):
    """The landed booster's input device and the drain noise of each device but its tail, the diodes and
    mirrors at V_DS read from their own V_GS."""
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    g, here = groups, present[corner["name"]]
    half = here["currents"]["boost_tail"] / 2
    v_bt, gate = here["nodes"]["bta"], here["nodes"]["ga"]
    diode = devs.op(g["boost_diode_in"], process, temp, half, 0.3)
    diode = devs.op(g["boost_diode_in"], process, temp, half, diode["vgs"])
    boost_in = devs.op(g["boost_in"], process, temp, half, max(v_bt - diode["vgs"], 0.05))
    sink = devs.op(g["boost_sink"], process, temp, half, gate)
    source = devs.op(g["boost_source"], process, temp, half, max(vdd - gate, 0.05))
    load = devs.op(g["boost_load"], process, temp, half, 0.4)
    load = devs.op(g["boost_load"], process, temp, half, load["vgs"])
    mirror = devs.op(g["boost_mirror"], process, temp, half, max(vdd - load["vgs"], 0.05))
    noisy = [boost_in, boost_in, diode, diode, sink, source, load, mirror]
    return {"gm": boost_in["gm"], "gain_db": 20 * math.log10(boost_in["gm"] / (sink["gds"] + source["gds"])),
            "noise": sum(op["sth"] + op["sfl"] for op in noisy) / boost_in["gm"] ** 2,
            "current": 2 * here["currents"]["boost_tail"]}


def cs_figures(devs, corner, cs):
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    b = devs.op(cs["booster"], process, temp, cs["current"], cs["gate"], freq=FREQ)
    s = devs.op(cs["source"], process, temp, cs["current"], max(vdd - cs["gate"], 0.05), freq=FREQ)
    return {"gm": b["gm"], "gain_db": 20 * math.log10(b["gm"] / (b["gds"] + s["gds"])),
            "noise": (b["sth"] + b["sfl"] + s["sth"] + s["sfl"]) / b["gm"] ** 2, "current": cs["current"],
            "low": 4 * U_T_PER_K * (temp + 273.15) + max(b["vgs"] - b["vth"], 0.0),
            "high": vdd - (4 * U_T_PER_K * (temp + 273.15) + max(s["vgs"] - s["vth"], 0.0))}


def amplifier_share(devs, groups, present, corner, booster_noise):
    """Share of the booster in the amplifier's input noise power at 10 kHz, white and flicker, the booster
    counted without its band: its input noise drives the folding node, whose conductance turns it into
    signal current."""
    process, temp, vdd = corner["process"], corner["temp"], corner["vdd"]
    here, g = present[corner["name"]], groups
    cur, nodes = here["currents"], here["nodes"]
    ops = {"input": devs.op(g["input"], process, temp, cur["tail"] / 2, max(nodes["tail"] - nodes["fa"], 0.05)),
           "sink": devs.op(g["sink"], process, temp, cur["sink"], nodes["fa"]),
           "load": devs.op(g["load"], process, temp, cur["load"], vdd - nodes["pa"])}
    g_fold = ops["sink"]["gds"] + ops["input"]["gds"]
    rest = sum(op["sth"] + op["sfl"] for op in ops.values())
    booster = booster_noise * g_fold ** 2
    return booster / (booster + rest)


# REPORT
def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def least_margin(values, windows):
    return min(min(values[n] - windows[n][0], windows[n][1] - values[n]) for n in values)


def main():
    spec, corners, devs, groups, present = setup()
    names = [c["name"] for c in corners]
    windows = {m: {c["name"]: window(devs, c, m) for c in corners} for m in ("sizer", "model")}
    spans = {m: {n: limits(windows[m][n]) for n in names} for m in windows}

    # folding node range
    rows = []
    for c in corners:
        n = c["name"]
        s, m = windows["sizer"][n], windows["model"][n]
        rows.append([n, f"{s['vsg_pair']:.3f}", f"{s['floor']:.3f}", f"{s['ceiling_pair']:.3f}",
                     f"{s['ceiling_cascode']:.3f}", f"{spans['sizer'][n][1] - spans['sizer'][n][0]:+.3f}",
                     f"{m['floor']:.3f}", f"{m['ceiling_pair']:.3f}", f"{m['ceiling_cascode']:.3f}",
                     f"{spans['model'][n][1] - spans['model'][n][0]:+.3f}", f"{present[n]['nodes']['fa']:.3f}"])
    print("Folding node range (V)\n")
    print(table(["corner", "pair V_SG", "floor", "ceiling, pair", "ceiling, cascode", "width",
                 "floor (V_DSAT)", "ceiling, pair (V_DSAT)", "ceiling, cascode (V_DSAT)", "width (V_DSAT)",
                 "present fold (vref)"], rows))

    # nfet common source over the grid
    results = {}
    for w, l, i in itertools.product(WIDTHS, LENGTHS, CURRENTS):
        folds = {c["name"]: nfet_cs(spec, devs, groups, present, c, w, l, i)["fold"] for c in corners}
        results[(w, l, i)] = folds
    print("\nNFET common source: V_GS (V) at each corner and its spread over the corners, by size\n")
    rows = []
    for (w, l, i), folds in results.items():
        if w in (0.42, 8.0) and i in (10e-9, 100e-9) and l in (1.0, 8.0):
            rows.append([f"{w}/{l}", f"{i * 1e9:.0f}", *(f"{folds[n]:.3f}" for n in names),
                         f"{max(folds.values()) - min(folds.values()):.3f}"])
    print(table(["W/L (um)", "I (nA)", *names, "spread"], rows))
    ranges = {(m, k): {n: limits(windows[m][n], k) for n in names} for m in windows for k in (False, True)}
    chosen = {}
    for (measure, cascode), span in ranges.items():
        best = max(results, key=lambda k: least_margin(results[k], span))
        chosen[(measure, cascode)] = best
        w, l, i = best
        print(f"\nNFET common source against the range by the {measure} measure, "
              f"{'with' if cascode else 'without'} the cascode's limit: best {w}/{l} um at {i * 1e9:.0f} nA, "
              f"least margin {least_margin(results[best], span) * 1e3:.0f} mV\n")
        print(table(["corner", "V_GS", "floor", "ceiling", "fits"],
                    [[n, f"{results[best][n]:.3f}", f"{span[n][0]:.3f}", f"{span[n][1]:.3f}",
                      "yes" if span[n][0] <= results[best][n] <= span[n][1] else "no"] for n in names]))
    # least spread on the grid
    spread = min(max(f.values()) - min(f.values()) for f in results.values())
    print(f"\nleast spread of V_GS over the corners on the grid: {spread:.3f} V")
    # a source below the booster at vref less a replica's V_GS would need V_GS under vref
    lowest = {n: min(f[n] for f in results.values()) for n in names}
    print("least V_GS on the grid less the present fold (vref), V: " +
          ", ".join(f"{n} {lowest[n] - present[n]['nodes']['fa']:+.3f}" for n in names))

    # pfet common source from vdd
    print("\nPFET common source from vdd: folding node (V)\n")
    rows = []
    for w, l, i in ((0.42, 8.0, 10e-9), (0.42, 1.0, 100e-9), (8.0, 1.0, 10e-9)):
        folds = {c["name"]: pfet_from_vdd(devs, c, w, l, i) for c in corners}
        rows.append([f"{w}/{l}", f"{i * 1e9:.0f}", *(f"{folds[n]:.3f}" if folds[n] else "off" for n in names)])
    print(table(["W/L (um)", "I (nA)", *names], rows))

    # pfet common source from a replica-biased source
    for measure in ("sizer", "model"):
        for body in ("source", "vdd"):
            grid = {}
            for w, l, i in itertools.product(REPLICA_WIDTHS, LENGTHS, CURRENTS):
                try:
                    grid[(w, l, i)] = {c["name"]: pfet_replica(spec, devs, present, c, w, l, i, body, measure)
                                       for c in corners}
                except tables.TableError:
                    continue
            best = max(grid, key=lambda k: min(v["margin"] for v in grid[k].values()))
            w, l, i = best
            print(f"\nPFET common source, replica-biased source, body on {body}, {measure} measure: best "
                  f"{w}/{l} um at {i * 1e9:.0f} nA\n")
            print(table(["corner", "vs", "V_SG", "drain reaches", "cascode gate needs", "margin", "vdd - vs"],
                        [[n, *(f"{grid[best][n][k]:.3f}" for k in
                               ("vs", "vsg", "reach", "need", "margin", "headroom_above"))] for n in names]))

    # the present booster and, for scale, the nfet common source at the size that meets the pair and
    # sink alone by the model's measure
    best = chosen[("model", False)]
    print("\nNoise and gain: present booster against the NFET common source at "
          f"{best[0]}/{best[1]} um, {best[2] * 1e9:.0f} nA\n")
    rows = []
    for c in corners:
        n = c["name"]
        old = present_booster(devs, groups, present, c)
        cs = nfet_cs(spec, devs, groups, present, c, *best)
        new = cs_figures(devs, c, cs)
        rows.append([n, f"{old['gain_db']:.1f}", f"{math.sqrt(old['noise']) * 1e6:.2f}",
                     f"{100 * amplifier_share(devs, groups, present, c, old['noise']):.0f}",
                     f"{new['gain_db']:.1f}", f"{math.sqrt(new['noise']) * 1e6:.2f}",
                     f"{100 * amplifier_share(devs, groups, present, c, new['noise']):.0f}",
                     f"{2 * new['current'] * 1e9:.0f}", f"{new['low']:.3f} to {new['high']:.3f}",
                     f"{cs['gate']:.3f}", f"{cs['fold']:.3f}", f"{windows['model'][n]['ceiling_cascode']:.3f}"])
    print(table(["corner", "present gain (dB)", "present noise (uV/rtHz)", "present share (%)", "CS gain (dB)",
                 "CS noise (uV/rtHz)", "CS share (%)", "CS current, two sides (nA)", "CS output range (V)",
                 "cascode gate (V)", "fold (V)", "cascode's ceiling (V)"], rows))
    freed = {n: 4 * present[n]["currents"]["boost_tail"] + present[n]["currents"]["replica"]
             + present[n]["currents"]["bias_cn"] for n in names}
    print("\npresent boosters, replica and vbn2 branch (nA): " + ", ".join(f"{n} {freed[n] * 1e9:.0f}" for n in names))


if __name__ == "__main__":
    sys.exit(main())

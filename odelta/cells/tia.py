import math

from . import Cell, Device, MIM, MIM_CA, MIM_DW, NFET_LVT, PFET_LVT, cf_bank, ota

TRIM = [f"trim[{bit}]" for bit in range(cf_bank.TRIM_BITS)]
PORTS = (["vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "vcmo", "ibias", "rst", "rst_b", "phi1", "phi2"]
         + TRIM[::-1])


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_CA) - MIM_DW, 2)


def switch(name, group, drain, gate, source, share=1.0):
    w = group["w"] * share
    count = max(1, round(group["fingers"] * share))
    return [Device(f"{name}_f{k}", NFET_LVT, (drain, gate, source, "vss"), {"w": round(w / count, 2), "l": group["l"]})
            for k in range(count)]


def describe(design=None):
    design = design or ota.load()
    groups, caps = design["groups"], design["capacitors"]
    topo = ota.check(design, "the design")
    cell = Cell("tia", list(PORTS))
    amplifier = ota.describe(design)
    cell.children = [amplifier, cf_bank.describe(caps.get("c_f_fixed_units", cf_bank.DRAWN_UNITS),
                                                 caps.get("trim_lsb", cf_bank.TRIM_LSB))]
    # the amplifier's ports are tia's nets of the same names
    cell.devices.append(Device("A", "ota", tuple(amplifier.ports), {}))

    # C_F bank: inp's side feeds back from outn; both sides take one code
    bank = {"ina": "inp", "outa": "outn", "inb": "inn", "outb": "outp", "vcmi": "vcmi", "vss": "vss"}
    for side in "ab":
        for bit in range(cf_bank.TRIM_BITS):
            bank[f"t{side}{bit}"] = TRIM[bit]
            bank[f"t{side}{bit}_b"] = f"trim_b{bit}"
    cell.devices.append(Device("C", "cf_bank", tuple(bank[p] for p in cf_bank.ports()), {}))

    # trim complements, powered from vdd
    for bit in range(cf_bank.TRIM_BITS):
        cell.devices += [Device(f"MTN{bit}", NFET_LVT, (f"trim_b{bit}", TRIM[bit], "vss", "vss"), {"w": 0.42, "l": 0.15}),
                         Device(f"MTP{bit}", PFET_LVT, (f"trim_b{bit}", TRIM[bit], "vdd", "vdd"), {"w": 0.42, "l": 0.35})]

    # reset: input plates to vcmi, output plates to vcmo, half-width dummies on rst_b
    for node, level, group in (("inp", "vcmi", "reset_in"), ("inn", "vcmi", "reset_in"),
                               ("outp", "vcmo", "reset_out"), ("outn", "vcmo", "reset_out")):
        cell.devices += switch(f"MR{node}", groups[group], node, "rst", level)
        cell.devices += switch(f"MD{node}", groups[group], node, "rst_b", node, share=0.5)

    # the slow boosters would carry the last period's difference across the reset
    if topo.booster.get("reset"):
        first, second = topo.booster["reset"]
        cell.devices += switch("MRg", groups["reset_boost"], first, "rst", second)

    # SC-CMFB: C_S holds vcmo against the sinks' bias in phi1 and joins C_C in phi2
    c_s, c_c = mim_side(caps["c_s"]), mim_side(caps["c_c"])
    for out in ("outp", "outn"):
        top, bottom = f"cs_{out}", f"csb_{out}"
        cell.devices += [Device(f"CC{out}", MIM, (out, "cmfb"), {"w": c_c, "l": c_c}),
                         Device(f"CS{out}", MIM, (top, bottom), {"w": c_s, "l": c_s})]
        cell.devices += switch(f"MS1t{out}", groups["cmfb"], top, "phi1", "vcmo")
        cell.devices += switch(f"MS1b{out}", groups["cmfb"], bottom, "phi1", "ibias")
        cell.devices += switch(f"MS2t{out}", groups["cmfb"], top, "phi2", out)
        cell.devices += switch(f"MS2b{out}", groups["cmfb"], bottom, "phi2", "cmfb")
    return cell

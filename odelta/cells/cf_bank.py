from ..layout.arrays import check_centroids, parse_pattern, slots_with_dummy_ring
from . import Cell, Device, MIM, MIM_CA, MIM_DW, NFET_LVT, mim_capacitance

# Square capm side. The extracted layout adds plate and wiring fringe to each unit's model
# value. With it, code 0 stays at or above 138 dB at cap high and code 31 reaches 138.44 dB
# at cap low (cf_trim rows).
CF_UNIT_SIDE = 7.01  # um
CF_PATTERN = "ABBA/BAAB"
CF_SIDES = {"A": "a", "B": "b"}
TRIM_BITS = 5
TRIM_LSB = 4.0e-15  # F, model value at tt; 31 LSB stay below 125 fF

# Trim switches, nfet_01v8_lvt driven from the 1.8 V trim level. Each trim capacitor hangs
# from the output, and its other plate goes to the input node through a series switch when
# the bit is set, or to vcmi through a return switch when it is clear. An off bit so loads
# the output, and only the series switches' junctions stay on the input node.
SWITCH_W = 0.42  # um, the narrowest the kit models
SWITCH_L = 0.15


def trim_side(bit, lsb=TRIM_LSB):
    """Side of the square capm whose model value is 2**bit LSB, on a 0.01 um grid."""
    area = (2 ** bit) * lsb / MIM_CA
    return round(area ** 0.5 - MIM_DW, 2)


def side_ports(side):
    bits = range(TRIM_BITS)
    return ([f"in{side}", f"out{side}"] + [f"t{side}{bit}" for bit in bits]
            + [f"t{side}{bit}_b" for bit in bits])


def ports():
    names = []
    for side in CF_SIDES.values():
        names += side_ports(side)
    return names + ["vcmi", "vss"]


def trim_devices(side, lsb=TRIM_LSB):
    """One side's trim: per bit a capacitor to the output, a series and a return switch."""
    devices = []
    switch = {"w": SWITCH_W, "l": SWITCH_L}
    for bit in range(TRIM_BITS):
        s = trim_side(bit, lsb)
        plate = f"p{side}{bit}"
        devices += [
            Device(f"CT{side}{bit}", MIM, (plate, f"out{side}"), {"w": s, "l": s}),
            Device(f"MS{side}{bit}", NFET_LVT, (f"in{side}", f"t{side}{bit}", plate, "vss"), dict(switch)),
            Device(f"MR{side}{bit}", NFET_LVT, (plate, f"t{side}{bit}_b", "vcmi", "vss"), dict(switch)),
        ]
    return devices


DRAWN_UNITS = 4  # a side, in the pattern above


def describe(units=DRAWN_UNITS, lsb=TRIM_LSB):
    """The bank of units fixed units and a trim of LSB lsb a side. Only the drawn bank has a pattern and a
    layout; another is a schematic for the benches, its units in no array and without dummies."""
    if (units, lsb) != (DRAWN_UNITS, TRIM_LSB):
        return schematic_only(units, lsb)
    rows = parse_pattern(CF_PATTERN, list(CF_SIDES))
    check_centroids(rows)
    cell = Cell("cf_bank", ports(), pattern=rows)
    w = CF_UNIT_SIDE
    for slot in slots_with_dummy_ring(rows):
        name = f"CU{slot.row}_{slot.column}"
        if slot.dummy:
            nets = ("vss", "vss")
        else:
            side = CF_SIDES[slot.member]
            nets = (f"in{side}", f"out{side}")
        cell.devices.append(Device(name, MIM, nets, {"w": w, "l": w}, (slot.row, slot.column)))
    for side in CF_SIDES.values():
        cell.devices += trim_devices(side)
    cell.about = {
        "unit_f": mim_capacitance(w, w),
        "trim_f": [mim_capacitance(trim_side(b), trim_side(b)) for b in range(TRIM_BITS)],
    }
    return cell


def schematic_only(units, lsb):
    cell = Cell("cf_bank", ports())
    w = CF_UNIT_SIDE
    for side in CF_SIDES.values():
        cell.devices += [Device(f"CU{side}{k}", MIM, (f"in{side}", f"out{side}"), {"w": w, "l": w})
                         for k in range(units)]
    for side in CF_SIDES.values():
        cell.devices += trim_devices(side, lsb)
    cell.about = {"unit_f": mim_capacitance(w, w),
                  "trim_f": [mim_capacitance(trim_side(b, lsb), trim_side(b, lsb)) for b in range(TRIM_BITS)]}
    return cell

"""C_F bank: both sides' fixed units in one common-centroid array, and the binary trim."""

from ..layout.arrays import check_centroids, parse_pattern, slots_with_dummy_ring
from . import Cell, Device, MIM, MIM_CA, MIM_DW, mim_capacitance

# Square capm side. The extracted layout adds about 4.4 fF of plate fringe to each unit's
# model value. With it, code 0 stays at or above 138 dB at cap high and code 31 reaches
# 138.44 dB at cap low, with about 0.2 dB to spare on both (cf_trim rows).
CF_UNIT_SIDE = 7.01  # um
CF_PATTERN = "ABBA/BAAB"
CF_SIDES = {"A": "a", "B": "b"}
TRIM_BITS = 5
TRIM_LSB = 4.0e-15  # F, model value at tt; 31 LSB stay below 125 fF


def trim_side(bit):
    """Side of the square capm whose model value is 2**bit LSB, on a 0.01 um grid."""
    area = (2 ** bit) * TRIM_LSB / MIM_CA
    return round(area ** 0.5 - MIM_DW, 2)


def describe():
    rows = parse_pattern(CF_PATTERN, list(CF_SIDES))
    check_centroids(rows)
    ports = []
    for side in CF_SIDES.values():
        ports += [f"in{side}", f"out{side}"] + [f"t{side}{bit}" for bit in range(TRIM_BITS)]
    ports.append("vss")
    cell = Cell("cf_bank", ports, pattern=rows)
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
        for bit in range(TRIM_BITS):
            s = trim_side(bit)
            cell.devices.append(Device(f"CT{side}{bit}", MIM, (f"in{side}", f"t{side}{bit}"),
                                       {"w": s, "l": s}))
    cell.about = {
        "unit_f": mim_capacitance(w, w),
        "trim_f": [mim_capacitance(trim_side(b), trim_side(b)) for b in range(TRIM_BITS)],
    }
    return cell



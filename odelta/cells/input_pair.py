from ..layout.arrays import check_centroids, parse_pattern, slots_with_dummy_ring
from . import Cell, Device, PFET_LVT

PAIR_W = 20.0  # um per side, until the sizer sets it
PAIR_L = 1.0
PAIR_FINGER_W = 2.5
PAIR_PATTERN = "ABBA/BAAB"  # each letter is a unit of two fingers around a shared drain
PAIR_SIDES = {"A": "a", "B": "b"}


def describe(w=PAIR_W, l=PAIR_L, finger_w=PAIR_FINGER_W, pattern=PAIR_PATTERN):
    rows = parse_pattern(pattern, list(PAIR_SIDES))
    check_centroids(rows)
    units = {member: sum(row.count(member) for row in rows) for member in PAIR_SIDES}
    for member, count in units.items():
        if abs(count * 2 * finger_w - w) > 1e-9:
            raise ValueError(f"pattern gives member {member} {count} units of 2 x {finger_w} um, not W = {w} um")
    if finger_w < 0.42:
        raise ValueError(f"finger width {finger_w} um is below the 0.42 um that the kit models")
    if l < 0.35:
        raise ValueError(f"pfet_01v8_lvt length {l} um is below 0.35 um")
    ports = ["ga", "da", "gb", "db", "s", "well"]
    cell = Cell("input_pair", ports, pattern=rows)
    for slot in slots_with_dummy_ring(rows):
        for finger in range(2):
            name = f"M{slot.row}_{slot.column}_{finger}"
            if slot.dummy:
                nets = ("well", "well", "well", "well")
            else:
                side = PAIR_SIDES[slot.member]
                nets = (f"d{side}", f"g{side}", "s", "well")
            cell.devices.append(Device(name, PFET_LVT, nets, {"w": finger_w, "l": l},
                                       (slot.row, slot.column)))
    return cell

import math
from pathlib import Path

import pytest

from odelta import netlist, spice
from odelta.cells import Cell, Device, MIM, cf_bank, mim_capacitance

DECK = Path(__file__).parents[1] / "benches" / "cf_trim.sp"
T = 1.99e-6


def run_bench(folder, subcircuit, section="tt"):
    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n.lib {spice.kit_library()} {section}\n{subcircuit}\n{body}"
    output = spice.run(deck, folder)
    return {name: spice.printed(output, name)
            for name in ["cfa0_ff", "cfb0_ff", "cfa31_ff", "cfb31_ff", "gain0_db", "gain31_db"]}


def stand_in(side_a, side_b, trim=1.5):
    """cf_bank ports with one fixed MIM per side and one trim MIM per bit."""
    cell = Cell("cf_bank", cf_bank.describe().ports)
    for side, unit in (("a", side_a), ("b", side_b)):
        cell.devices.append(Device(f"C{side}", MIM, (f"in{side}", f"out{side}"), {"w": unit, "l": unit}))
        for bit in range(cf_bank.TRIM_BITS):
            cell.devices.append(Device(f"T{side}{bit}", MIM, (f"in{side}", f"t{side}{bit}"),
                                       {"w": trim, "l": trim}))
    return netlist.subcircuit(cell)


def test_schematic_against_hand_calculation(tmp_path):
    cell = cf_bank.describe()
    figures = run_bench(tmp_path, netlist.subcircuit(cell))
    unit = cell.about["unit_f"]
    fixed = 4 * unit
    full = fixed + sum(cell.about["trim_f"])
    assert figures["cfa0_ff"] == pytest.approx(fixed * 1e15, rel=1e-3)
    assert figures["cfb31_ff"] == pytest.approx(full * 1e15, rel=1e-3)
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(2 * T / fixed), abs=0.01)
    assert figures["gain31_db"] == pytest.approx(20 * math.log10(2 * T / full), abs=0.01)


@pytest.mark.parametrize("side_a, side_b", [(10.0, 9.0), (9.0, 10.0)])
def test_worst_side_in_both_orders(tmp_path, side_a, side_b):
    figures = run_bench(tmp_path, stand_in(side_a, side_b))
    trims = cf_bank.TRIM_BITS * mim_capacitance(1.5, 1.5)
    large = mim_capacitance(max(side_a, side_b), max(side_a, side_b))
    small = mim_capacitance(min(side_a, side_b), min(side_a, side_b))
    # code 0 bound takes the larger C_F, code 31 bound the smaller
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(2 * T / large), abs=0.01)
    assert figures["gain31_db"] == pytest.approx(20 * math.log10(2 * T / (small + trims)), abs=0.01)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "* no cf_bank here")


def test_four_125ff_units_miss_the_gain_row_at_cap_high(tmp_path):
    # second review of the plan, case 4: the plan's fixed part alone is too large at cap high
    cell = Cell("cf_bank", cf_bank.describe().ports)
    for side in "ab":
        for unit in range(4):
            cell.devices.append(Device(f"C{side}{unit}", MIM, (f"in{side}", f"out{side}"),
                                       {"w": 7.76, "l": 7.76}))
        for bit in range(cf_bank.TRIM_BITS):
            cell.devices.append(Device(f"T{side}{bit}", MIM, (f"in{side}", f"t{side}{bit}"),
                                       {"w": 1.25, "l": 1.25}))
    figures = run_bench(tmp_path, netlist.subcircuit(cell), section="hh")
    assert figures["gain0_db"] < 137.0
    assert figures["gain0_db"] == pytest.approx(136.87, abs=0.05)

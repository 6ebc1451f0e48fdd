import math
from pathlib import Path

import pytest

from odelta import netlist, spice
from odelta.cells import Cell, Device, MIM, cf_bank, mim_capacitance

DECK = Path(__file__).parents[1] / "benches" / "cf_trim.sp"
T = 1.99e-6
FIGURES = ["cfa0_ff", "cfb0_ff", "cfa31_ff", "cfb31_ff", "gain0_db", "gain31_db", "cp0_ff", "cp31_ff"]

# The kit's cap high parameter set: ca in F/um^2, dw in um.
CAP_HIGH = {"ca": 2.0e-15 + 2.3e-16, "dw": 0.15 + 0.095}


def kit_corner(process, res, cap):
    """The kit's includes for one corner, in the order of its combined library."""
    root = spice.kit_library().parent
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{res}__cap_{cap}.spice", f"rescap/res_{res}__cap_{cap}__lin.spice"]
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in files:
        if not (root / name).is_file():
            raise spice.SpiceError(f"no model file {root / name}")
        lines.append(f".include {root / name}")
    return "\n".join(lines)


def run_bench(folder, subcircuit, section="tt", header=None, temp=27):
    title, body = DECK.read_text().split("\n", 1)
    models = header if header is not None else f".lib {spice.kit_library()} {section}"
    deck = f"{title}\n{models}\n.temp {temp}\n{subcircuit}\n{body}"
    output = spice.run(deck, folder)
    return {name: spice.printed(output, name) for name in FIGURES}


def stand_in(fixed_a, fixed_b, trim=1.5, extra=()):
    """cf_bank's ports and switched trim with given fixed units (sides in um) and extra devices."""
    cell = Cell("cf_bank", cf_bank.ports())
    for side, units in (("a", fixed_a), ("b", fixed_b)):
        for index, unit in enumerate(units):
            cell.devices.append(Device(f"C{side}{index}", MIM, (f"in{side}", f"out{side}"),
                                       {"w": unit, "l": unit}))
        for device in cf_bank.trim_devices(side):
            if device.model == MIM:
                device.params = {"w": trim, "l": trim}
            cell.devices.append(device)
    cell.devices += list(extra)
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
    # only switch junctions and overlaps stay on the input node
    assert 0 < figures["cp0_ff"] < 2.0
    assert figures["cp0_ff"] < figures["cp31_ff"] < 10.0


@pytest.mark.parametrize("side_a, side_b", [(10.0, 9.0), (9.0, 10.0)])
def test_worst_side_in_both_orders(tmp_path, side_a, side_b):
    figures = run_bench(tmp_path, stand_in([side_a], [side_b]))
    trims = cf_bank.TRIM_BITS * mim_capacitance(1.5, 1.5)
    large = mim_capacitance(max(side_a, side_b), max(side_a, side_b))
    small = mim_capacitance(min(side_a, side_b), min(side_a, side_b))
    # code 0 bound takes the larger C_F, code 31 bound the smaller
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(2 * T / large), abs=0.01)
    assert figures["gain31_db"] == pytest.approx(20 * math.log10(2 * T / (small + trims)), abs=0.01)


@pytest.mark.parametrize("side", ["a", "b"])
def test_input_load_of_one_side_against_hand_calculation(tmp_path, side):
    base = run_bench(tmp_path / "base", stand_in([7.0], [7.0]))
    load = Device("CL", MIM, (f"in{side}", "vss"), {"w": 5.0, "l": 5.0})
    figures = run_bench(tmp_path / "load", stand_in([7.0], [7.0], extra=[load]))
    # the larger side is reported, whichever side carries the load
    expected = mim_capacitance(5.0, 5.0) * 1e15
    assert figures["cp0_ff"] - base["cp0_ff"] == pytest.approx(expected, rel=0.01)
    assert figures["cp31_ff"] - base["cp31_ff"] == pytest.approx(expected, rel=0.01)


def test_input_load_between_the_sides_counts_twice(tmp_path):
    # in antiphase a capacitor from ina to inb sees twice the input swing
    base = run_bench(tmp_path / "base", stand_in([7.0], [7.0]))
    bridge = Device("CX", MIM, ("ina", "inb"), {"w": 3.0, "l": 3.0})
    figures = run_bench(tmp_path / "bridge", stand_in([7.0], [7.0], extra=[bridge]))
    expected = 2 * mim_capacitance(3.0, 3.0) * 1e15
    assert figures["cp0_ff"] - base["cp0_ff"] == pytest.approx(expected, rel=0.01)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, "* no cf_bank here")


def test_missing_corner_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "kit_library", lambda: tmp_path / "nokit" / "sky130.lib.spice")
    with pytest.raises(spice.SpiceError, match="no model file"):
        kit_corner("ss", "high", "high")


def test_four_125ff_units_miss_the_gain_row_at_cap_high(tmp_path):
    # second review of the plan, case 4: the plan's fixed part alone is too large at cap high
    figures = run_bench(tmp_path, stand_in([7.76] * 4, [7.76] * 4, trim=1.25), section="hh")
    assert figures["gain0_db"] < 137.0
    assert figures["gain0_db"] == pytest.approx(136.87, abs=0.05)


def test_five_fixed_units_fail_the_gain_row_at_ss_cold(tmp_path):
    # the extra-unit fault's bank: the trim only adds, so code 0 bounds the gain from above
    side = cf_bank.CF_UNIT_SIDE
    units = [side] * 5
    trim = cf_bank.trim_side(2)
    header = kit_corner("ss", "high", "high")
    figures = run_bench(tmp_path, stand_in(units, units, trim=trim), header=header, temp=-40)
    hand = 5 * mim_capacitance(side, side, **CAP_HIGH)
    assert figures["cfa0_ff"] == pytest.approx(hand * 1e15, rel=0.005)
    assert figures["gain0_db"] == pytest.approx(20 * math.log10(2 * T / hand), abs=0.02)
    assert figures["gain0_db"] < 137.0

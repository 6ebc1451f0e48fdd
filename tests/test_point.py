import json
import math
import re
from pathlib import Path

import pytest

from odelta import sizing
from odelta.cells import cf_bank, tia
from odelta.layout import draw
from odelta.cli import main
from odelta.noise import K_B, integration_gain

from kit import tables_folder

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "tia.toml"
CASES = ROOT / "tests" / "cases"


def point_spec(tmp_path, point="c_f = 0.5e-12\nc_in = 0.0\n", corners=(("tt", "tt", 1.8, 27),), timing=None,
               name="point.toml"):
    """The specification with its [point] replaced; corners as (name, process, vdd, temp)."""
    text = SPEC.read_text().replace('limits = "../signoff/', f'limits = "{ROOT}/signoff/')
    start, end = text.index("[point]"), text.index("[timing]")
    block = "[point]\n" + point + "".join(f'\n[[point.corner]]\nname = "{n}"\nprocess = "{p}"\nvdd = {v}\ntemp = {t}\n'
                                          for n, p, v, t in corners)
    text = text[:start] + block + "\n" + text[end:]
    if timing:
        text = re.sub(r"t_int = \S+", f"t_int = {timing[0]}", text)
        text = re.sub(r"period = \S+", f"period = {timing[1]}", text)
    path = tmp_path / name
    path.write_text(text)
    return path


# CORNERS
def test_one_corner_point_sizes(tmp_path):
    design, table = sizing.run(point_spec(tmp_path), tmp_path / "d.json", tables_folder())
    assert design["status"] == "sized" and design["point"]["corners"] == ["tt"]
    assert set(design["rows"]["gain"]) == {"tt"} and set(design["switches"]) == {"tt"}
    assert table.splitlines()[0].split()[-1] == "tt"


def test_point_between_the_tables_temperatures_is_characterised_once(tmp_path, capsys):
    # a copy of the tables' folder, so that the 85 C tables land in the test's own folder
    where = tmp_path / "tables"
    where.mkdir()
    for table in tables_folder().glob("*.npz"):
        (where / table.name).symlink_to(table)
    spec = point_spec(tmp_path, corners=(("tt_85", "tt", 1.8, 85),))
    sizing.run(spec, tmp_path / "d.json", where)
    first = capsys.readouterr().out
    assert "the tables hold no 85 C; characterising nfet_01v8_lvt at 85 C (tt)" in first
    assert "characterising pfet_01v8_lvt at 85 C (tt)" in first
    assert (where / "temp" / "85C" / "nfet_01v8_lvt.npz").exists()
    design, _ = sizing.run(spec, tmp_path / "d.json", where)
    assert "characterising" not in capsys.readouterr().out
    assert design["rows"]["noise"]["tt_85"]["value"] > 0


def test_unknown_process_fails_naming_it(tmp_path, capsys):
    spec = point_spec(tmp_path, corners=(("odd", "nokit", 1.8, 27),))
    assert main(["size", str(spec), "--out", str(tmp_path / "d.json")]) == 1
    assert "no process 'nokit' in the kit; processes are tt, ss, ff, sf, fs" in capsys.readouterr().err
    assert not (tmp_path / "d.json").exists()


@pytest.mark.parametrize("point, message", [
    ("c_in = 0.0\n", "[point] c_f is missing"),
    ("c_f = 0.0\nc_in = 0.0\n", "[point] c_f is missing or not a finite number more than 0"),
    ("c_f = 0.5e-12\nc_in = -1e-15\n", "[point] c_in is missing or not a finite number at least 0"),
    ("c_f = 0.5e-12\nc_in = 0.0\nbudget = 0.0\n", "[point] budget"),
    ("c_f = 0.5e-12\nc_in = 0.0\ncolour = 1\n", "unknown key 'colour' in [point]"),
])
def test_bad_point_fails(tmp_path, point, message):
    with pytest.raises(sizing.SizingError, match=re.escape(message)):
        sizing.load_spec(point_spec(tmp_path, point=point))


def test_temperature_outside_the_kit_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="outside the kit's -40 C to 125 C"):
        sizing.load_spec(point_spec(tmp_path, corners=(("hot", "tt", 1.8, 126),)))


# GAIN TARGET
@pytest.mark.parametrize("c_f, t_int, period", [(0.5e-12, 1.99e-6, 2e-6), (1.0e-12, 0.99e-6, 1e-6)])
def test_gain_target_follows_cf_and_t(tmp_path, c_f, t_int, period):
    spec = point_spec(tmp_path, point=f"c_f = {c_f}\nc_in = 0.0\n", timing=(t_int, period))
    design, _ = sizing.run(spec, tmp_path / "d.json", tables_folder())
    hand = 20 * math.log10(2 * t_int / c_f)
    assert design["point"]["target_db"] == pytest.approx(hand, abs=0.01)
    assert design["limits"]["gain"] == pytest.approx([137 + hand - 138.0188, 139 + hand - 138.0188], abs=0.01)
    # at tt and 27 C the 27 C search lands within one trim step of the target
    assert design["rows"]["gain"]["tt"]["value"] == pytest.approx(hand, abs=0.15)


# BUDGET
@pytest.fixture(scope="module")
def floor(tmp_path_factory):
    """The least current the one-corner point can be sized to: the split at its least scale."""
    folder = tmp_path_factory.mktemp("floor")
    design, _ = sizing.run(point_spec(folder, point="c_f = 0.5e-12\nc_in = 0.0\nbudget = 0.2e-6\n"),
                           folder / "d.json", tables_folder())
    assert design["split"]["scale"] == sizing.SPLIT_SCALES[-1]
    assert any(miss.startswith("current at tt") for miss in design["misses"])
    return design["split"]["current_ua"]


@pytest.mark.parametrize("offset, missed", [(-0.01, True), (0.01, False)])
def test_budget_just_past_the_floor(tmp_path, floor, offset, missed):
    budget = (floor + offset) * 1e-6
    spec = point_spec(tmp_path, point=f"c_f = 0.5e-12\nc_in = 0.0\nbudget = {budget!r}\n")
    design, _ = sizing.run(spec, tmp_path / "d.json", tables_folder())
    assert any(miss.startswith("current at tt") for miss in design["misses"]) == missed
    assert design["limits"]["current"][1] == pytest.approx(floor + offset)


def test_budget_steers_the_split_and_reports_its_cost(tmp_path):
    spec = point_spec(tmp_path, point="c_f = 0.5e-12\nc_in = 0.0\nbudget = 1.5e-6\n")
    design, _ = sizing.run(spec, tmp_path / "d.json", tables_folder())
    split = design["split"]
    assert split["scale"] < 1 and split["current_ua"] <= 1.5 - 0.1
    assert design["rows"]["current"]["tt"]["value"] <= 1.4
    assert split["tail"] + 2 * split["branch"] == pytest.approx(split["scale"] * (1.35e-6 + 2 * 0.3e-6), rel=1e-9)
    cost = split["cost"]
    assert set(cost) == {"noise_fa", "loop_gain_db"} and cost["noise_fa"]["free"][0] == "tt"


def test_the_specifications_split_stands_when_it_fits():
    spec = sizing.load_spec(SPEC)
    same = sizing.with_split(spec, 1.0, 0.0)
    assert same["current"]["tail"] == pytest.approx(spec["current"]["tail"], rel=1e-12)
    assert same["current"]["branch"] == pytest.approx(spec["current"]["branch"], rel=1e-12)
    moved = sizing.with_split(spec, 0.5, 0.1)
    total = 0.5 * (1.35e-6 + 0.6e-6)
    assert moved["current"]["tail"] == pytest.approx(total * (1.35 / 1.95 + 0.1), rel=1e-12)


# SENSOR
def test_sensor_capacitance_raises_the_reset_part(tmp_path):
    parts = {}
    for c_in in (0.0, 0.3e-12):
        spec = point_spec(tmp_path, point=f"c_f = 0.5e-12\nc_in = {c_in}\n", name=f"cin_{c_in}.toml")
        design, _ = sizing.run(spec, tmp_path / "d.json", tables_folder())
        amp = design["amplifier"]["tt"]
        c_f = sizing.c_f(design["trim_codes"]["tt"], "nom", (design["capacitors"]["c_f_fixed_units"],
                                                            design["capacitors"]["trim_lsb"]))
        # kT (C_F + C_IN + C_P) a side, sampled once a period, through the integrator's gain at 10 kHz
        node = c_f + amp["c_in"] + amp["c_p"]
        hand = K_B * 300.15 * node * 2e-6 * 4 / (2 * integration_gain(c_f, 1.99e-6, amp["lag"], 1e4) ** 2 * c_f ** 2)
        assert (amp["noise_parts"]["reset"] * 1e-15) ** 2 == pytest.approx(hand, rel=0.02)
        parts[c_in] = amp
    assert parts[0.3e-12]["c_p"] - parts[0.0]["c_p"] == pytest.approx(0.3e-12, rel=1e-9)
    assert parts[0.3e-12]["noise_parts"]["reset"] > 1.2 * parts[0.0]["noise_parts"]["reset"]


def test_sensor_leakage_adds_its_shot_noise(tmp_path):
    noise = {}
    for leakage in (0.0, 1e-9):
        spec = point_spec(tmp_path, point=f"c_f = 0.5e-12\nc_in = 0.0\nleakage = {leakage}\n", name=f"l{leakage}.toml")
        design, _ = sizing.run(spec, tmp_path / "d.json", tables_folder())
        noise[leakage] = design["rows"]["noise"]["tt"]["value"] * 1e-15
    # 2qI on each side, each referred at half its size: q I in all
    assert noise[1e-9] ** 2 - noise[0.0] ** 2 == pytest.approx(1.602176634e-19 * 1e-9, rel=1e-6)


# FAILED POINT
def test_point_that_cannot_be_sized_is_marked_failed(tmp_path, capsys):
    spec = point_spec(tmp_path)
    spec.write_text(spec.read_text().replace("pair = [[1.0, 15]]", "pair = [[500.0, 15]]"))
    out = tmp_path / "d.json"
    assert main(["size", str(spec), "--out", str(out)]) == 1
    assert "the point cannot be sized" in capsys.readouterr().err
    assert json.loads(out.read_text())["status"] == "failed"
    assert main(["netlist", "--design", str(out), "--out", str(tmp_path / "cells"), "ota"]) == 1
    assert "could not be sized" in capsys.readouterr().err


# C_F BANK
def test_the_specifications_bank_is_the_drawn_bank(tmp_path):
    design = json.loads((ROOT / "build" / "tia" / "design.json").read_text())
    bank = design["capacitors"]
    assert (bank["c_f_fixed_units"], bank["trim_lsb"]) == (4, pytest.approx(4e-15))
    assert bank["extra_unit"]["margin_db"] < 0


def bank_for(lag, lag27=None, cap="high"):
    spec = sizing.load_spec(SPEC)
    rows = {"gain": (137.0, 139.0)}
    corners = [{"name": "c", "process": "tt", "vdd": 1.2, "temp": 27, "cap": cap}]
    return sizing.plan_bank(spec, rows, corners, {"c": lag}, {"c": lag27 if lag27 is not None else lag})


def test_bank_takes_the_most_units_that_keep_code_0_inside_the_row():
    # four units at cap high hold the gain at 137.2 dB (the row less the sizer's margin) up to this lag
    unit = sizing.c_f(0, "high", (1, 4e-15))
    lag4 = 1.99e-6 - 10 ** (137.2 / 20) * 4 * unit / 2
    assert bank_for(lag4 - 1e-9)["fixed_units"] == 4
    assert bank_for(lag4 + 1e-9)["fixed_units"] == 3


def test_bank_lsb_reaches_the_target_at_code_31():
    bank = bank_for(0.15e-6, cap="low")
    c31 = sizing.c_f(31, "low", (bank["fixed_units"], bank["trim_lsb"]))
    smaller = sizing.c_f(31, "low", (bank["fixed_units"], bank["trim_lsb"] - 1e-15))
    need = 2 * (1.99e-6 - 0.15e-6) / 7.96e6
    assert c31 >= need * 0.99 and smaller < need
    assert bank["extra_unit_margin_db"] == pytest.approx(
        20 * math.log10(2 * (1.99e-6 - 0.15e-6) / ((bank["fixed_units"] + 1) * sizing.c_f(0, "low", (1, 4e-15))))
        - 137.0, abs=1e-9)


def test_another_bank_is_netlisted_but_not_laid_out(tmp_path):
    design = json.loads((ROOT / "build" / "tia" / "design.json").read_text())
    design["capacitors"].update(c_f_fixed_units=7, trim_lsb=8e-15)
    bank = tia.describe(design).children[1]
    units = [d for d in bank.devices if d.name.startswith("CU")]
    assert len(units) == 14 and {d.nets for d in units} == {("ina", "outa"), ("inb", "outb")}
    trims = [d for d in bank.devices if d.name.startswith("CTa")]
    assert trims[1].params["w"] == cf_bank.trim_side(1, 8e-15)
    with pytest.raises(ValueError, match="cf_bank is drawn for pattern ABBA/BAAB only"):
        draw.layout_of(bank)


# OWN POINTS
@pytest.mark.parametrize("case", ["point_large_cf_cold", "point_short_period", "point_tight_budget_hot"])
def test_own_points_size(tmp_path, case):
    design, _ = sizing.run(CASES / f"{case}.toml", tmp_path / "d.json", tables_folder())
    assert design["status"] == "sized"
    assert all(math.isfinite(v["value"]) for row in design["rows"].values() for v in row.values())

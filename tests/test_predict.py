import math
from pathlib import Path

import pytest

from odelta import predict, spice
from odelta.cli import main

ROOT = Path(__file__).parents[1]
POINTS = ROOT / "tests" / "cases" / "points.toml"


def result(name, **ratios):
    ratios = {q: 1.0 for q in predict.QUANTITIES} | ratios
    return {"name": name, "predicted": {q: r for q, r in ratios.items()}, "simulated": {q: 1.0 for q in ratios},
            "ratios": ratios}


# LANDING RULE
@pytest.mark.parametrize("quantity", predict.QUANTITIES)
@pytest.mark.parametrize("value, landed", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_each_quantity_lands_within_20_percent_in_both_signs(quantity, value, landed):
    assert predict.lands(result("p", **{quantity: value})["ratios"]) == landed


def test_one_quantity_past_the_limit_keeps_the_point_out():
    assert not predict.lands({"gain_ohm": 1.0, "current_ua": 1.0, "noise_fa": 1.25})
    assert not predict.lands({"gain_ohm": 1.0, "current_ua": 1.0})
    assert not predict.lands({"gain_ohm": 1.0, "current_ua": 1.0, "noise_fa": math.nan})


@pytest.mark.parametrize("landing, passes", [(7, False), (8, True)])
def test_eight_of_ten_must_land(landing, passes):
    results = [result(f"p{k}") for k in range(landing)] + [result(f"q{k}", noise_fa=1.5) for k in range(10 - landing)]
    landed, reasons = predict.verdict(results)
    assert landed == landing and (reasons == []) == passes


def test_ratio_of_a_missing_or_zero_simulation_is_not_a_number():
    assert math.isnan(predict.ratio(1.0, 0.0)) and math.isnan(predict.ratio(1.0, math.nan))
    assert predict.ratio(1.1, 1.0) == pytest.approx(1.1)


# MISSES
def test_point_that_fails_to_size_is_a_miss():
    results = [result(f"p{k}") for k in range(9)] + [{"name": "bad", "error": "failed to size: no table"}]
    landed, reasons = predict.verdict(results)
    assert landed == 9 and reasons == ["bad: failed to size: no table"]


def test_crashed_simulation_is_a_miss(tmp_path, monkeypatch):
    def crash(*args, **kwargs):
        raise spice.SpiceError("ngspice failed on run.sp")
    monkeypatch.setattr(predict, "run_deck", crash)
    design = {"rows": {q: {"p": {"value": 1.0}} for q in ("gain", "current", "noise")}, "point": {"target_db": 138.0}}
    out = predict.simulate_point(tmp_path, {"name": "p"}, design, False)
    assert "simulation failed: ngspice failed" in out["error"] and "ratios" not in out


def test_bench_that_prints_no_figure_is_a_miss(tmp_path, monkeypatch):
    monkeypatch.setattr(predict, "run_deck", lambda *args, **kwargs: "gain_db = 138.0\nidd_ua = 2.3\n")
    monkeypatch.setattr(predict, "run_noise", lambda *args, **kwargs: "trim_code = 11\n")
    design = {"rows": {q: {"p": {"value": 1.0}} for q in ("gain", "current", "noise")}, "point": {"target_db": 138.0}}
    out = predict.simulate_point(tmp_path, {"name": "p"}, design, False)
    assert "printed no value for in_10k_fa" in out["error"]
    assert predict.verdict([out])[1]


# POINTS FILE
def test_points_file_spans_what_the_check_needs():
    _, points = predict.load_points(POINTS)
    assert len(points) == 10 and sum(1 for p in points if p.get("transient")) == 1
    assert min(p["c_f"] for p in points) == 0.25e-12 and max(p["c_f"] for p in points) == 1.0e-12
    assert sum(1 for p in points if p["c_in"] / p["c_f"] >= 0.5) >= 3
    assert {p["process"] for p in points} == {"tt", "ss", "ff", "sf", "fs"}
    assert {p["vdd"] for p in points} >= {1.2, 1.8} and 85 in {p["temp"] for p in points}
    assert len({p["period"] for p in points}) >= 3 and sum(1 for p in points if "budget" in p) >= 2


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('name = "spec_fs_hot"', 'name = "spec_tt"'), "repeated"),
    (lambda t: t.replace('cap = "low"\nres = "low"', 'cap = "low"', 1), "both nominal or both"),
    (lambda t: t.replace("period = 1.0e-6", "period = '1u'"), "'period' is missing or not a number"),
    (lambda t: t.replace('process = "ff"', 'process = "ff"\ncolour = 1', 1), "unknown key 'colour'"),
    (lambda t: t.replace("temp = 27\ntransient = true", "temp = 27"), None),
])
def test_bad_points_file_fails(tmp_path, edit, message):
    path = tmp_path / "points.toml"
    path.write_text(edit(POINTS.read_text()).replace('spec = "../../specs/tia.toml"', f'spec = "{ROOT}/specs/tia.toml"'))
    if message is None:
        assert len(predict.load_points(path)[1]) == 10
        return
    with pytest.raises(predict.PredictError, match=message):
        predict.load_points(path)


def test_unknown_point_name_fails(tmp_path, capsys):
    assert main(["predict", str(POINTS), "--out", str(tmp_path), "--point", "nokit_point"]) == 1
    assert "has no point nokit_point" in capsys.readouterr().err


def test_point_spec_carries_the_point_and_its_period():
    _, points = predict.load_points(POINTS)
    text = predict.point_spec(ROOT / "specs" / "tia.toml", points[4])
    assert "period = 1e-06" in text and "t_int = 9.9e-07" in text
    assert 'name = "short_period"' in text and 'process = "ff"' in text


def test_deck_at_a_point_moves_period_current_and_target():
    _, points = predict.load_points(POINTS)
    text = predict.deck_at("gain", points[2], 20 * math.log10(2 * 1.99e-6 / 0.25e-12))
    assert ".param per=2u " in text and "let target = 144.0389" in text
    assert ".param iin=20n " in text  # half the current for twice the gain


def test_sensor_sits_on_both_inputs_inside_tia():
    text = ".subckt ota a b\n.ends ota\n.subckt tia vdd vss inp inn outp outn\nXa inp inn ota\n.ends tia\n"
    edited = predict.with_sensor(text, 3e-13)
    assert edited.index("Csensor_p inp vss 3e-13") < edited.index(".ends tia")
    assert "Csensor_n inn vss 3e-13" in edited and predict.with_sensor(text, 0.0) == text
    with pytest.raises(predict.PredictError, match="no tia"):
        predict.with_sensor(text.replace(".ends tia", ".ends tiax"), 3e-13)


# THE TEN POINTS AGAINST NGSPICE
MISSES = {
    "budget_ss_low": "odelta:miss:predict_budget_ss_low: the noise bench's operating point lies 15.8 mV from its "
                     "transient state (limit 10 mV), and the gain deck reads 133.63 dB against the sizer's 138.61",
}


@pytest.fixture(scope="module")
def ten(tmp_path_factory):
    results, verdict = predict.run(POINTS, tmp_path_factory.mktemp("predict"))
    print(predict.table(results))
    return {r["name"]: r for r in results}, verdict


@pytest.mark.parametrize("name", [
    pytest.param(p["name"], marks=pytest.mark.xfail(strict=True, reason=MISSES[p["name"]])) if p["name"] in MISSES
    else p["name"] for p in predict.load_points(POINTS)[1]])
def test_point_lands(ten, name):
    result = ten[0][name]
    assert not result.get("error"), result.get("error")
    assert predict.lands(result["ratios"]), result["ratios"]


@pytest.mark.xfail(strict=True, reason="odelta:miss:predict_check: nine of ten points land, but one fails to "
                                       "simulate, and a simulation that fails fails the check")
def test_the_check_passes(ten):
    landed, reasons = ten[1]
    assert landed >= predict.NEED and reasons == [], reasons

import cmath
import importlib.util
import itertools
import json
import math
import os
import re
from pathlib import Path

import pytest

from odelta import netlist, sizing, spice
from odelta.cells import ota

from kit import corner_header, run_bench_script

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "build" / "tia" / "design.json"
_spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop)

FREQUENCIES = [10 ** (k / 20) for k in range(-20, 161)]


# A LOOP WITH A KNOWN ANSWER
def half(y_a, y_b, k, v_z, i_z):
    """One half of a loop broken by the probe: the driver gives k v_b - Y_a v_a into node a, the load
    takes Y_b v_b from node b; returns v_a, v_b and the current into the series source's + end (b)."""
    # v_b = v_a + v_z and Y_b v_b = k v_b - Y_a v_a + i_z
    v_a = (v_z * (k - y_b) + i_z) / (y_a + y_b - k)
    v_b = v_a + v_z
    return v_a, v_b, -y_b * v_b


def known(f):
    y_a = 1e-8 + 2j * math.pi * f * 5e-15
    y_b = 2j * math.pi * f * 1e-12 + 1e-9
    k = -9e-6 / (1 + 1j * f / 3e6)
    return y_a, y_b, k


def write_run(path, mode, injection):
    sign = -1 if mode == "dm" else 1
    lines = []
    for f in FREQUENCIES:
        y_a, y_b, k = known(f)
        if injection == "v":
            p, n = half(y_a, y_b, k, 1, 0), half(y_a, y_b, k, sign, 0)
        else:
            p, n = half(y_a, y_b, k, 0, 1), half(y_a, y_b, k, 0, sign)
        values = [p[0], n[0], p[1], n[1], p[2], n[2]]
        lines.append(" ".join(f"{f:.10e} {v.real:.12e} {v.imag:.12e}" for v in values))
    Path(path).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_loop_gain_of_a_known_loop(tmp_path, mode):
    write_run(tmp_path / "v", mode, "v")
    write_run(tmp_path / "i", mode, "i")
    points = loop.loop_gain(loop.read_ac(tmp_path / "v"), loop.read_ac(tmp_path / "i"), mode)
    for f, t in points:
        y_a, y_b, k = known(f)
        assert abs(t / (-k / (y_a + y_b)) - 1) < 1e-6
    # 9 uS into 10 nS + 1 nS: 818, a pole near 1.75 kHz, unity near 1.4 MHz, and 3 MHz past it
    assert loop.magnitude_db(points, 1.0) == pytest.approx(20 * math.log10(9e-6 / 1.1e-8), abs=0.01)
    f_unity, margin = loop.crossing(points)
    exact = -known(f_unity)[2] / (known(f_unity)[0] + known(f_unity)[1])
    assert abs(exact) == pytest.approx(1, abs=0.01)
    assert margin == pytest.approx(180 + math.degrees(cmath.phase(exact)), abs=0.5)


# CROSSINGS
def shaped(corners):
    """Points whose |T| and phase follow straight lines in log f between (f, dB, degrees) corners."""
    points = []
    for f in FREQUENCIES:
        for (f0, m0, p0), (f1, m1, p1) in zip(corners, corners[1:]):
            if f0 <= f <= f1:
                x = math.log(f / f0) / math.log(f1 / f0)
                db, phase = m0 + x * (m1 - m0), p0 + x * (p1 - p0)
                points.append((f, 10 ** (db / 20) * cmath.exp(1j * math.radians(phase))))
                break
    return points


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_crossing_takes_the_least_margin_in_both_orders(first, second):
    # down through unity near 560 Hz, up again by 10 kHz, down again at 1 MHz
    points = shaped([(0.1, 60, 0), (100, 20, first), (1e3, -10, first), (1e4, 10, first),
                     (1e5, 10, second), (1e6, 0, second), (1e8, -40, second)])
    f_unity, margin = loop.crossing(points)
    assert margin == pytest.approx(30, abs=0.5)
    assert f_unity == pytest.approx(10 ** (2 + 2 / 3) if first == -150 else 1e6, rel=0.05)


@pytest.mark.parametrize("db", [-10, 30])
def test_response_that_never_crosses_unity_fails(db):
    points = shaped([(0.1, db, -90), (1e8, db, -90)])
    with pytest.raises(loop.LoopError, match="never falls through unity"):
        loop.crossing(points)


@pytest.mark.parametrize("low, high", [(70, 75), (75, 70)])
def test_plateau_takes_the_greater_top_in_both_orders(low, high):
    # two humps, at 10 Hz and at 1 kHz, of unequal height
    points = shaped([(0.1, 40, 0), (10, low, 0), (100, 60, 0), (1e3, high, 0), (1e4, 50, 0), (1e8, -40, 0)])
    top, frequency = loop.plateau(points)
    assert top == pytest.approx(75, abs=0.01)
    assert frequency == pytest.approx(10 if low == 75 else 1e3, rel=0.01)


def test_plateau_outside_the_sweep_fails():
    with pytest.raises(loop.LoopError, match="no point"):
        loop.plateau(shaped([(1e5, 10, 0), (1e8, -40, 0)]))


def test_reading_outside_the_sweep_fails():
    with pytest.raises(loop.LoopError, match="outside the sweep"):
        loop.magnitude_db(shaped([(1e3, 10, 0), (1e6, 10, 0)]), 100)


# BAD OUTPUT
def test_missing_or_garbled_ac_output_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no output"):
        loop.read_ac(tmp_path / "absent")
    write_run(tmp_path / "good", "dm", "v")
    lines = (tmp_path / "good").read_text().splitlines()
    cases = {"word": lines[:3] + [lines[3].replace("e", "x", 1)], "short": lines[:3] + [lines[3].rsplit(" ", 1)[0]],
             "unsorted": [lines[1], lines[0]], "empty": []}
    for name, rows in cases.items():
        (tmp_path / name).write_text("\n".join(rows) + "\n")
        with pytest.raises(loop.LoopError):
            loop.read_ac(tmp_path / name)


def test_script_fails_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert loop.main() != 0


def test_script_fails_on_a_netlist_without_the_amplifier(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(".subckt tia a b\nr1 a b 1k\n.ends tia\n" + BANK)
    (tmp_path / "bank.spice").write_text(EXTRACTED)
    monkeypatch.setattr(loop, "CF_BANK", tmp_path / "bank.spice")
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1
    assert "no subcircuit ota" in capsys.readouterr().err


def test_probe_follows_the_port_order():
    text = (".subckt ota vdd outn vss outp inp inn ibias cmfb\nXM1 outp inp vss vss nfet_test w=1 l=1\nXC1 outp vss mim_test w=1 l=1\n.ends ota\n"
            ".subckt tia vdd vss inp inn outp outn\nXB vdd on vss op ip in ib cm ota\n.ends tia\n")
    edited, instance, devices = loop.probed(text)
    assert "XB vdd lp_an vss lp_ap ip in ib cm ota" in edited
    assert instance == "xb" and devices == [("xm1", "nfet_test")]
    with pytest.raises(loop.LoopError, match="instances of ota"):
        loop.probed(text.replace("XB vdd on", "XC vdd on vss op ip in ib cm ota\nXB vdd on"))


# THE EXTRACTED C_F BANK
BANK = ".subckt cf_bank ina outa inb outb vss\nXC1 outa ina mim_test w=1 l=1\nXC2 outb inb mim_test w=1 l=1\n.ends cf_bank\n"
EXTRACTED = ("* cf_bank, extracted by Magic\n.subckt cf_bank ina outa inb outb vss\nX0 outa ina mim_test l=1 w=1\n"
             "X1 outb inb mim_test l=1 w=1\nCw0 ina vss 1e-15\n.ends cf_bank\n")


def test_extracted_bank_takes_the_place_of_the_schematic_bank(tmp_path):
    (tmp_path / "bank.spice").write_text(EXTRACTED)
    text = ".subckt ota a b\nr1 a b 1k\n.ends ota\n" + BANK + ".subckt tia a b\nXB a b ota\n.ends tia\n"
    banked = loop.with_bank(text, tmp_path / "bank.spice")
    assert "Cw0 ina vss 1e-15" in banked and "XC1" not in banked and "extracted by Magic" not in banked
    assert banked.count(".subckt cf_bank") == 1 and banked.index(".subckt cf_bank") < banked.index(".subckt tia")
    assert "r1 a b 1k" in banked and "XB a b ota" in banked


def test_extracted_bank_missing_or_unlike_the_schematic_fails(tmp_path):
    text = BANK + ".subckt tia a b\n.ends tia\n"
    with pytest.raises(loop.LoopError, match="no extracted C_F bank"):
        loop.with_bank(text, tmp_path / "absent.spice")
    (tmp_path / "swapped.spice").write_text(EXTRACTED.replace("ina outa inb outb", "outa ina inb outb"))
    with pytest.raises(loop.LoopError, match="ports"):
        loop.with_bank(text, tmp_path / "swapped.spice")
    (tmp_path / "bank.spice").write_text(EXTRACTED)
    with pytest.raises(loop.LoopError, match="no subcircuit cf_bank"):
        loop.with_bank(".subckt tia a b\n.ends tia\n", tmp_path / "bank.spice")
    (tmp_path / "other.spice").write_text(EXTRACTED.replace("cf_bank", "input_pair"))
    with pytest.raises(loop.LoopError, match="no subcircuit cf_bank"):
        loop.with_bank(text, tmp_path / "other.spice")


# WIRING AND THE SETTLED STATE
def test_wiring_is_the_specifications_on_each_input_node(tmp_path):
    assert loop.spec_wiring() == pytest.approx(10e-15)
    assert set(re.findall(r"^cwire[pn] (\S+) 0 1e-14$", loop.wiring(10e-15), re.M)) == {"inp", "inn"}
    for bad in (-1e-15, math.nan, math.inf):
        with pytest.raises(loop.LoopError, match="not a capacitance"):
            loop.wiring(bad)
    cases = {"absent": None, "missing": "[load]\nc_l = 1e-12\n", "garbled": "[load\nc_wiring = 1e-14\n",
             "text": "[load]\nc_wiring = \"10f\"\n"}
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(loop.LoopError, match="c_wiring"):
            loop.spec_wiring(tmp_path / name)


def test_state_deck_reads_the_settled_states_after_its_long_run():
    deck = loop.state_deck("header.spice", "cells.spice", 10e-15, (*loop.STATE, "xdut.xa.vref"))
    times = dict(re.findall(r"^let tl_(\w+) = tpre \+ (\d+) \* per$", deck, re.M))
    assert times == {"zero": "100", "pos": "103", "neg": "106", "settle": "90"}
    # the input steps to +I and to -I 5 ns into the resets that start periods 100 and 103
    assert "{tpre+100*per+5n} 0 {tpre+100*per+6n} 1 {tpre+103*per+5n} 1 {tpre+103*per+6n} -1" in deck
    # every state is read from the one long run, which is the last
    last = deck.rindex("tran $&step")
    assert deck.index("tran $&step $&tl_end") == last and deck.index("meas tran mzs0") > last
    for run, name in loop.RUNS.items():
        assert f"meas tran m{name}5 find v(xdut.xa.vref) at = $&tl_{run}" in deck
    assert set(re.findall(r"^cwire[pn] (\S+) 0 1e-14$", deck, re.M)) == {"inp", "inn"}
    assert deck.index("cwirep") < deck.index(".control")


@pytest.mark.parametrize("settle_uv, passes", [(99.9, True), (-99.9, True), (100.1, False), (-100.1, False)])
def test_zero_state_must_have_settled(faked, capsys, settle_uv, passes):
    assert loop.settle_failures(settle_uv) == [] if passes else loop.settle_failures(settle_uv)
    assert (faked({}, state_log(settle_uv=settle_uv)) == 0) == passes
    err = capsys.readouterr().err
    assert passes or "has not settled" in err


def test_unsettled_figure_missing_or_garbled_fails(faked, capsys):
    assert loop.settle_failures(math.nan)
    for garbled in ("tran1.settle_uv = nan", "tran1.settle_uv = 2.0e+00x", ""):
        log = re.sub(r"^tran1\.settle_uv = .*$", garbled, state_log(), flags=re.M)
        assert faked({}, log) == 1
        assert "settle_uv" in capsys.readouterr().err


# JUDGING
TOY = (".subckt ota vdd outn vss outp inp inn ibias cmfb\nXM1 outp inp vss vss nfet_test w=1 l=1\n.ends ota\n"
       + BANK + ".subckt tia vdd vss inp inn outp outn\nXB vdd outn vss outp inp inn ib cm ota\n.ends tia\n")
TRANSIENT = {"zero": (0.563, 0.563, 0.3136, 0.3136), "pos": (0.764, 0.364, 0.3331, 0.2962),
             "neg": (0.366, 0.766, 0.2980, 0.3350)}
# cmfb, then the toy's nets xdut.ib and xdut.cm
INNER = (0.5414, 0.62, 0.5414)


def state_log(pos_mv=399.6, neg_mv=-399.6, settle_uv=-3.0):
    lines = ["tran1.trim_code = 1.2e+01", "const.gain_db = 1.3799e+02", "tran1.fs_na = 5.04e+01",
             f"tran1.fs_pos_mv = {pos_mv:e}", f"tran1.fs_neg_mv = {neg_mv:e}", f"tran1.settle_uv = {settle_uv:e}"]
    for run, name in loop.RUNS.items():
        lines += [f"const.{name}{k} = {value:e}" for k, value in enumerate(TRANSIENT[run] + INNER)]
    return "\n".join(lines) + "\n"


def result(state, dc_db=80.0, pm_deg=80.0, error_mv=0.5, margin_mv=20.0):
    op = dict(state, outp=state["outp"] + error_mv / 1e3)
    return {"dc_db": dc_db, "dc_hz": 20.0, "pm_deg": pm_deg, "ugf_hz": 1e6, "cm_peak_db": 0.0, "cm_pm_deg": 80.0,
            "cm_ugf_hz": 6e5, "op": op, "state": state, "op_error_mv": loop.op_error_mv(op, state),
            "sat_margin_mv": margin_mv, "device": "xm1"}


@pytest.fixture
def faked(tmp_path, monkeypatch):
    """main() on a toy netlist, with the state deck's log and each probe's figures given."""
    (tmp_path / "cells.spice").write_text(TOY)
    (tmp_path / "bank.spice").write_text(EXTRACTED)
    monkeypatch.setattr(loop, "CF_BANK", tmp_path / "bank.spice")
    (tmp_path / "header.spice").write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"), ("SIGNOFF_DIR", "")):
        monkeypatch.setenv(name, str(tmp_path / value))

    def run(figures, log=None):
        monkeypatch.setattr(loop, "ngspice", lambda deck, folder, name: log or state_log())
        monkeypatch.setattr(loop, "probe", lambda *args: result(args[4], **figures.get(args[-1], {})))
        return loop.main()
    return run


@pytest.mark.parametrize("run", list(loop.RUNS))
@pytest.mark.parametrize("figures, passes", [({"error_mv": 9.9}, True), ({"error_mv": 10.1}, False),
                                             ({"error_mv": -10.1}, False), ({"margin_mv": 0.1}, True),
                                             ({"margin_mv": -0.1}, False)])
def test_each_run_is_judged_at_its_limits(faked, capsys, run, figures, passes):
    assert (faked({run: figures}) == 0) == passes
    out, err = capsys.readouterr()
    # the figures are printed whether the run fails or not
    assert re.search(r"^dc_db = 80\.0000$", out, re.M) and re.search(r"^pos_sat_margin_mv = ", out, re.M)
    assert passes or f"loop: {run}: " in err


def test_operating_point_error_reads_outputs_and_input_common_mode():
    state = {"outp": 0.764, "outn": 0.364, "inp": 0.3331, "inn": 0.2962, "xdut.cmfb": 0.54}
    # inputs together at their common mode, as an operating point leaves them, are no error
    op = dict(state, inp=0.31465, inn=0.31465)
    assert loop.op_error_mv(op, state) == pytest.approx(0, abs=1e-9)
    assert loop.op_error_mv(dict(op, outn=0.3677), state) == pytest.approx(3.7)
    assert loop.op_error_mv(dict(op, inp=0.33465, inn=0.33465), state) == pytest.approx(20)
    assert loop.op_error_mv(dict(op, inp=0.33465), state) == pytest.approx(10)


def test_saturation_is_judged_at_zero():
    assert loop.failures(9.9, 0.1, "xm1") == []
    assert loop.failures(10.1, 0.1, "xm1") == ["the operating point lies 10.1 mV from the transient state (limit 10 mV)"]
    assert loop.failures(9.9, -0.1, "xm1") == ["xm1 is out of saturation by 0.1 mV"]
    assert len(loop.failures(math.nan, math.nan, "xm1")) == 2


@pytest.mark.parametrize("pos_mv, neg_mv, passes", [(396.1, -403.9, True), (395.9, -400, False), (404.1, -400, False),
                                                    (400, -395.9, False), (400, -404.1, False), (math.nan, -400, False)])
def test_full_scale_periods_must_end_at_full_scale(pos_mv, neg_mv, passes):
    assert (loop.swing_failures({"pos": pos_mv, "neg": neg_mv}) == []) == passes


def test_short_full_scale_fails_the_run(faked, capsys):
    assert faked({}, state_log(pos_mv=395.9)) == 1
    assert "pos full-scale period ends at 395.90 mV" in capsys.readouterr().err
    assert faked({}, state_log(neg_mv=-404.1)) == 1


def test_amplifier_nets_are_its_own_and_those_it_ties_to_inside_tia():
    text = (".subckt ota vdd outn vss outp inp inn ibias cmfb\nXM1 outp inp tail vss nfet_test w=1 l=1\n"
            "XM2 tail ibias 0 vss nfet_test w=1 l=1\nXC1 outp Mid mim_test w=1 l=1\n.ends ota\n"
            ".subckt tia vdd vss inp inn outp outn ibias\nXB vdd outn vss outp inp inn ibias cm ota\n"
            "XS cm vdd vss sw\n.ends tia\n")
    assert loop.amplifier_nets(text) == ["xdut.cm", "xdut.xb.tail", "xdut.xb.mid"]


def test_nodeset_holds_every_node_of_the_state_with_the_inputs_at_their_common_mode():
    state = {"outp": 0.764, "outn": 0.364, "inp": 0.3331, "inn": 0.2962, "xdut.cmfb": 0.54, "xdut.xa.vref": 0.19}
    deck = loop.ac_deck("header.spice", "cells.spice", 12, state, {"vcmi": 0.35, "vcmo": 0.6}, "xa", [], 10e-15)
    assert set(re.findall(r"^cwire[pn] (\S+) 0 1e-14$", deck, re.M)) == {"inp", "inn"}
    nodeset = dict(re.findall(r"v\((\S+?)\)=(\S+)", re.search(r"^\.nodeset (.*)$", deck, re.M).group(1)))
    assert set(nodeset) == set(state)
    assert float(nodeset["inp"]) == float(nodeset["inn"]) == pytest.approx(0.31465, abs=1e-6)
    assert float(nodeset["xdut.xa.vref"]) == 0.19


def test_held_outputs_stand_above_the_input_common_mode():
    state = {"outp": 0.764, "outn": 0.364, "inp": 0.3331, "inn": 0.2962, "xdut.cmfb": 0.54}
    sources = dict(re.findall(r"^(vdf[ab]) \S+ \S+ dc (\S+)$", loop.held(state), re.M))
    # vdfa sits between outn and the C_F node on inp, vdfb between outp and inn
    assert float(sources["vdfa"]) == pytest.approx(0.364 - 0.31465, abs=1e-6)
    assert float(sources["vdfb"]) == pytest.approx(0.764 - 0.31465, abs=1e-6)


@pytest.mark.parametrize("order", list(itertools.permutations([71.0, 75.5, 80.2])))
def test_least_of_three_in_every_order(faked, capsys, order):
    runs = dict(zip(loop.RUNS, order))
    assert loop.least({run: {"dc_db": value} for run, value in runs.items()}, "dc_db") == (min(runs, key=runs.get), 71.0)
    figures = {run: {"dc_db": value, "pm_deg": value - 10, "margin_mv": value - 70} for run, value in runs.items()}
    assert faked(figures) == 0
    out = capsys.readouterr().out
    assert figure(out, "dc_db") == 71.0 and figure(out, "pm_deg") == 61.0 and figure(out, "sat_margin_mv") == 1.0
    assert f"least loop gain in the {min(runs, key=runs.get)} run" in out


@pytest.mark.parametrize("run", list(loop.RUNS))
@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf])
def test_missing_or_non_finite_figure_fails(run, value):
    runs = {name: {"dc_db": 80.0 + k} for k, name in enumerate(loop.RUNS)}
    if value is None:
        del runs[run]["dc_db"]
    else:
        runs[run]["dc_db"] = value
    with pytest.raises(loop.LoopError, match=run):
        loop.least(runs, "dc_db")
    with pytest.raises(loop.LoopError):
        loop.least({}, "dc_db")


def test_missing_or_garbled_state_fails(faked, capsys):
    for garbled in ("const.zs3 = nan", "const.zs3 = 3.1e-01x", ""):
        log = re.sub(r"^const\.zs3 = .*$", garbled, state_log(), flags=re.M)
        assert faked({}, log) == 1
        assert "zs3" in capsys.readouterr().err
    assert faked({"neg": {"pm_deg": math.nan}}) == 1
    assert "neg run's pm_deg is nan" in capsys.readouterr().err


def test_state_log_is_read_with_its_plot_names():
    code, current, found = loop.states(state_log())
    assert code == 12 and current == pytest.approx(50.4)
    assert found["pos"]["outp"] == 0.764 and found["neg"]["inn"] == 0.335 and found["zero"]["xdut.cmfb"] == 0.5414
    _, _, found = loop.states(state_log(), (*loop.STATE, "xdut.ib", "xdut.cm"))
    assert found["pos"]["xdut.ib"] == 0.62
    with pytest.raises(loop.LoopError, match="zs7"):
        loop.states(state_log(), (*loop.STATE, "xdut.ib", "xdut.cm", "xdut.extra"))
    with pytest.raises(loop.LoopError, match="not positive"):
        loop.states(state_log().replace("fs_na = 5.04e+01", "fs_na = -5.04e+01"))


# THE SIZED SCHEMATIC AT TT
@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def at_tt(tmp_path_factory, design):
    folder = tmp_path_factory.mktemp("loop_tt")
    code, out = run_bench_script(loop.main, folder, DESIGN)
    assert code == 0, folder
    return folder, out


def figure(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.M).group(1))


def test_three_runs_at_tt(at_tt):
    folder, out = at_tt
    # the drawn bank, as sign-off extracts it, and the specification's wiring
    bank = re.search(r"^\.subckt cf_bank .*?^\.ends[^\n]*", loop.CF_BANK.read_text(), re.M | re.S).group(0)
    assert bank in (folder / "cells_bank.spice").read_text() and bank in (folder / "cells_probed.spice").read_text()
    assert figure(out, "c_wiring_ff") == pytest.approx(10)
    assert abs(figure(out, "settle_uv")) <= loop.SETTLE_LIMIT_UV
    for run in loop.RUNS:
        assert figure(out, f"{run}_op_error_mv") < 10
        assert figure(out, f"{run}_sat_margin_mv") > 0
    assert figure(out, "fs_pos_mv") == pytest.approx(400, abs=4) and figure(out, "fs_neg_mv") == pytest.approx(-400, abs=4)
    # 0.4 V over the gain at the code
    assert figure(out, "fs_na") == pytest.approx(0.4e9 / 10 ** (figure(out, "gain_db") / 20), rel=1e-3)
    for name in ("dc_db", "pm_deg", "sat_margin_mv"):
        assert figure(out, name) == pytest.approx(min(figure(out, f"{run}_{name}") for run in loop.RUNS), abs=1e-3)


@pytest.mark.xfail(strict=True, reason="odelta:miss:loop_dc_against_open_loop_tt: with the extracted bank and the "
                                       "wiring the probe's plateau reads 1.07 dB under A_0 times the sizer's beta")
def test_dc_loop_gain_against_open_loop_gain_times_feedback_factor(tmp_path, at_tt, design):
    _, out = at_tt
    vdd, vcmi, vcmo = 1.8, design["levels"]["vcmi"], design["levels"]["vcmo"]
    lines = [netlist.subcircuit(ota.describe(design)), f"vdd vdd 0 {vdd}", f"iib 0 ibias {design['currents_tt']['ibias']}",
             f"vinp inp 0 dc {vcmi} ac 0.5", f"vinn inn 0 dc {vcmi} ac 0.5 180", "cla outp 0 1p", "clb outn 0 1p",
             f"bcm cmfb 0 v = 0.55 + 20 * ((v(outp) + v(outn)) / 2 - {vcmo})",
             "xa vdd 0 inp inn outp outn ibias cmfb ga gb ota",
             f".nodeset v(cmfb)=0.55 v(outp)={vcmo} v(outn)={vcmo}",
             ".control", "set num_threads=1", "ac dec 10 0.1 1e3", "let adb = db(v(outp) - v(outn))",
             "meas ac a0 find adb at=1", ".endc"]
    output = spice.run(f"* ota open loop\n.lib \"{spice.kit_library()}\" tt\n.temp 27\n" + "\n".join(lines) + "\n.end\n",
                       tmp_path, init=spice.KIT_INIT)
    amp = design["amplifier"]["tt"]
    c_f = sizing.c_f(round(figure(out, "trim_code")), "nom")
    beta_db = 20 * math.log10(c_f / (c_f + amp["c_in"] + amp["c_p"]))
    assert figure(out, "zero_dc_db") == pytest.approx(spice.printed(output, "a0") + beta_db, abs=0.8)


def test_phase_margin_against_a_break_at_the_amplifier_inputs(at_tt, design):
    # Middlebrook's double injection again, at the other end of the loop: from the feedback node to
    # the pair's gates
    folder, out = at_tt
    text = (folder / "cells_bank.spice").read_text()
    edited, instance, devices = loop.probed(text, pins=("inp", "inn"), names=("lp_ip", "lp_in"))
    cells_in = folder / "cells_inputs.spice"
    cells_in.write_text(edited)
    state = {node: figure(out, f"zero_tran_{node.replace('xdut.', '')}_v") for node in loop.STATE}
    _, _, _, levels = loop.gain_parts()
    deck = loop.ac_deck(folder / "header.spice", cells_in, round(figure(out, "trim_code")), state, levels,
                        instance, devices, loop.spec_wiring(), probe=("inp", "inn", "xdut.lp_ip", "xdut.lp_in"))
    (folder / "inputs").mkdir()
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        loop.ngspice(deck, folder / "inputs", "ac")
    finally:
        os.environ.pop("SPICE_USERINIT_DIR", None)
    points = loop.loop_gain(loop.read_ac(folder / "inputs" / "dm_v"), loop.read_ac(folder / "inputs" / "dm_i"), "dm")
    f_unity, margin = loop.crossing(points)
    assert margin == pytest.approx(figure(out, "zero_pm_deg"), abs=5)
    assert f_unity == pytest.approx(figure(out, "zero_ugf_hz"), rel=0.05)
    assert loop.plateau(points)[0] == pytest.approx(figure(out, "zero_dc_db"), abs=0.5)


# THE SIZED SCHEMATIC AT FS_HOT
@pytest.fixture(scope="module")
def at_fs_hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_fs_hot")
    code, out = run_bench_script(loop.main, folder, DESIGN, name="fs_hot",
                                 header=corner_header("fs", 125, 1.2, ("low", "low")))
    assert code == 0, folder
    return folder, out


def test_loop_gain_at_fs_hot_against_the_sizer(at_fs_hot, design):
    _, out = at_fs_hot
    assert figure(out, "dc_db") == pytest.approx(design["rows"]["loop_gain"]["fs_hot"]["value"], abs=3.0)


def test_unity_gain_frequency_at_fs_hot_against_a_hand_calculation(at_fs_hot, design):
    # beta g_m / (2 pi C_Leff): the pair's g_m from the tables at its current, and the load, the amplifier's
    # own output, the CMFB capacitors and C_F in series with the rest of the input node
    _, out = at_fs_hot
    amp, caps = design["amplifier"]["fs_hot"], design["capacitors"]
    c_f = sizing.c_f(round(figure(out, "trim_code")), "low")
    beta = c_f / (c_f + amp["c_in"] + amp["c_p"])
    c_leff = caps["c_l"] + amp["c_out_ota"] + caps["c_c"] + caps["c_s"] + c_f * (1 - beta)
    hand = beta * amp["gm_in"] / (2 * math.pi * c_leff)
    assert figure(out, "zero_ugf_hz") == pytest.approx(hand, rel=0.2, abs=0)


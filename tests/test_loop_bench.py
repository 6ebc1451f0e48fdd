import cmath
import importlib.util
import json
import math
import os
import re
from pathlib import Path

import pytest

from odelta import netlist, sizing, spice
from odelta.cells import ota

from kit import run_bench_script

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
    (tmp_path / "cells.spice").write_text(".subckt tia a b\nr1 a b 1k\n.ends tia\n")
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


def test_operating_point_matches_the_transient(at_tt):
    _, out = at_tt
    assert figure(out, "op_error_mv") < 10
    assert figure(out, "sat_margin_mv") > 0


def test_dc_loop_gain_against_open_loop_gain_times_feedback_factor(tmp_path, at_tt, design):
    _, out = at_tt
    vdd, vcmi, vcmo = 1.8, design["levels"]["vcmi"], design["levels"]["vcmo"]
    lines = [netlist.subcircuit(ota.describe(design)), f"vdd vdd 0 {vdd}", f"iib 0 ibias {design['currents_tt']['ibias']}",
             f"vinp inp 0 dc {vcmi} ac 0.5", f"vinn inn 0 dc {vcmi} ac 0.5 180", "cla outp 0 1p", "clb outn 0 1p",
             f"bcm cmfb 0 v = 0.55 + 20 * ((v(outp) + v(outn)) / 2 - {vcmo})",
             "xa vdd 0 inp inn outp outn ibias cmfb ota",
             f".nodeset v(cmfb)=0.55 v(outp)={vcmo} v(outn)={vcmo}",
             ".control", "set num_threads=1", "ac dec 10 0.1 1e3", "let adb = db(v(outp) - v(outn))",
             "meas ac a0 find adb at=1", ".endc"]
    output = spice.run(f"* ota open loop\n.lib \"{spice.kit_library()}\" tt\n.temp 27\n" + "\n".join(lines) + "\n.end\n",
                       tmp_path, init=spice.KIT_INIT)
    amp = design["amplifier"]["tt"]
    c_f = sizing.c_f(round(figure(out, "trim_code")), "nom")
    beta_db = 20 * math.log10(c_f / (c_f + amp["c_in"] + amp["c_p"]))
    assert figure(out, "dc_db") == pytest.approx(spice.printed(output, "a0") + beta_db, abs=2)


def test_phase_margin_against_a_break_at_the_amplifier_inputs(at_tt, design):
    # Middlebrook's double injection again, at the other end of the loop: from the feedback node to
    # the pair's gates
    folder, out = at_tt
    text = (folder / "cells.spice").read_text()
    edited, instance, devices = loop.probed(text, pins=("inp", "inn"), names=("lp_ip", "lp_in"))
    cells_in = folder / "cells_inputs.spice"
    cells_in.write_text(edited)
    state = {node: figure(out, f"tran_{node.replace('xdut.', '')}_v") for node in loop.STATE}
    _, _, _, levels = loop.gain_parts()
    deck = loop.ac_deck(folder / "header.spice", cells_in, round(figure(out, "trim_code")), state, levels,
                        instance, devices, probe=("inp", "inn", "xdut.lp_ip", "xdut.lp_in"))
    (folder / "inputs").mkdir()
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        loop.ngspice(deck, folder / "inputs", "ac")
    finally:
        os.environ.pop("SPICE_USERINIT_DIR", None)
    points = loop.loop_gain(loop.read_ac(folder / "inputs" / "dm_v"), loop.read_ac(folder / "inputs" / "dm_i"), "dm")
    f_unity, margin = loop.crossing(points)
    assert margin == pytest.approx(figure(out, "pm_deg"), abs=5)
    assert f_unity == pytest.approx(figure(out, "ugf_hz"), rel=0.05)
    assert loop.plateau(points)[0] == pytest.approx(figure(out, "dc_db"), abs=0.5)

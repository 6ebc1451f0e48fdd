import json
import math
import re
from pathlib import Path

import pytest

from odelta import netlist, sizing, spice
from odelta.cells import ota, tia
from odelta.cli import main
from odelta.sizing import SizingError

from kit import kit_deck, tables_folder

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "tia.toml"
LIMITS = ROOT / "signoff" / "tia.limits.toml"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    design, _ = sizing.run(SPEC, folder / "design.json", tables_folder())
    return design


def spec_with_limits(tmp_path, edit=None):
    limits = LIMITS.read_text()
    if edit:
        limits = edit(limits)
    (tmp_path / "limits.toml").write_text(limits)
    spec = SPEC.read_text().replace('limits = "../signoff/tia.limits.toml"', f'limits = "{tmp_path / "limits.toml"}"')
    (tmp_path / "tia.toml").write_text(spec)
    return tmp_path / "tia.toml"


# MISSES
@pytest.mark.parametrize("offset, missed", [(0.01, True), (-0.01, False)])
def test_limit_just_past_the_design_is_a_miss_and_the_design_is_written(tmp_path, monkeypatch, sized, offset,
                                                                         missed):
    reached = min(v["value"] for v in sized["rows"]["phase_margin"].values())
    limit = reached + offset

    def edit(text):
        return re.sub(r'(name = "phase_margin"\ncell = "tia"\nfigure = "loop.pm_deg"\nmin = )[0-9.]+',
                      rf"\g<1>{limit:.4f}", text)

    spec = spec_with_limits(tmp_path, edit)
    out = tmp_path / "design.json"
    assert main(["size", str(spec), "--out", str(out)]) == 0
    design = json.loads(out.read_text())
    assert any(m.startswith("phase_margin") for m in design["misses"]) == missed


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_worst_corner_in_both_orders(order):
    values = {"ss_cold": 71.0, "ff_hot": 68.0}
    assert sizing.worst({c: values[c] for c in order}, (70.0, None)) == ("ff_hot", -2.0)
    assert sizing.worst({c: values[c] for c in order}, (None, 75.0)) == ("ss_cold", 4.0)


# BAD INPUT
def test_missing_table_fails(tmp_path):
    with pytest.raises(Exception, match=f"no table {tmp_path}/"):
        sizing.run(SPEC, tmp_path / "design.json", tmp_path)


def test_garbled_spec_fails(tmp_path, capsys):
    bad = tmp_path / "tia.toml"
    bad.write_text("[timing\nt_int = ")
    assert main(["size", str(bad), "--out", str(tmp_path / "d.json")]) == 1
    assert f"{bad} is not a readable sizing specification" in capsys.readouterr().err


def test_spec_without_a_value_fails(tmp_path):
    bad = tmp_path / "tia.toml"
    bad.write_text(SPEC.read_text().replace("c_l = 1.0e-12", ""))
    with pytest.raises(SizingError, match=r"\[load\] c_l is missing"):
        sizing.load_spec(bad)


def test_missing_limits_file_fails(tmp_path, capsys):
    spec = tmp_path / "tia.toml"
    spec.write_text(SPEC.read_text().replace("../signoff/tia.limits.toml", str(tmp_path / "none.toml")))
    assert main(["size", str(spec), "--out", str(tmp_path / "d.json")]) == 1
    assert f"no limits file {tmp_path / 'none.toml'}" in capsys.readouterr().err


def test_other_kit_fails(tmp_path, capsys):
    assert main(["--kit", "nokit", "size", str(SPEC), "--out", str(tmp_path / "d.json")]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


# NETLISTS
def test_tia_ports_follow_the_block_table(sized):
    assert tia.describe(sized).ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "vcmo", "ibias", "rst",
                                         "rst_b", "phi1", "phi2", "trim[4]", "trim[3]", "trim[2]", "trim[1]",
                                         "trim[0]"]


# BOOSTERS' NOISE
def test_booster_noise_against_a_sum_over_the_aliases():
    # the booster's white noise through its pole and the loop's, sampled once a period: the aliases
    # summed one by one against the closed form, and the baseband at 10 kHz apart
    f_boost, f_cl, period = 10e3, 1e6, 2e-6
    fixed, aliased = sizing.booster_noise(1.0, 0.0, f_boost, f_cl, period)
    f_both = f_boost * f_cl / (f_boost + f_cl)
    by_sum = sum(1 / (1 + ((1e4 + k / period) / f_both) ** 2) for k in range(-200000, 200001) if k)
    assert fixed == pytest.approx(0.5, rel=1e-12)
    assert aliased == pytest.approx(by_sum, rel=1e-3)


@pytest.mark.parametrize("f_boost", [7.7e3, 11.8e3])
def test_slow_booster_hardly_aliases(f_boost):
    # a booster band near 10 kHz passes almost nothing to alias, and its part is never less than its
    # baseband
    fixed, aliased = sizing.booster_noise(1.0, 0.5, f_boost, 1e6, 2e-6)
    assert 0 <= aliased < 0.01 * fixed
    assert fixed == pytest.approx(1.5 / (1 + (1e4 / f_boost) ** 2), rel=1e-12)


# SECOND SIMULATION
@pytest.fixture(scope="module")
def sized_plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    design, _ = sizing.run(ROOT / "tests" / "cases" / "folded_cascode.toml", folder / "design.json", tables_folder())
    return design


OPEN_LOOP_MISS = ("odelta:miss:open_loop_a0_degenerated: the sizer's A_0 at the centre of the swing reads 84.9 dB "
                  "against ngspice's 87.7 dB (limit 20 %, 1.6 dB): the narrow bias diodes' V_GS from the W = 2 um "
                  "tables puts vref 26 mV under ngspice's, the sinks' V_DS at 0.126 V against 0.167 V and their g_ds "
                  "three times up")


@pytest.fixture(scope="module", params=["degenerated_folded_cascode", "folded_cascode"])
def open_loop(request, tmp_path_factory):
    """ota open loop at tt, 1.8 V and 27 C on the adopted and the unboosted description: (design, ngspice's log)."""
    which = request.param
    sized = request.getfixturevalue("sized" if which == "degenerated_folded_cascode" else "sized_plain")
    assert sized["topology"] == which
    groups = sized["groups"]
    amplifier = ota.describe(sized)
    vdd, vcmi, vcmo = 1.8, sized["levels"]["vcmi"], sized["levels"]["vcmo"]
    # bench only: a common-mode servo on the sinks' gate gives the open loop its DC point
    lines = [netlist.subcircuit(amplifier), f"vdd vdd 0 {vdd}",
             f"iib vdd ibias {sized['currents_tt']['ibias']}",
             f"vinp inp 0 dc {vcmi} ac 0.5", f"vinn inn 0 dc {vcmi} ac 0.5 180", "cla outp 0 1p", "clb outn 0 1p",
             f"bcm cmfb 0 v = 0.55 + 20 * ((v(outp) + v(outn)) / 2 - {vcmo})",
             f"xa {' '.join('0' if port == 'vss' else port for port in amplifier.ports)} ota",
             f".nodeset v(cmfb)=0.55 v(outp)={vcmo} v(outn)={vcmo}",
             ".control", "set num_threads=1", "op"]
    for group, name in (("tail", "xmtail_f"), ("load", "xmloada_f"), ("sink", "xmsinka_f")):
        inner = f"msky130_fd_pr__{groups[group]['device']}"
        terms = " + ".join(f"abs(@m.xa.{name}{k}.{inner}[id])" for k in range(groups[group]["fingers"]))
        lines += [f"let i_{group} = {terms}", f"print i_{group}"]
    lines += ["ac dec 20 0.1 1e9", "let adb = db(v(outp) - v(outn))", "meas ac a0 find adb at=0.1",
              "meas ac ugf when adb=0", "let cin = abs(imag(vinp#branch)) / (2 * pi * frequency * 0.5)",
              "meas ac cinp find cin at=1e4", ".endc"]
    return which, sized, spice.run(kit_deck("ota open loop", "\n".join(lines)), tmp_path_factory.mktemp("open_loop"))


def test_ota_open_loop_gain_against_the_sizer(request, open_loop):
    which, sized, output = open_loop
    if which == "degenerated_folded_cascode":
        request.applymarker(pytest.mark.xfail(strict=True, reason=OPEN_LOOP_MISS))
    amp = sized["amplifier"]["tt"]
    assert 10 ** (spice.printed(output, "a0") / 20) == pytest.approx(10 ** (amp["a_0_mid_db"] / 20), rel=0.2, abs=0)


def test_ota_open_loop_bandwidth_input_and_currents_against_the_sizer(open_loop):
    _, sized, output = open_loop
    amp = sized["amplifier"]["tt"]
    ugf = amp["gm_in"] / (2 * math.pi * (1e-12 + amp["c_out_ota"]))
    assert spice.printed(output, "ugf") == pytest.approx(ugf, rel=0.2, abs=0)
    assert spice.printed(output, "cinp") == pytest.approx(amp["c_in"], rel=0.2, abs=0)
    for group in ("tail", "load", "sink"):
        assert spice.printed(output, f"i_{group}") == pytest.approx(sized["currents_tt"][group], rel=0.1, abs=0)

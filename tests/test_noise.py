import math

import pytest

from odelta import noise, spice, tables
from odelta.cli import main
from odelta.noise import Group, NoiseError

from kit import kit_deck, tables_folder

K_B = 1.380649e-23



def amplitude(terms, term=None):
    return math.sqrt(noise.total(terms) if term is None else terms[term])


def reset(temp, c_rest=0.0):
    terms = noise.capacitive(0.5e-12, c_rest, 0.0, 1.99e-6, 2e-6, temp, 0.0, 0.0, 1e6)
    return amplitude(terms, "reset")


# HAND CALCULATIONS
def test_resistive_feedback_alone():
    assert amplitude(noise.resistive(4e6, 0.0, 0.0, 1e4, 27)) == pytest.approx(45.5e-15, rel=2e-3, abs=0)


def test_reset_charge():
    assert reset(27) == pytest.approx(32.3e-15, rel=3e-3, abs=0)
    assert reset(125) == pytest.approx(37.3e-15, rel=3e-3, abs=0)
    assert reset(125, 0.1e-12) == pytest.approx(40.8e-15, rel=3e-3, abs=0)


def test_capacitive_eq11_before_aliasing():
    terms = noise.capacitive(0.5e-12, 0.1e-12, 0.0, 1.99e-6, 2e-6, 27, (10e-9) ** 2, 0.0, 1e6)
    assert amplitude(terms, "amplifier") == pytest.approx(1.51e-15, rel=3e-3, abs=0)


def test_aliasing_of_a_wide_loop_is_its_noise_bandwidth_over_half_the_rate():
    # 1 MHz closed loop sampled at 500 kHz: pi f_cl T_s in power, 2.5 in amplitude
    assert noise.aliasing(1e6, 2e-6, 1e4) == pytest.approx(math.pi * 2, rel=1e-3, abs=0)
    assert noise.aliasing(1e3, 2e-6, 1e2) == pytest.approx(1.0, rel=1e-2, abs=0)


def test_common_gate():
    terms = noise.common_gate(1e6, (20e-15) ** 2, 27)
    assert terms["load resistors"] == pytest.approx(2 * K_B * 300.15 / 1e6, rel=1e-9, abs=0)
    assert terms["bias devices"] == pytest.approx((20e-15) ** 2 / 2, rel=1e-9, abs=0)


def test_dropping_the_input_capacitance_changes_the_result_by_its_ratio():
    args = dict(c_p=0.0, t_int=1.99e-6, period=2e-6, temp=27, v_white2=(30e-9) ** 2, v_flicker2=(20e-9) ** 2,
                f_cl=1e6)
    kept = noise.capacitive(0.5e-12, 0.25e-12, **args)
    dropped = noise.capacitive(0.5e-12, 0.0, **args)
    assert kept["amplifier"] / dropped["amplifier"] == pytest.approx(1.5 ** 2, rel=1e-9, abs=0)
    assert kept["aliasing"] / dropped["aliasing"] == pytest.approx(1.5 ** 2, rel=1e-9, abs=0)
    assert kept["reset"] / dropped["reset"] == pytest.approx(1.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0.1e-12, 0.3e-12), (0.3e-12, 0.1e-12)])
def test_unequal_input_capacitance_ranks_the_same_in_both_orders(order):
    results = {c: noise.total(noise.capacitive(0.5e-12, c, 0.0, 1.99e-6, 2e-6, 125, 1e-15, 0.0, 1e6))
               for c in order}
    assert min(results, key=results.get) == 0.1e-12


@pytest.mark.parametrize("order", [("sink", "load"), ("load", "sink")])
def test_dominant_group_in_both_orders(order):
    values = {"sink": (3e-16, 1e-16), "load": (2e-16, 1e-16)}
    parts = {name: values[name] for name in order}
    assert noise.dominant(parts) == ("sink", pytest.approx(4e-16, rel=1e-9, abs=0))


# INPUT LIMITS
@pytest.mark.parametrize("call, message", [
    (lambda: noise.capacitive(0.0, 0, 0, 1.99e-6, 2e-6, 27, 0, 0, 1e6), "c_f must be positive"),
    (lambda: noise.capacitive(-1e-15, 0, 0, 1.99e-6, 2e-6, 27, 0, 0, 1e6), "c_f must be positive"),
    (lambda: noise.capacitive(0.5e-12, -1e-15, 0, 1.99e-6, 2e-6, 27, 0, 0, 1e6), "c_in must not be negative"),
    (lambda: noise.capacitive(0.5e-12, 0, 0, 0.0, 2e-6, 27, 0, 0, 1e6), "t_int must be positive"),
    (lambda: noise.capacitive(0.5e-12, 0, 0, 1.99e-6, 0.0, 27, 0, 0, 1e6), "period must be positive"),
    (lambda: noise.capacitive(0.5e-12, 0, 0, 2.01e-6, 2e-6, 27, 0, 0, 1e6), "longer than the period"),
    (lambda: noise.capacitive(0.5e-12, 0, 0, 1.99e-6, 2e-6, -274, 0, 0, 1e6), "below absolute zero"),
    (lambda: noise.capacitive(0.5e-12, 0, 0, 1.99e-6, 2e-6, 27, 0, 0, 1e6, lag=1.99e-6), "lag"),
    (lambda: noise.resistive(0.0, 0, 0, 1e4, 27), "r_f must be positive"),
    (lambda: noise.common_gate(-1.0, 0, 27), "r_d must be positive"),
])
def test_a_value_just_past_each_limit_fails(call, message):
    with pytest.raises(NoiseError, match=message):
        call()


def test_values_just_inside_the_limits_pass():
    assert noise.total(noise.capacitive(1e-18, 0, 0, 2e-6, 2e-6, -273.1, 0, 0, 1e6)) > 0
    assert noise.total(noise.resistive(1e-3, 0, 0, 1e4, -273.1)) > 0


# COMMAND
def test_command_prints_the_three_styles(capsys):
    assert main(["noise", "--temp", "125", "--cin", "0.1e-12"]) == 0
    out = capsys.readouterr().out
    assert "common gate" in out and "resistive" in out and "capacitive" in out
    row = next(line for line in out.splitlines() if line.startswith("reset"))
    assert float(row.split()[-1]) == pytest.approx(40.8, abs=0.1)


@pytest.mark.parametrize("option", [["--cf", "0"], ["--rf", "-1"], ["--temp", "-274"], ["--period", "0"]])
def test_command_fails_on_bad_input(capsys, option):
    assert main(["noise"] + option) == 1
    assert "odelta:" in capsys.readouterr().err


def test_folded_cascode_needs_its_tables(tmp_path):
    groups = {"input": Group("pfet_01v8_lvt", 1.0, 20, 0.7e-6, 0.3),
              "sink": Group("nfet_01v8_lvt", 4.0, 12, 1.0e-6, 0.25),
              "load": Group("pfet_01v8_lvt", 4.0, 12, 0.3e-6, 0.25)}
    with pytest.raises(tables.TableError, match=f"no table {tmp_path}/pfet_01v8_lvt.npz"):
        noise.folded_cascode(groups, "tt", 27, 1e4, tmp_path)


def test_folded_cascode_refers_each_group_through_the_input_gm():
    groups = {"input": Group("pfet_01v8_lvt", 1.0, 20, 0.7e-6, 0.3),
              "sink": Group("nfet_01v8_lvt", 4.0, 12, 1.0e-6, 0.25),
              "load": Group("pfet_01v8_lvt", 4.0, 12, 0.3e-6, 0.25),
              "tail": Group("pfet_01v8_lvt", 4.0, 12, 1.4e-6, 0.25)}
    parts, gm_in = noise.folded_cascode(groups, "tt", 27, 1e4, tables_folder())
    assert gm_in == pytest.approx(20 * 0.7e-6, rel=1e-9, abs=0)
    nfet = tables.load("nfet_01v8_lvt", tables_folder())
    point = {"corner": "tt", "temp": 27, "l": 4.0, "vds": 0.25, "gm_id": 12}
    scale = 1.0e-6 / nfet.lookup("id", **point)
    assert parts["sink"][0] == pytest.approx(2 * nfet.lookup("sth", **point) * scale / gm_in ** 2, rel=1e-9, abs=0)
    assert parts["tail"] == (0.0, 0.0)


# SECOND SIMULATIONS

def xhigh_resistance(folder, w, l, volts):
    body = "\n".join([f"va a 0 {volts}", f"x1 a 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}",
                      ".control", "op", f"let rx = {volts} / abs(va#branch)", "print rx", ".endc"])
    return spice.printed(spice.run(kit_deck("res_xhigh_po resistance", body), folder, "resistance"), "rx")


def noisy_xhigh(name, a, b, w, l, r):
    """res_xhigh_po with its body's thermal noise added back: ngspice gives the body, whose value
    depends on its own voltage, no noise. The added resistor's current is cancelled by a
    noiseless negative conductance, so only its noise remains."""
    return "\n".join([f"x{name} {a} {b} 0 sky130_fd_pr__res_xhigh_po w={w} l={l}",
                      f"rn{name} {a} {b} {r}", f"gn{name} {a} {b} {a} {b} {-1 / r}"])


def test_xhigh_body_is_noiseless_in_ngspice(tmp_path):
    r = xhigh_resistance(tmp_path, 1, 50, 0.05)
    body = "\n".join(["vd a 0 0.05 ac 1", "hs out 0 vd 1", "x1 a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=50",
                      ".control", "noise v(out) vd lin 1 1e4 1e4", "setplot noise1",
                      "let out = onoise_spectrum", "print out", ".endc"])
    simulated = spice.printed(spice.run(kit_deck("res_xhigh_po noise", body), tmp_path), "out")
    assert simulated < 0.1 * math.sqrt(4 * K_B * 300.15 / r)


def test_common_gate_tia_against_noise_analysis(tmp_path):
    nfet = tables.load("nfet_01v8_lvt", tables_folder())
    w, l, freq = 1, 50, 1e4
    r_d = xhigh_resistance(tmp_path, w, l, 0.05)
    lines = ["vdd vdd 0 1.8", "vcg gcg 0 1.0", "vbn gbn 0 0.45", "iin srcn srcp dc 0 ac 1"]
    for side in "pn":
        lines += [noisy_xhigh(f"rd{side}", "vdd", f"out{side}", w, l, r_d),
                  f"xcg{side} out{side} gcg src{side} 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
                  f"xb{side} src{side} gbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4"]
    lines += [".control", "set num_threads=1", "op", "print v(srcp)",
              "let idb = abs(@m.xbp.msky130_fd_pr__nfet_01v8_lvt[id])", "print idb",
              f"noise v(outp,outn) iin lin 1 {freq} {freq}", "setplot noise1", "let tia = inoise_spectrum",
              "print tia", ".endc"]
    output = spice.run(kit_deck("common-gate TIA", "\n".join(lines)), tmp_path)
    point = {"corner": "tt", "temp": 27, "l": 4, "vds": spice.printed(output, "v(srcp)"), "vgs": 0.45}
    bias = Group("nfet_01v8_lvt", 4, nfet.lookup("gm_id", **point), spice.printed(output, "idb"), point["vds"])
    _, white, flicker = noise.drain_noise(bias, nfet, "tt", 27, freq)
    s_bias = white + flicker
    predicted = amplitude(noise.common_gate(r_d, s_bias, 27))
    assert predicted == pytest.approx(spice.printed(output, "tia"), rel=0.1, abs=0)


def test_resistive_feedback_tia_against_noise_analysis(tmp_path):
    nfet = tables.load("nfet_01v8_lvt", tables_folder())
    pfet = tables.load("pfet_01v8_lvt", tables_folder())
    # Eq. 4 assumes a high loop gain: gm R_F near 170 here, so the equation holds within 1 %
    w, l, freq, vbp = 1, 470, 1e4, 1.2
    r_f = xhigh_resistance(tmp_path, w, l, 0.05)
    lines = ["vdd vdd 0 1.8", f"vbp gbp 0 {vbp}", "iin in ip dc 0 ac 1"]
    for side in "pn":
        lines += [f"xa{side} d{side} i{side} 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5",
                  f"xl{side} d{side} gbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35",
                  noisy_xhigh(f"rf{side}", f"d{side}", f"i{side}", w, l, r_f)]
    lines += [".control", "set num_threads=1", "op", "print v(dp)",
              "let idp = abs(@m.xap.msky130_fd_pr__nfet_01v8_lvt[id])", "print idp",
              f"noise v(dn,dp) iin lin 1 {freq} {freq}", "setplot noise1", "let tia = inoise_spectrum",
              "print tia", ".endc"]
    output = spice.run(kit_deck("resistive-feedback TIA", "\n".join(lines)), tmp_path)
    drain = spice.printed(output, "v(dp)")
    current = spice.printed(output, "idp")
    amp = {"corner": "tt", "temp": 27, "l": 0.5, "vds": drain, "vgs": drain}
    load = {"corner": "tt", "temp": 27, "l": 0.35, "vds": 1.8 - drain, "vgs": 1.8 - vbp}
    groups = {"input": Group("nfet_01v8_lvt", 0.5, nfet.lookup("gm_id", **amp), current, drain),
              "load": Group("pfet_01v8_lvt", 0.35, pfet.lookup("gm_id", **load), current, 1.8 - drain)}
    parts, gm = noise.amplifier_noise(groups, "tt", 27, freq, tables_folder())
    v_n2 = sum(white + flicker for white, flicker in parts.values())
    terms = noise.resistive(r_f, nfet.lookup("cgg", **amp), v_n2, freq, 27)
    assert amplitude(terms) == pytest.approx(spice.printed(output, "tia"), rel=0.1, abs=0)
    # both terms matter at this point, and the loop gain is high
    assert 0.2 < terms["amplifier"] / terms["feedback resistors"] < 5
    assert gm * r_f > 100

import importlib.util
import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from odelta import noise as equations, spice

from kit import corner_header, kit_deck, run_bench_script

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "build" / "tia" / "design.json"
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

K_B = 1.380649e-23
T_INT, PERIOD = 1.99e-6, 2e-6


# FOLDING AND REFERRAL
def test_white_floor_folds_as_the_hand_calculation():
    # 1 MHz of single-pole bandwidth sampled at 500 kHz: x = 4 pi, so the fold is pi f_cl T_s
    hand = math.pi * 1e6 * PERIOD
    assert bench.aliasing(1e6, PERIOD, 1e4) == pytest.approx(hand, rel=0.02, abs=0)
    # 100 nV/rtHz white through a noise gain of 1.03, node 0.5 pF on C_F 0.45 pF, gain 2T/C_F with no
    # lag, flicker 0; the node must not enter the amplifier's part
    c_f, node, noise_gain = 0.45e-12, 0.5e-12, 1.03
    gain = 2 * T_INT / c_f
    amplifier, _ = bench.referred(1e-14, 0.0, 1e6, noise_gain, node, gain, c_f, 27, T_INT, PERIOD)
    sinc = math.sin(math.pi * 1e4 * T_INT) / (math.pi * 1e4 * T_INT)
    by_hand = 1e-14 * hand * noise_gain ** 2 / (gain * sinc) ** 2
    assert amplifier == pytest.approx(by_hand, rel=0.02, abs=0)


@pytest.mark.parametrize("temp, fa", [(27, 32.37), (125, 37.28)])
def test_reset_charge_as_the_hand_calculation(temp, fa):
    # node 0.5 pF, C_F 0.5 pF, no lag: i^2 = kT node T_s / T^2 over sinc^2, so a lost kT or a
    # factor 2 shows
    c_f = node = 0.5e-12
    _, reset = bench.referred(0.0, 0.0, 1e6, 1.0, node, 2 * T_INT / c_f, c_f, temp, T_INT, PERIOD)
    assert math.sqrt(reset) * 1e15 == pytest.approx(fa, rel=0.02, abs=0)


@pytest.mark.parametrize("temp", [27, 125])
def test_referral_against_the_noise_equations(temp):
    # the equations put the amplifier's noise in front of the whole node, so their noise gain is node/C_F
    c_f, c_in, c_p, lag = 0.46e-12, 14e-15, 12e-15, 0.18e-6
    node = c_f + c_in + c_p
    gain = 2 * (T_INT - lag) / c_f
    amplifier, reset = bench.referred(1.5e-14, 5e-11, 1.2e6, node / c_f, node, gain, c_f, temp, T_INT, PERIOD)
    terms = equations.capacitive(c_f, c_in, c_p, T_INT, PERIOD, temp, 1.5e-14, 5e-11 / 1e4, 1.2e6, 1e4, lag)
    assert amplifier == pytest.approx(terms["amplifier"] + terms["aliasing"], rel=1e-9, abs=0)
    assert reset == pytest.approx(terms["reset"], rel=1e-9, abs=0)


def test_transfer_between_two_points():
    # a slope of -1 on log scales: 2.0 at 8 kHz and 1.6 at 12.5 kHz give 1.6 x 1.25 = 2.0 x 0.8 at 10 kHz
    points = [(8e3, 2.0), (12.5e3, 2.0 * 8e3 / 12.5e3)]
    assert bench.transfer(points) == pytest.approx(1.6, rel=1e-9, abs=0)
    with pytest.raises(bench.NoiseError, match="does not span"):
        bench.transfer([(1e3, 1.0), (5e3, 1.0)])
    with pytest.raises(bench.NoiseError, match="zero or less"):
        bench.transfer([(5e3, 1.0), (2e4, 0.0)])


# JUDGING
STATE = {"outp": 0.6, "outn": 0.6, "inp": 0.35, "inn": 0.35, "xdut.cmfb": 0.5}


@pytest.mark.parametrize("order", [("outp", "inn"), ("inn", "outp")])
def test_operating_point_error_is_the_largest(order):
    op = dict(STATE)
    op[order[0]] += 4e-3
    op[order[1]] -= 7e-3
    # the CMFB node is not held, so 50 mV there moves nothing
    op["xdut.cmfb"] += 0.05
    assert bench.op_error_mv(op, STATE) == pytest.approx(7.0, rel=1e-9, abs=0)
    with pytest.raises(bench.NoiseError, match="inn"):
        bench.op_error_mv({k: v for k, v in op.items() if k != "inn"}, STATE)


@pytest.mark.parametrize("error_mv, errors, fails", [
    (9.9, 0.0, False), (10.1, 0.0, True),
    (1.0, 2.9, False), (1.0, -2.9, False), (1.0, 3.1, True), (1.0, -3.1, True),
])
def test_judging_at_its_limits(error_mv, errors, fails):
    total, tran_error = 58e-15, 7e-15
    failed = bench.failures(error_mv, total + errors * tran_error, tran_error, total)
    assert bool(failed) == fails, failed


@pytest.mark.parametrize("error_mv, tran, tran_error", [
    (math.nan, 58e-15, 7e-15), (1.0, math.nan, 7e-15), (1.0, 58e-15, 0.0), (1.0, 58e-15, math.nan),
    (1.0, 58e-15, math.inf),
])
def test_judging_fails_on_a_missing_figure(error_mv, tran, tran_error):
    assert bench.failures(error_mv, tran, tran_error, 58e-15)


# FIT AND BANDWIDTH
FREQS = [10 ** (k / 20) for k in range(20, 161)]


def test_fit_recovers_white_and_flicker():
    points = [(f, 1e-14 + 5e-11 / f) for f in FREQS]
    white, flicker = bench.fit(points)
    assert white == pytest.approx(1e-14, rel=1e-6, abs=0)
    assert flicker == pytest.approx(5e-11, rel=1e-6, abs=0)


@pytest.mark.parametrize("points, reason", [
    ([(f, 1e-14) for f in (200, 300)], "fewer than three"),
    ([(f, 0.0) for f in (200, 300, 400)], "zero or less"),
    ([(f, 1e-14 * f / 1e3) for f in (200, 300, 400, 1e4)], "negative"),
])
def test_fit_refuses_bad_spectra(points, reason):
    with pytest.raises(bench.NoiseError, match=reason):
        bench.fit(points)


def test_bandwidth_of_a_single_pole():
    points = [(f, 2.0 / math.hypot(1, f / 1.2e6)) for f in FREQS]
    assert bench.bandwidth(points) == pytest.approx(1.2e6, rel=0.01, abs=0)
    with pytest.raises(bench.NoiseError, match="never falls"):
        bench.bandwidth([(f, 2.0) for f in FREQS])


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(bench.NoiseError, match="no output"):
        bench.read_columns(tmp_path / "absent", 2)
    for name, text in {"word": "1e3 2e-7\n2e3 x\n", "short": "1e3 2e-7\n2e3\n", "nan": "1e3 2e-7\n2e3 nan\n",
                       "unsorted": "2e3 2e-7\n1e3 2e-7\n", "empty": ""}.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(bench.NoiseError):
            bench.read_columns(tmp_path / name, 2)


def test_script_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0


# PERIODOGRAM
def synthetic(seed, white, flicker):
    """256 period outputs whose one-sided density is white + flicker/f, cut from a longer record so
    that 1/f power below the first bin leaks in as it would on the bench."""
    import numpy as np
    n, over, fs = 256, 8, 1 / PERIOD
    f = np.fft.rfftfreq(n * over, 1 / fs)
    shape = np.sqrt((white + flicker / np.maximum(f, f[1])) * fs / 2)
    shape[0] = 0.0
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(n * over)) * shape
    return list(np.fft.irfft(spectrum, n * over)[:n])


SEED_MISS = ("the fit reads low on this record and its error, taken at the fitted model, is too small; over "
             "200 records the 1/f cases fall beyond three errors 1.5 % to 3.5 % of the time")
FIT_CASES = [pytest.param(seed, white, flicker, id=f"{seed}-{white:g}-{flicker:g}", marks=marks)
             for white, flicker in ((1e-10, 0.0), (1e-10, 5e-7), (2e-11, 1e-6)) for seed in (1, 2, 3)
             for marks in [pytest.mark.xfail(strict=True, reason=f"odelta:miss:periodogram_fit_seed1_"
                                             f"{'white_and_flicker' if white == 1e-10 else 'flicker'}: {SEED_MISS}")
                           if seed == 1 and flicker else []]]


@pytest.mark.parametrize("seed, white, flicker", FIT_CASES)
def test_periodogram_fit_reads_the_density_within_three_errors(seed, white, flicker):
    density, error = bench.whittle(bench.periodogram(synthetic(seed, white, flicker), PERIOD))
    truth = white + flicker / 1e4
    assert abs(density - truth) < 3 * error
    assert error < 0.5 * truth


def test_periodogram_of_a_wrong_length_fails():
    with pytest.raises(bench.NoiseError, match="not 256"):
        bench.periodogram([0.0] * 255, PERIOD)


def test_record_that_ends_early_fails():
    rows = [(k * 1e-7, 0.0) for k in range(100)]
    with pytest.raises(bench.NoiseError, match="ends before"):
        bench.samples(rows, 100e-9, PERIOD)


# the amplifier has no gain while the reset switches conduct, so that no charge crosses them as
# they open
RESET_STAND_IN = """.subckt tia vdd vss inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 trim[4] trim[3] trim[2] trim[1] trim[0]
* test stand-in with ideal elements; never a signed-off block
.model swm sw vt=0.9 vh=0 ron=100 roff=1e14
rib ibias vss 1meg
ccm cmfb vss 1p
c0p inp xn {c_f}
c0n inn xp {c_f}
cxp inp vss {c_x}
cxn inn vss {c_x}
srp inp rsp rst vss swm
srn inn rsn rst vss swm
rdp rsp vcmi 1t
rdn rsn vcmi 1t
bxn xn 0 v = v(vcmo) - 1e4 * max(0, 1 - v(rst, vss) / 0.9) * (v(nz_ip) - v(nz_in))
bxp xp 0 v = v(vcmo) + 1e4 * max(0, 1 - v(rst, vss) / 0.9) * (v(nz_ip) - v(nz_in))
rzp nz_ip inp 1t
rzn nz_in inn 1t
eop outp 0 xp 0 1
eon outn 0 xn 0 1
.ends tia
"""


# KIT RESISTORS
POLY_CELL = """.subckt pair a t
XRa a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=26.5
XRt t 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=26.5
.ends pair
"""


def test_poly_resistor_noise_is_added_back_as_4kt_over_r(tmp_path):
    # at 125 C: the edited resistor's .noise against 4kTR, with R from the bench's own DC run of a
    # lone copy; the unedited copy shows that ngspice gives the kit's body almost none
    temp = 125
    (tmp_path / "header.spice").write_text(kit_deck("header", "", "tt", temp).replace(".end\n", ""))
    ohms = bench.poly_ohms(tmp_path / "header.spice", POLY_CELL, tmp_path)
    size = "sky130_fd_pr__res_xhigh_po_0p35 l=26.5"
    edited = bench.with_poly_noise(POLY_CELL, ohms).replace(".subckt pair a t", ".subckt edited a t")
    body = "\n".join([POLY_CELL, edited, "xp a t pair", "xe a2 t2 edited", "vin in 0 dc 0 ac 1", "ca in a 1f",
                      "ca2 in a2 1f", "vt t 0 dc 0.1", ".control", "set num_threads=1", "op",
                      "let ohms = -0.1 / i(vt)", "print ohms", "noise v(a2) vin lin 1 1k 1k", "setplot noise1",
                      "let edited = onoise_spectrum", "print edited", "setplot const", "noise v(a) vin lin 1 1k 1k",
                      "setplot noise2", "let plain = onoise_spectrum", "print plain", ".endc"])
    log = spice.run(kit_deck("poly noise", body, "tt", temp), tmp_path)
    assert ohms[size] == pytest.approx(spice.printed(log, "ohms"), rel=1e-6)
    hand = math.sqrt(4 * K_B * (temp + 273.15) * spice.printed(log, "ohms"))
    assert spice.printed(log, "edited") == pytest.approx(hand, rel=0.02, abs=0)
    # the kit's contact end keeps a little noise, 3 % of the amplitude at 26.5 um
    assert spice.printed(log, "plain") < 0.05 * hand


@pytest.mark.parametrize("line, message", [
    ("XR1 a b 0 sky130_fd_pr__res_generic_po w=0.33 l=10", "no thermal noise model"),
    ("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35", "without its length l"),
    ("XR1 a sky130_fd_pr__res_xhigh_po_0p35 l=10", "cannot read the terminals"),
])
def test_poly_resistor_that_cannot_be_read_fails(line, message):
    with pytest.raises(bench.NoiseError, match=message):
        bench.poly_resistors(line)


def test_poly_resistor_without_a_value_fails():
    with pytest.raises(bench.NoiseError, match="reads 0 ohm"):
        bench.with_poly_noise("XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p35 l=10\n",
                              {"sky130_fd_pr__res_xhigh_po_0p35 l=10": 0.0})


def test_netlist_without_poly_resistors_is_unchanged():
    text = "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nC1 a b 1p\n"
    assert bench.poly_resistors(text) == [] and bench.with_poly_noise(text, {}) == text


@pytest.mark.parametrize("c_x", [0.0, 0.3e-12])
def test_reset_sources_alone_give_kt_over_the_node(tmp_path, c_x):
    # per-side variance of the period outputs against kT (C_F + C_IN + C_P)/C_F^2, within three
    # times the scatter of a variance over 256 samples
    c_f, temp = 0.5e-12, 27
    cell = RESET_STAND_IN.replace("{c_f}", f"{c_f:g}").replace("{c_x}", f"{max(c_x, 1e-18):g}")
    (tmp_path / "cells.spice").write_text(cell)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n.temp 27\n")
    deck = bench.tran_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0, 0.5, 0.0, 0.0, c_f + c_x, temp, 21)
    spice.run(deck, tmp_path, "tran", init=spice.KIT_INIT)
    rows = [(r[0], r[1]) for r in bench.read_columns(tmp_path / "record", 2, first=None)]
    values = bench.samples(rows, 100e-9, PERIOD)
    mean = sum(values) / len(values)
    per_side = sum((v - mean) ** 2 for v in values) / (len(values) - 1) / 2
    hand = K_B * (temp + 273.15) * (c_f + c_x) / c_f ** 2
    assert per_side == pytest.approx(hand, rel=3 * math.sqrt(2 / 256), abs=0)


def test_reset_switches_are_found_or_refused():
    text = (".subckt tia inp inn vcmi rst vss\nXMRinp_f0 inp rst vcmi vss nfet w=2 l=0.25\n"
            "XMRinn_f0 inn rst vcmi vss nfet w=2 l=0.25\n.ends tia\n")
    edited = bench.reset_probed(text)
    assert "XMRinp_f0 inp rst rsp vss" in edited and "XMRinn_f0 inn rst rsn vss" in edited
    with pytest.raises(bench.NoiseError, match="no reset switch"):
        bench.reset_probed(text.replace("XMRinn_f0 inn rst vcmi", "XMRinn_f0 inn rst vcmo"))


# STATE AND NODESET
def test_state_deck_reads_and_the_amplifier_deck_holds_every_net_of_the_amplifier():
    text = (".subckt ota vdd outn vss outp inp inn ibias cmfb\nXM1 outp inp tail vss nfet_test w=1 l=1\n"
            "XR1 tail deg vss res_test l=10\nXR2 deg 0 vss res_test l=10\n.ends ota\n"
            ".subckt tia vdd vss inp inn outp outn ibias\nXB vdd outn vss outp inp inn ibias cm ota\n"
            "XS cm vdd vss sw\n.ends tia\n")
    nodes = bench.state_nodes(text)
    assert nodes == (*bench.loop.STATE, "xdut.cm", "xdut.xb.tail", "xdut.xb.deg")
    deck = bench.state_deck("header.spice", "cells.spice", nodes)
    assert [int(k) for k in re.findall(r"^meas tran st(\d+) find v\(xdut\.xb\.\w+\) at = \$&ts1$", deck, re.M)] \
        == [len(nodes) - 2, len(nodes) - 1]
    state = dict(zip(nodes, (0.6, 0.6, 0.35, 0.35, 0.55, 0.5, 0.2, 0.1)))
    deck = bench.amp_deck("header.spice", "cells.spice", 12, state, {"vcmi": 0.35, "vcmo": 0.6})
    nodeset = dict(re.findall(r"v\((\S+?)\)=(\S+)", re.search(r"^\.nodeset (.*)$", deck, re.M).group(1)))
    assert set(nodeset) == set(nodes) and float(nodeset["xdut.xb.deg"]) == 0.1


# THE SIZED SCHEMATIC AT TT
@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_tt")
    code, out = run_bench_script(bench.main, folder, DESIGN)
    assert code == 0, folder
    return folder, out


def figure(text, name):
    return float(re.search(rf"^{name} = (\S+)$", text, re.M).group(1))


def sizer_at_tt(out):
    from odelta import sizing
    design = json.loads(DESIGN.read_text())
    return sizing.c_f(round(figure(out, "trim_code")), "nom"), design["amplifier"]["tt"]


def test_reset_part_against_the_noise_equations(at_tt):
    # the sizer's C_F at the bench's code, its C_IN, C_P and lag; its node is 30 fF larger than the
    # bench's (test below), which puts the equations 2 % high
    _, out = at_tt
    c_f, amp = sizer_at_tt(out)
    terms = equations.capacitive(c_f, amp["c_in"], amp["c_p"], T_INT, PERIOD, 27, 0.0, 0.0,
                                 figure(out, "f_cl_hz"), 1e4, amp["lag"])
    assert figure(out, "reset_fa") == pytest.approx(math.sqrt(terms["reset"]) * 1e15, rel=0.05, abs=0)
    parts = math.hypot(figure(out, "amplifier_fa"), figure(out, "reset_fa"))
    assert figure(out, "in_10k_fa") == pytest.approx(parts, rel=1e-3, abs=0)


def test_referral_against_the_static_integrator(at_tt):
    # the bench's circuit held in the integration phase with no clock: its own .noise output spectrum,
    # fitted and folded, against the density referred to the probe and multiplied by the probe's transfer
    folder, out = at_tt
    deck = (folder / "amp.sp").read_text()
    deck = deck[:deck.index("\nop\n") + 1] + ("noise v(outp, outn) vnz dec 20 10 100meg\nsetplot noise1\n"
                                        "wrdata output_noise onoise_spectrum\n.endc\n.end\n")
    spice.run(deck, folder / "static_output", init=spice.KIT_INIT)
    spectrum = bench.read_columns(folder / "static_output" / "output_noise", 2)
    white, flicker = bench.fit([(f, s * s) for f, s, *_ in spectrum])
    c_f, node = figure(out, "c_f_ff") * 1e-15, figure(out, "node_ff") * 1e-15
    gain = 10 ** (figure(out, "gain_db") / 20)
    amplifier, _ = bench.referred(white, flicker, figure(out, "f_cl_hz"), 1.0, node, gain, c_f, 27, T_INT, PERIOD)
    assert figure(out, "amplifier_fa") == pytest.approx(math.sqrt(amplifier) * 1e15, rel=0.01, abs=0)


def test_cf_against_the_sizer(at_tt):
    _, out = at_tt
    c_f, _ = sizer_at_tt(out)
    assert figure(out, "c_f_ff") * 1e-15 == pytest.approx(c_f, rel=0.05, abs=0)


def test_pair_gates_against_the_sizer(at_tt):
    # the node deck with a zero-volt source in front of each side's pair gates
    folder, out = at_tt
    _, amp = sizer_at_tt(out)
    deck = (folder / "node.sp").read_text().replace("cells_reset.spice", "cells_tran.spice")
    deck = deck.replace("vrsp xdut.rsp", "vgp xdut.nz_ip inp dc 0\nvgn xdut.nz_in inn dc 0\nvrsp xdut.rsp")
    deck = deck.replace("print cnp cnn", f"let cg = abs(imag(i(vgp))) / (2 * pi * {bench.C_PROBE_HZ:g})\nprint cnp cg")
    log = spice.run(deck, folder / "pair_gates", init=spice.KIT_INIT)
    assert spice.printed(log, "cnp") * 1e15 == pytest.approx(figure(out, "node_ff"), rel=1e-3, abs=0)
    assert spice.printed(log, "cg") == pytest.approx(amp["c_in"], rel=0.2, abs=0)


NODE_MISS = ("odelta:miss:node_against_the_sizer: the sizer counts the extracted C_F bank's input load at code 31 "
             "and 10 fF of wiring, which the schematic does not carry")


@pytest.mark.xfail(strict=True, reason=NODE_MISS)
def test_node_less_cf_against_the_sizer(at_tt):
    _, out = at_tt
    _, amp = sizer_at_tt(out)
    rest = (figure(out, "node_ff") - figure(out, "c_f_ff")) * 1e-15
    assert rest == pytest.approx(amp["c_in"] + amp["c_p"], rel=0.2, abs=0)


@pytest.mark.xfail(strict=True, reason="odelta:miss:reset_noise_against_kt_over_c: the kit's on switch "
                                       "gives 27 % more integrated noise than kT/C")
def test_reset_source_against_integrated_noise_of_the_reset_phase(at_tt):
    # the differential noise of the two input nodes, integrated over the reset-phase network, is 2kT/C
    folder, out = at_tt
    deck = (folder / "node.sp").read_text()
    deck = deck[:deck.index("ac lin 1")] + ("noise v(inp, inn) vrsp dec 20 1k 100g\nsetplot noise2\n"
                                            "print onoise_total\n.endc\n.end\n")
    log = spice.run(deck, folder / "reset_noise", init=spice.KIT_INIT)
    sigma = spice.printed(log, "onoise_total")
    node = 2 * K_B * 300.15 / sigma ** 2
    assert node == pytest.approx(figure(out, "node_ff") * 1e-15, rel=0.05, abs=0)


def test_static_case_trnoise_against_noise(at_tt):
    # the amplifier with 10 Mohm (noiseless) in the DC path across each C_F and no clock: the input-referred
    # density of a transient driven by the bench's trnoise sources, against .noise, at 10 kHz
    import numpy as np
    folder, out = at_tt
    white = (figure(out, "white_nv") * 1e-9) ** 2
    flicker = (figure(out, "flicker_10k_nv") * 1e-9) ** 2 * 1e4
    deck = (folder / "amp.sp").read_text()
    deck = deck[:deck.index(".control")]
    deck = deck.replace("vnz xdut.nz_ip inp dc 0 ac 1\n", "vnz xdut.nz_ip zp dc 0 ac 1\n")
    deck = deck.replace("vnzn xdut.nz_in inn dc 0\n", "")
    # resistors in place of the inductors: a transient cannot start on 1e15 H
    deck = deck.replace("ldfa dfa inp 1e+15", "rfa dfa inp 10meg noisy=0").replace("ldfb dfb inn 1e+15", "rfb dfb inn 10meg noisy=0")
    deck = deck.replace("lsv sv xdut.cmfb 1e+18", "rsv sv xdut.cmfb 1g")
    assert "1e+15" not in deck and "1e+18" not in deck
    sources = bench.amplifier_sources("p", "inp", white, flicker, node="zp") + bench.amplifier_sources("n", "inn", white, flicker)
    deck += "\n".join(sources) + "\n" + """.control
set num_threads=1
setseed 31
noise v(outp, outn) vnz lin 1 10k 10k
setplot noise1
let vn = inoise_spectrum
print vn
setplot const
ac dec 20 100 10meg
let h = v(outp) - v(outn)
wrdata static_h h
tran 0.2u 1.05m
let d = v(outp) - v(outn)
linearize d
wrdata static_record d
.endc
.end
"""
    log = spice.run(deck, folder / "static", init=spice.KIT_INIT)
    reference = spice.printed(log, "vn")
    h = np.loadtxt(folder / "static" / "static_h")
    record = np.loadtxt(folder / "static" / "static_record")
    t, y = record[:, 0], record[:, 1]
    keep = t >= 50e-6
    y = y[keep] - y[keep].mean()
    dt = t[1] - t[0]
    f = np.fft.rfftfreq(y.size, dt)[1:]
    power = 2 * np.abs(np.fft.rfft(y)[1:]) ** 2 * dt / y.size
    gain2 = np.interp(np.log(f), np.log(h[:, 0]), np.log(h[:, 1] ** 2 + h[:, 2] ** 2))
    band = (f >= 2e3) & (f <= 5e5)
    points = list(zip(f[band], power[band] / np.exp(gain2[band])))
    density, error = bench.whittle(points)
    assert math.sqrt(density) == pytest.approx(reference, rel=0.15, abs=0)


# THE SIZER AGAINST THE BENCH AT TT
def bench_parts(out):
    """The bench's reset part and the fixed and aliased parts of its amplifier term, fA/rtHz."""
    arg = math.pi * 1e4 * T_INT
    gain = 10 ** (figure(out, "gain_db") / 20) * math.sin(arg) / arg
    scale = figure(out, "noise_gain") / gain * 1e15
    white, flicker = (figure(out, "white_nv") * 1e-9) ** 2, (figure(out, "flicker_10k_nv") * 1e-9) ** 2
    return {"reset": figure(out, "reset_fa"), "fixed": math.sqrt(white + flicker) * scale,
            "aliased": math.sqrt(white * (bench.aliasing(figure(out, "f_cl_hz"), PERIOD, 1e4) - 1)) * scale}


def test_bench_parts_add_up_to_its_amplifier_term(at_tt):
    _, out = at_tt
    parts = bench_parts(out)
    assert math.hypot(parts["fixed"], parts["aliased"]) == pytest.approx(figure(out, "amplifier_fa"), rel=2e-3)


FIXED_MISS = ("odelta:miss:sizer_fixed_part_tt: the sizer's fixed part at tt reads 22.76 fA/rtHz against the "
              "bench's 15.40 (limit 20 %); its boosters give 54 % of the amplifier's noise power at 10 kHz at tt_low "
              "against the bench's 25 %")


@pytest.mark.parametrize("part", ["reset", pytest.param("fixed", marks=pytest.mark.xfail(strict=True, reason=FIXED_MISS)),
                                  "aliased"])
def test_noise_parts_at_tt_against_the_sizer(at_tt, part):
    _, out = at_tt
    sizer = json.loads(DESIGN.read_text())["amplifier"]["tt"]["noise_parts"][part]
    assert sizer == pytest.approx(bench_parts(out)[part], rel=0.2, abs=0)


# PER-DEVICE SPLIT AT FS_HOT
def split_main():
    """The noise bench's trim search and integration-phase deck, with ngspice's summary per device at
    10 kHz in place of the sweep; prints the summary."""
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder, loop = Path(os.environ["SIGNOFF_DIR"]), bench.loop
    nodes = bench.state_nodes(netlist.read_text())
    log = loop.ngspice(bench.state_deck(header, netlist, nodes), folder, "state")
    code = round(loop.printed(log, "trim_code"))
    state = {node: loop.printed(log, f"st{k}") for k, node in enumerate(nodes)}
    cells = folder / "cells_amp.spice"
    probed = loop.probed(netlist.read_text(), pins=("inp", "inn"), names=("nz_ip", "nz_in"))[0]
    cells.write_text(bench.with_poly_noise(probed, bench.poly_ohms(header, probed, folder)))
    deck = bench.amp_deck(header, cells, code, state, loop.gain_parts()[3])
    deck = deck[:deck.index("noise v(outp, outn)")] + ("noise v(outp, outn) vnz lin 1 10k 10k 1\nsetplot noise1\n"
                                                       "print all\n.endc\n.end\n")
    print(loop.ngspice(deck, folder, "split"))
    return 0


def device_split(log, groups):
    """Share of the output noise power of each amplifier group; the rest of the TIA is 'tia'. A kit poly
    resistor counts with its added-back 4kT/R (rXR..._nz) and its heads (xr....rend)."""
    found = re.findall(r"^onoise\.m\.xdut\.(\S+?)\.msky130_fd_pr__\w+ = (\S+)$", log, re.M)
    found += [(f"xa.xm{unit or head}", value) for unit, head, value in
              re.findall(r"^onoise_r\.xdut\.xa\.(?:rxr(\S+?)_nz|xr(\S+?)\.x\d+\.rend\d+) = (\S+)$", log, re.M)]
    power = {}
    for name, value in found:
        device = re.sub(r"_(f|u)\d+$", "", name)
        group = "tia"
        if device.startswith("xa.xm"):
            device = device[len("xa.xm"):]
            group = device if device in groups else device[:-1] if device[:-1] in groups else None
            if not group:
                raise ValueError(f"no group for {name}")
        power[group] = power.get(group, 0.0) + float(value) ** 2
    total = sum(power.values())
    if not total > 0:
        raise ValueError("no device noise in the summary")
    return {group: value / total for group, value in power.items()}


@pytest.fixture(scope="module")
def split_at_fs_hot(tmp_path_factory):
    folder = tmp_path_factory.mktemp("split_fs_hot")
    code, out = run_bench_script(split_main, folder, DESIGN, name="fs_hot",
                                 header=corner_header("fs", 125, 1.2, ("low", "low")))
    assert code == 0, folder
    return device_split(out, json.loads(DESIGN.read_text())["groups"])


def test_device_split_at_fs_hot_against_the_sizer(split_at_fs_hot):
    sizer = json.loads(DESIGN.read_text())["amplifier"]["fs_hot"]["noise_split"]
    largest = sorted(split_at_fs_hot, key=split_at_fs_hot.get, reverse=True)[:5]
    shown = ", ".join(f"{g} {100 * split_at_fs_hot[g]:.1f} % (sizer {100 * sizer.get(g, 0):.1f} %)" for g in largest)
    print(f"five largest at fs_hot: {shown}")
    for group in largest:
        assert sizer.get(group, 0.0) == pytest.approx(split_at_fs_hot[group], rel=0.3), shown


def test_device_split_reads_groups_and_sides():
    log = ("onoise.m.xdut.xa.xmsinka_f0.msky130_fd_pr__nfet_01v8_lvt = 3e-08\n"
           "onoise.m.xdut.xa.xmsinkb_f1.msky130_fd_pr__nfet_01v8_lvt = 4e-08\n"
           "onoise.m.xdut.xa.xmtail_f3.msky130_fd_pr__pfet_01v8_lvt = 0.0\n"
           "onoise.m.xdut.xmrinp_f0.msky130_fd_pr__nfet_01v8_lvt = 5e-08\n"
           "onoise.m.xdut.xa.xmsinka_f0.msky130_fd_pr__nfet_01v8_lvt.id = 9e-08\n")
    assert device_split(log, {"sink": {}, "tail": {}}) == pytest.approx({"sink": 0.5, "tail": 0.0, "tia": 0.5})
    log += ("onoise_r.xdut.xa.rxrsink_ra_u0_nz = 4e-08\nonoise_r.xdut.xa.rxrsink_ra_u0_nz_thermal = 4e-08\n"
            "onoise_r.xdut.xa.xrsink_rb_u0.x0.rend1 = 3e-08\nonoise_r.xdut.xa.rxrbias_r_u1_nz = 0.0\n")
    assert device_split(log, {"sink": {}, "tail": {}, "sink_r": {}, "bias_r": {}}) == pytest.approx(
        {"sink": 1 / 3, "tail": 0.0, "tia": 1 / 3, "sink_r": 1 / 3, "bias_r": 0.0})


@pytest.mark.parametrize("log, message", [
    ("onoise.m.xdut.xa.xmboostx_f0.msky130_fd_pr__nfet_01v8_lvt = 1e-08\n", "no group"),
    ("", "no device noise"),
])
def test_device_split_refuses_an_unknown_device_or_an_empty_summary(log, message):
    with pytest.raises(ValueError, match=message):
        device_split(log, {"sink": {}})

import json
import math
import re
from pathlib import Path

import pytest

from odelta import cells, netlist, sizing, spice
from odelta.spice import SpiceError

ROOT = Path(__file__).parents[1]
BENCHES = ROOT / "benches"
DESIGN = ROOT / "build" / "tia" / "design.json"
SPEC = ROOT / "specs" / "tia.toml"
T = 1.99e-6
PERIOD = 2e-6
TARGET_DB = 138.02
IQ = 0.1 / 7.962e6
LEVELS = [4, -3, 2, -1, 0, 1, -2, 3, -4]


# STAND-IN
def stand_in(c0, step=4e-15, sense=1, quad=0.0, cubic=0.0, idd=0.0, r_outp=0.0, r_outn=0.0, tau_cm=2e-6):
    """The tia's ports around an ideal integrator: C_F = c0 + code * step on each side, an output
    stage y = d + quad d^2 + cubic d^3 of the integrated difference d, a known supply current, and a
    control node cmfb that relaxes to 0.5 V with the time constant tau_cm (floating if it is 0)."""
    lines = [".subckt tia vdd vss inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 "
             "trim[4] trim[3] trim[2] trim[1] trim[0]",
             "* test stand-in with ideal elements; never a signed-off block",
             ".model swm sw vt=0.9 vh=0 ron=10 roff=1e12",
             "rib ibias vss 1meg", "ccm cmfb vss 1p",
             f"c0p inp xn {c0}", f"c0n inn xp {c0}"]
    for bit in range(5):
        c = step * 2 ** bit
        lines += [f"ct{bit}p inp a{bit}p {c}", f"st{bit}p a{bit}p xn trim[{bit}] vss swm",
                  f"ct{bit}n inn a{bit}n {c}", f"st{bit}n a{bit}n xp trim[{bit}] vss swm"]
    lines += ["srp inp vcmi rst vss swm", "srn inn vcmi rst vss swm",
              "bxn xn 0 v = v(vcmo) - 5e5 * (1 - v(rst, vss) / 1.8) * (v(inp) - v(inn))",
              "bxp xp 0 v = v(vcmo) + 5e5 * (1 - v(rst, vss) / 1.8) * (v(inp) - v(inn))"]
    d = f"({sense} * (v(xp) - v(xn)))"
    y = f"({d} + {quad} * {d} * {d} + {cubic} * {d} * {d} * {d})"
    lines += [f"bop op 0 v = v(vcmo) + 0.5 * {y}", f"bon on 0 v = v(vcmo) - 0.5 * {y}"]
    for side, r in (("p", r_outp), ("n", r_outn)):
        lines.append(f"ro{side} o{side} out{side} {r}" if r else f"vo{side} o{side} out{side} 0")
    if idd:
        lines.append(f"iload vdd vss {idd}")
    if tau_cm:
        lines += ["vstar star vss dc 0.5", f"rcm cmfb star {tau_cm / 1e-12}"]
    lines.append(".ends tia")
    return "\n".join(lines) + "\n"


def deck_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def run_deck(folder, name, cell, header=".param vdd=1.8\n.temp 27\n", text=None):
    title, body = (text or deck_text(name)).split("\n", 1)
    deck = f"{title}\n{header}{cell}{body}"
    return spice.run(deck, folder, name, init=spice.KIT_INIT)


def gain_db(c):
    return 20 * math.log10(2 * T / c)


def c_at(target_db):
    return 2 * T / 10 ** (target_db / 20)


# GAIN
def test_gain_reads_2t_over_cf(tmp_path):
    c0 = 400e-15
    out = run_deck(tmp_path, "gain", stand_in(c0))
    code = round(spice.printed(out, "trim_code"))
    hand = min(range(32), key=lambda k: abs(gain_db(c0 + k * 4e-15) - TARGET_DB))
    assert code == hand
    assert spice.printed(out, "gain_db") == pytest.approx(gain_db(c0 + code * 4e-15), abs=0.05)
    # an ideal reset carries nothing into the next period
    assert abs(spice.printed(out, "repeat_uv")) < 1.0


@pytest.mark.parametrize("fraction, nearer", [(0.3, 0), (0.7, 1)])
def test_search_takes_the_nearer_code_in_both_orders(tmp_path, fraction, nearer):
    # the target lies between codes 20 and 21, nearer the one or the other
    c0 = c_at(TARGET_DB) - (20 + fraction) * 4e-15
    out = run_deck(tmp_path, "gain", stand_in(c0))
    assert round(spice.printed(out, "trim_code")) == 20 + nearer


@pytest.mark.parametrize("c0, code", [(300e-15, 31), (560e-15, 0)])
def test_search_stops_at_the_ends_of_the_range(tmp_path, c0, code):
    out = run_deck(tmp_path, "gain", stand_in(c0))
    assert round(spice.printed(out, "trim_code")) == code


def test_gain_fails_on_swapped_input_sense(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "gain", stand_in(450e-15, sense=-1))


def test_gain_fails_when_a_measure_fails(tmp_path):
    # the runs end before the periods that the measures read
    text = deck_text("gain").replace("let tend2 = ts2 + 20n", "let tend2 = ts1 - 100n")
    assert text != deck_text("gain")
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "gain", stand_in(450e-15), text=text)


def test_gain_fails_on_a_stand_in_with_the_wrong_ports(tmp_path):
    cell = stand_in(450e-15).replace(" trim[0]\n", "\n", 1)
    with pytest.raises(SpiceError):
        run_deck(tmp_path, "gain", cell)


def test_cmfb_steady_state_of_a_known_relaxation(tmp_path):
    # released from the bias reference (80 nA into 1 Mohm), the control node relaxes to 0.5 V by
    # exp(-1) a period; Aitken's extrapolation of three period starts lands on 0.5 V
    out = run_deck(tmp_path, "gain", stand_in(450e-15, tau_cm=2e-6))
    assert spice.printed(out, "cmfb_mv") == pytest.approx(500, abs=1)
    assert spice.printed(out, "cmfb_rho") == pytest.approx(math.exp(-1), abs=0.01)
    assert abs(spice.printed(out, "cmfb_drift_mv")) < 1


def test_cmfb_block_is_the_same_in_every_deck():
    def block(text):
        start = text.index("* CMFB STEADY STATE")
        return text[start:text.index("alter vcms dc = $&xs", start)]
    texts = [deck_text(name) for name in ("gain", "linearity", "current", "reset")]
    assert all(block(text) == block(texts[0]) for text in texts)


def test_every_deck_of_the_tia_shunts_its_nodes_before_its_control():
    # the loop probe's and the noise bench's transients take the gain deck's netlist part
    for name in ("gain", "linearity", "current", "reset"):
        text = deck_text(name)
        assert re.findall(r"^\.option rshunt=(\S+)$", text, re.M) == ["1e15"], name
        assert text.index(".option rshunt") < text.index(".control")
        # and start Newton with both sinks' sources out of the kit resistor's false state
        nodeset = re.search(r"^\.nodeset (.*(?:\n\+.*)*)", text, re.M)
        assert nodeset and text.index(".nodeset") < text.index(".control"), name
        held = dict(re.findall(r"v\((\S+?)\)=(\S+)", nodeset.group(1)))
        assert held["xdut.xa.sa"] == held["xdut.xa.sb"] == "0.04", name


# CHECKS OF THE DECKS, lifted out and run on given values
DECKS = ("gain", "linearity", "current", "reset")
NAN = "ln(0) - ln(0)"


def check_lines(name, check):
    text = deck_text(name)
    return text[text.index(f"* {check} CHECK\n"):text.index(f"* END {check} CHECK\n")]


def check_passes(folder, lines, values):
    sets = "".join(f"let {name} = {value}\n" for name, value in values.items())
    deck = f"* check\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n{sets}{lines}.endc\n.end\n"
    try:
        spice.run(deck, folder, "check")
    except SpiceError:
        return False
    return True


@pytest.mark.parametrize("rho, step, passes", [
    (0.949, 100, True), (-0.949, 100, True), (0.951, 100, False), (-0.951, 100, False),
    (0.5, 10.1, True), (0.5, -10.1, True), (0.5, 9.9, False), (0.5, -9.9, False),
    (NAN, 100, False), (0.5, NAN, False)])
def test_ratio_check(tmp_path, rho, step, passes):
    lines = check_lines("gain", "RATIO")
    assert check_passes(tmp_path, lines, {"rho": rho, "cmfb_step_uv": step}) is passes


@pytest.mark.parametrize("name", DECKS)
def test_ratio_check_fails_without_its_inputs(tmp_path, name):
    lines = check_lines(name, "RATIO")
    assert not check_passes(tmp_path / "rho", lines, {"cmfb_step_uv": 100})
    assert not check_passes(tmp_path / "step", lines, {"rho": 0.5})


@pytest.mark.parametrize("name", DECKS)
def test_drift_check_at_its_limit(tmp_path, name):
    lines = check_lines(name, "DRIFT")
    limit = float(re.search(r"abs\(cmfb_drift_mv\) <= (\S+)\)", lines).group(1))
    for k, (drift, passes) in enumerate([(limit - 0.01, True), (0.01 - limit, True), (limit + 0.01, False),
                                         (-limit - 0.01, False), (NAN, False)]):
        assert check_passes(tmp_path / str(k), lines, {"cmfb_drift_mv": drift}) is passes, drift
    assert not check_passes(tmp_path / "missing", lines, {})


@pytest.mark.parametrize("span, passes", [(800.1, True), (799.9, False), (-800.1, False), (NAN, False)])
def test_span_check(tmp_path, span, passes):
    assert check_passes(tmp_path, check_lines("linearity", "SPAN"), {"span_mv": span}) is passes


def test_span_check_fails_without_its_input(tmp_path):
    assert not check_passes(tmp_path, check_lines("linearity", "SPAN"), {})


def test_checks_follow_the_print_of_their_figures():
    # a voided run still prints what it measured
    for name in DECKS:
        text = deck_text(name)
        assert text.rindex("\nprint ") < text.index("* DRIFT CHECK")
    text = deck_text("linearity")
    assert text.rindex("\nprint ") < text.index("* SPAN CHECK")


@pytest.mark.parametrize("tau_cm, passes", [(2e-6 / 0.0619, True), (2e-6 / 0.0408, False)])
def test_a_slow_control_node_fails_the_deck(tmp_path, tau_cm, passes):
    # exp(-2 us / tau) a period: 0.94 passes, 0.96 fails
    cell = stand_in(450e-15, tau_cm=tau_cm)
    if passes:
        out = run_deck(tmp_path, "current", cell)
        assert spice.printed(out, "cmfb_rho") == pytest.approx(math.exp(-0.0619), abs=0.002)
    else:
        with pytest.raises(SpiceError):
            run_deck(tmp_path, "current", cell)
        assert "cmfb_ratio_outside_limit" in (tmp_path / "current.log").read_text()


# LINEARITY
def inl_by_hand(z, quad, cubic, quarter=IQ):
    ys = []
    for level in LEVELS:
        d = z * level * quarter
        ys.append(d + quad * d * d + cubic * d ** 3)
    top, bottom = ys[LEVELS.index(4)], ys[LEVELS.index(-4)]
    slope = (top - bottom) / 8
    return 100 * max(abs(y - (bottom + slope * (level + 4))) for y, level in zip(ys, LEVELS)) / 0.8


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_linearity_reads_a_known_curve_in_both_orders(tmp_path, cubic):
    # with quad = 0.05 the largest deviation lies at +1/2 or at -1/2 of full scale, as cubic's sign says
    c0, quad = 420e-15, 0.05
    out = run_deck(tmp_path, "linearity", stand_in(c0, quad=quad, cubic=cubic))
    code = round(spice.printed(out, "trim_code"))
    quarter = spice.printed(out, "fs_na") * 1e-9 / 4
    hand = inl_by_hand(2 * T / (c0 + code * 4e-15), quad, cubic, quarter)
    assert hand > 1.0
    assert spice.printed(out, "inl_pct") == pytest.approx(hand, rel=0.05, abs=0)


def test_linearity_of_a_linear_stand_in_is_nil(tmp_path):
    c0 = 450e-15
    out = run_deck(tmp_path, "linearity", stand_in(c0))
    assert spice.printed(out, "inl_pct") < 0.001
    # the currents are scaled from the short run at the code, which aims at 802 mV
    assert spice.printed(out, "span_mv") == pytest.approx(802, abs=0.2)
    code = round(spice.printed(out, "trim_code"))
    ideal = 2 * T / (c0 + code * 4e-15)
    assert spice.printed(out, "fs_na") * 1e-9 == pytest.approx(0.401 / ideal, rel=2e-3, abs=0)


def test_trim_search_is_the_same_in_both_decks():
    def search(text):
        return text[text.index("* TRIM SEARCH AT 27 C"):text.index("* MEASURE AT THE CORNER'S TEMPERATURE")]
    assert search(deck_text("gain")) == search(deck_text("linearity"))


# CURRENT
def test_current_reads_a_known_supply_current(tmp_path):
    out = run_deck(tmp_path, "current", stand_in(450e-15, idd=1.5e-6))
    assert spice.printed(out, "idd_ua") == pytest.approx(1.5 + 0.08, rel=0.01, abs=0)


# RESET
@pytest.mark.parametrize("side", ["p", "n"])
def test_reset_reads_a_known_output_time_constant_on_either_side(tmp_path, side):
    # 2.5 kohm into the bench's 1 pF: the output falls from its swing as exp(-t / 2.5 ns) from the
    # middle of the 0.1 ns rise of rst, and is read 9.9 ns after that rise begins
    r = {"r_outp": 2.5e3} if side == "p" else {"r_outn": 2.5e3}
    out = run_deck(tmp_path, "reset", stand_in(450e-15, **r))
    swing = spice.printed(out, "swing_mv") * 1e-3
    hand = 100 * swing * math.exp(-9.85e-9 / 2.5e-9) / 0.2
    assert spice.printed(out, "residue_pct") == pytest.approx(hand, rel=0.02, abs=0)
    assert spice.printed(out, "in_pct") < 0.001


# DECKS AGAINST THE SPECIFICATION
@pytest.mark.parametrize("name", ["gain", "linearity", "current", "reset"])
def test_decks_use_the_specified_levels(name):
    spec = sizing.load_spec(SPEC)
    text = deck_text(name)
    assert float(re.search(r"^vcmi vcmi 0 dc (\S+)$", text, re.M).group(1)) == spec["levels"]["vcmi"]
    assert float(re.search(r"^vcmo vcmo 0 dc (\S+)$", text, re.M).group(1)) == spec["levels"]["vcmo"]
    ibias = re.search(r"ibias=(\d+)n\b", text).group(1)
    assert float(ibias) * 1e-9 == pytest.approx(spec["current"]["ibias"], rel=1e-9, abs=0)
    assert re.search(r"^cloadp outp 0 1p$", text, re.M) and re.search(r"^cloadn outn 0 1p$", text, re.M)


def test_printed_value_must_be_a_number():
    assert spice.printed("gain_db = 1.38e+02\n", "gain_db") == 138.0
    for garbled in ("gain_db = nan\n", "gain_db = 1.3.8\n", "gain_db =\n", "other = 1\n", ""):
        with pytest.raises(SpiceError):
            spice.printed(garbled, "gain_db")


# THE SIZED SCHEMATIC AGAINST THE SIZER
@pytest.fixture(scope="module")
def design():
    return json.loads(DESIGN.read_text())


def tia_netlist():
    cell = cells.registry(DESIGN)["tia"]()
    return "".join(netlist.subcircuit(child) for child in cell.children) + netlist.subcircuit(cell)


def kit_header():
    return f".lib \"{spice.kit_library()}\" tt\n.param vdd=1.8\n.temp 27\n"


def implied_lag(gain_db, code):
    return T - 10 ** (gain_db / 20) * sizing.c_f(code, "nom") / 2


def lag_agrees(gain_db, code, lag):
    return abs(implied_lag(gain_db, code) - lag) <= 0.25 * lag


def test_gain_at_tt_against_the_sizer(tmp_path, design):
    # the lag behind the ideal ramp is 8 % of T, so the gain alone would hold too little
    out = run_deck(tmp_path, "gain", tia_netlist(), header=kit_header())
    code = round(spice.printed(out, "trim_code"))
    gain = spice.printed(out, "gain_db")
    lag = design["amplifier"]["tt"]["lag"]
    assert lag_agrees(gain, code, lag)

    # no lag, twice the lag on either side, and a code ten steps off must each fail the comparison
    doubled = 20 * math.log10(2 * (T - 2 * implied_lag(gain, code)) / sizing.c_f(code, "nom"))
    assert not lag_agrees(gain, code, 0.0)
    assert not lag_agrees(gain, code, 2 * lag)
    assert not lag_agrees(doubled, code, lag)
    assert not lag_agrees(gain, code + 10, lag)
    assert not lag_agrees(gain, code - 10, lag)


@pytest.fixture(scope="module")
def current_at_tt(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("current"), "current", tia_netlist(), header=kit_header())


def test_current_at_tt_against_the_sizer(current_at_tt, design):
    predicted = design["rows"]["current"]["tt"]["value"]
    assert spice.printed(current_at_tt, "idd_ua") == pytest.approx(predicted, rel=0.10, abs=0)


def test_current_counts_its_parts(current_at_tt):
    parts = [spice.printed(current_at_tt, name) for name in ("ivdd_ua", "ivcmo_ua", "ivcmi_ua")]
    assert spice.printed(current_at_tt, "idd_ua") == pytest.approx(
        parts[0] + 0.08 + abs(parts[1]) + abs(parts[2]), rel=1e-6, abs=0)


def test_vcmo_current_against_the_charge_of_each_reset(current_at_tt, design):
    # Each reset returns both outputs from their common mode to vcmo. Per side that charges C_L, C_F in
    # series with the input node's C_IN + C_P, which follows the output in common mode, and C_C, counted
    # whole although the control node follows it by a part. C_S takes no net charge in the steady state.
    c_f = sizing.c_f(16, "nom")
    amplifier = design["amplifier"]["tt"]
    c_node = amplifier["c_in"] + amplifier["c_p"]
    c_side = design["capacitors"]["c_l"] + c_f * c_node / (c_f + c_node) + design["capacitors"]["c_c"]
    step = -spice.printed(current_at_tt, "vcm_end_mv") * 1e-3
    hand = 2 * c_side * step / PERIOD
    assert step > 0.005
    assert spice.printed(current_at_tt, "ivcmo_ua") * 1e-6 == pytest.approx(hand, rel=0.10, abs=0)

import pytest

from odelta import spice
from odelta.cells import MIM, mim_capacitance
from odelta.cells import cf_bank

# The kit's cap corner parameter sets give ca in F/um^2 and dw in um.
CAP_HIGH = {"ca": 2.0e-15 + 2.3e-16, "dw": 0.15 + 0.095}
CAP_LOW = {"ca": 2.0e-15 - 2.2e-16, "dw": 0.15 - 0.095}


def simulated_capacitance(tmp_path, section, w, l):
    frequency = 1e6
    deck = f"""mim unit capacitance
.lib {spice.kit_library()} {section}
v1 top 0 dc 0 ac 1
x1 top 0 {MIM} w={w} l={l}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let cunit = abs(imag(i(v1))) / (2 * pi * {frequency})
print cunit
.endc
.end
"""
    output = spice.run(deck, tmp_path / section)
    return spice.printed(output, "cunit")


def test_unit_matches_tiler_figure_at_tt(tmp_path):
    side = cf_bank.CF_UNIT_SIDE
    simulated = simulated_capacitance(tmp_path, "tt", side, side)
    assert simulated == pytest.approx(mim_capacitance(side, side), rel=0.01, abs=0)


@pytest.mark.parametrize("section, params", [("hh", CAP_HIGH), ("ll", CAP_LOW)])
def test_cap_corners_against_hand_calculation(tmp_path, section, params):
    side = 7.76
    hand = params["ca"] * (side + params["dw"]) ** 2
    simulated = simulated_capacitance(tmp_path, section, side, side)
    # the corners lie 14 % and 13 % from typical, so 2 % tells them apart
    assert simulated == pytest.approx(hand, rel=0.02, abs=0)


def test_cap_corner_spread():
    side = 7.76
    typical = mim_capacitance(side, side)
    high = mim_capacitance(side, side, **CAP_HIGH)
    low = mim_capacitance(side, side, **CAP_LOW)
    assert high / typical - 1 == pytest.approx(0.142, abs=0.003)
    assert 1 - low / typical == pytest.approx(0.131, abs=0.003)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.kit_library()


def test_sizer_cap_corners_are_the_simulated_ones():
    from odelta import sizing
    # the two cases above hold these against ngspice
    assert sizing.MIM_CORNERS["high"] == pytest.approx((CAP_HIGH["ca"], CAP_HIGH["dw"]), rel=1e-12, abs=0)
    assert sizing.MIM_CORNERS["low"] == pytest.approx((CAP_LOW["ca"], CAP_LOW["dw"]), rel=1e-12, abs=0)

import re
from pathlib import Path

import pytest

from odelta import netlist, sizing, spice, topology
from odelta.cli import main
from odelta.cells import RES_XHIGH, ota, res_ohms, tia
from odelta.noise import K_B
from odelta.topology import TopologyError

from kit import kit_deck, tables_folder

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "tia.toml"
PLAIN = ROOT / "tests" / "cases" / "folded_cascode.toml"
BOOSTED_SPEC = ROOT / "tests" / "cases" / "boosted_folded_cascode.toml"
BOOSTED = topology.FOLDER / "boosted_folded_cascode.toml"


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("designs")
    return {"adopted": sizing.run(SPEC, folder / "adopted.json", tables_folder())[0],
            "boosted": sizing.run(BOOSTED_SPEC, folder / "boosted.json", tables_folder())[0],
            "plain": sizing.run(PLAIN, folder / "plain.json", tables_folder())[0]}


def edited(tmp_path, old, new, source=BOOSTED):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def spec_on(tmp_path, description):
    spec = BOOSTED_SPEC.read_text().replace('topology = "boosted_folded_cascode"', f'topology = "{description}"')
    spec = spec.replace('limits = "../../signoff/', f'limits = "{ROOT}/signoff/')
    path = tmp_path / "tia.toml"
    path.write_text(spec)
    return path


# DESCRIPTIONS
def test_adopted_description_draws_the_committed_amplifier(designs):
    assert designs["adopted"]["topology"] == "degenerated_folded_cascode"
    for name, describe in (("ota", ota.describe), ("tia", tia.describe)):
        drawn = netlist.subcircuit(describe(designs["adopted"]))
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        assert drawn in committed


def test_plain_description_draws_no_booster(designs):
    amplifier = ota.describe(designs["plain"])
    assert amplifier.ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "cmfb"]
    assert not [d for d in amplifier.devices if "boost" in d.name or d.name.startswith("C")]
    assert not [d for d in tia.describe(designs["plain"]).devices if d.name.startswith("MRg")]
    assert designs["plain"]["gain_boosting"]["used"] is False
    assert designs["boosted"]["gain_boosting"]["used"] is True


def test_supply_current_counts_every_device_on_vdd(designs):
    # boosted design at tt: the tail, two loads, three bias diodes and mirrors into vdd, the replica,
    # each booster's tail and two mirror branches, and ibias
    currents = designs["boosted"]["currents_tt"]
    by_hand = (currents["tail"] + 2 * currents["load"] + currents["bias_p"] + currents["mirror_p"]
               + currents["bias_cp"] + currents["replica"]
               + 2 * (currents["boost_tail"] + currents["boost_load"] + currents["boost_source"]) + currents["ibias"])
    assert designs["boosted"]["rows"]["current"]["tt"]["value"] == pytest.approx(by_hand * 1e6, rel=1e-9)


def test_operating_point_obeys_its_own_currents(designs):
    # the fold node's sink carries the pair's half and the branch; the pair splits the tail
    currents = designs["boosted"]["currents_tt"]
    assert currents["sink"] == pytest.approx(currents["input"] + currents["load"], rel=1e-6)
    assert currents["input"] == pytest.approx(currents["tail"] / 2, rel=1e-6)
    nodes = designs["boosted"]["amplifier"]["tt"]["nodes"]
    assert nodes["fa"] == pytest.approx(nodes["vref"], abs=1e-9)


# BAD DESCRIPTIONS
def test_unknown_topology_names_the_known_ones(tmp_path, capsys):
    assert main(["size", str(spec_on(tmp_path, "nokit_amplifier")), "--out", str(tmp_path / "d.json")]) == 1
    err = capsys.readouterr().err
    assert "no topology 'nokit_amplifier'; topologies are boosted_folded_cascode, degenerated_folded_cascode, " \
           "folded_cascode" in err
    assert not (tmp_path / "d.json").exists()


@pytest.mark.parametrize("old, new, message", [
    ('current = "tail / 2"', 'current = "tail //"', "cannot read the expression"),
    ('current = "tail / 2"', 'current = "__import__(1)"', "calls something other than vgs or carries"),
    ('current = "tail / 2"', 'current = "\'text\'"', "holds something other than numbers"),
    ('[node.fa]\nheld = "vref"', '[node.fa]\nheld = "vnone"', "held at 'vnone', which is no node"),
    ('[node.cmfb]\ngate = "sink"', '[node.cmfb]\ngate = "nosuch"', "names the group 'nosuch'"),
    ('[node.cmfb]\ngate = "sink"', '', "no rule for the nodes cmfb"),
    ('size = {rule = "copy", of = "bias_n"}', 'size = {rule = "copy", of = "nosuch"}', "copies 'nosuch'"),
    ('noise = "booster"', 'noise = "loud"', "noise is missing or not one of"),
    ('ports = [', 'colour = "red"\nports = [', "unknown key 'colour'"),
])
def test_broken_description_fails(tmp_path, old, new, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(edited(tmp_path, old, new))


def test_unknown_name_in_a_size_fails(tmp_path):
    description = edited(tmp_path, 'l = "sink.l"}', 'l = "nosuch.l"}')
    with pytest.raises(sizing.SizingError, match="'nosuch.l' is not known"):
        sizing.run(spec_on(tmp_path, description), tmp_path / "d.json", tables_folder())


def test_sizes_that_read_each_other_fail(tmp_path):
    description = edited(tmp_path, 'current = "spec.current.ibias", l = "sink.l"}',
                         'current = "mirror_n.current", l = "sink.l"}')
    with pytest.raises(sizing.SizingError, match="read each other"):
        sizing.run(spec_on(tmp_path, description), tmp_path / "d.json", tables_folder())


def test_node_read_before_it_is_solved_fails(tmp_path):
    description = edited(tmp_path, 'guess = "spec.levels.vcmi + 0.45"\n', '')
    with pytest.raises(sizing.SizingError, match="node tail is read before it is solved"):
        sizing.run(spec_on(tmp_path, description), tmp_path / "d.json", tables_folder())


@pytest.mark.parametrize("passes, settles", [(11, False), (12, True)])
def test_operating_point_settles_within_its_passes(tmp_path, monkeypatch, passes, settles):
    # the adopted design needs 12 passes, at ss_cold (run of 2026-12-26)
    monkeypatch.setattr(sizing, "SETTLE_PASSES", passes)
    if settles:
        sizing.run(SPEC, tmp_path / "d.json", tables_folder())
    else:
        with pytest.raises(sizing.SizingError, match=rf"at ss, 1.2 V, -40 C did not settle in {passes} passes"):
            sizing.run(SPEC, tmp_path / "d.json", tables_folder())


def test_topology_parameters_are_required(tmp_path):
    spec = tmp_path / "tia.toml"
    spec.write_text(re.sub(r"c_comp = [^\n]*\n", "", SPEC.read_text()).replace(
        'limits = "../signoff/', f'limits = "{ROOT}/signoff/'))
    with pytest.raises(sizing.SizingError, match=r"\[boost\] c_comp is missing"):
        sizing.load_spec(spec)


def test_parameters_of_another_topology_are_refused(tmp_path):
    spec = tmp_path / "tia.toml"
    spec.write_text(PLAIN.read_text().replace("[search]", "[boost]\nc_comp = 3e-12\n\n[search]").replace(
        'limits = "../../signoff/', f'limits = "{ROOT}/signoff/'))
    with pytest.raises(sizing.SizingError, match="unknown key 'boost' at the top level"):
        sizing.load_spec(spec)


# DEGENERATION
DEGENERATED = ROOT / "tests" / "cases" / "degenerated_folded_cascode.toml"
DEGENERATED_TOPOLOGY = topology.FOLDER / "degenerated_folded_cascode.toml"


def test_kit_resistor_against_ngspice(tmp_path):
    lines = [f"XR{k} r{k} 0 0 {RES_XHIGH} l={length}\nv{k} r{k} 0 dc 0.05" for k, length in enumerate((7.0, 59.34))]
    body = "\n".join([*lines, ".control", "set num_threads=1", "op", "let ohms0 = -0.05 / i(v0)",
                      "let ohms1 = -0.05 / i(v1)", "print ohms0 ohms1", ".endc"])
    log = spice.run(kit_deck("kit resistor", body), tmp_path)
    readings = [spice.printed(log, "ohms0"), spice.printed(log, "ohms1")]
    assert readings == pytest.approx([res_ohms(7.0), res_ohms(59.34)], rel=0.005)


def test_degeneration_against_a_hand_calculation():
    topo = topology.load("degenerated_folded_cascode")
    groups = {name: sizing.Group(name, "res_xhigh_po_0p35", 13.59, 0.35, 1, 1e-6, 0.0) for name in topo.resistors}
    ohms = sizing.ohms_of(groups["sink_r"])
    ops = {name: {"gm": 9e-6, "gmb": 1e-6, "gds": 1e-7, "sth": 4e-25, "sfl": 2e-25} for name in topo.groups}
    resistors = sizing.degenerate(topo, groups, ops, 27)
    k = 1 + 10e-6 * ohms
    assert ohms == pytest.approx(1e5, rel=0.001)
    assert ops["sink"]["gds"] == pytest.approx(1e-7 / (1 + 10.1e-6 * ohms), rel=1e-9)
    four_kt = 4 * K_B * 300.15
    assert ops["sink"]["sth"] == pytest.approx(4e-25 / k ** 2, rel=1e-9)
    assert resistors["sink_r"] == ("sink", pytest.approx(four_kt * ohms * 1e-10 / k ** 2, rel=1e-9))
    assert ops["sink"]["sfl"] == pytest.approx(2e-25 / k ** 2, rel=1e-9)
    assert ops["input"]["gds"] == 1e-7


def test_degenerated_description_draws_kit_resistors(tmp_path):
    design, _ = sizing.run(DEGENERATED, tmp_path / "d.json", tables_folder())
    amplifier = ota.describe(design)
    text = netlist.subcircuit(amplifier)
    assert not re.search(r"^R", text, re.M)
    sinks = [d for d in amplifier.devices if d.name.startswith("Msinka_f")]
    assert sinks and all(d.nets[2] == "sa" for d in sinks)
    resistor = design["groups"]["sink_r"]
    drawn = [d for d in amplifier.devices if d.name.startswith("Rsink_ra_u")]
    assert len(drawn) == resistor["fingers"] and drawn[0].model == RES_XHIGH
    ohms = res_ohms(resistor["l"], resistor["fingers"])
    assert ohms == pytest.approx(0.05 / design["groups"]["sink"]["current"], rel=0.001)


def test_resistor_under_two_groups_fails(tmp_path):
    description = edited(tmp_path, 'nets = [["vbp", "ibias", "smirror", "vss"]]',
                         'nets = [["vbp", "ibias", "sbias", "vss"]]', DEGENERATED_TOPOLOGY)
    text = (tmp_path / "edited.toml").read_text()
    (tmp_path / "edited.toml").write_text(text.replace('[resistor.mirror_r]\nnets = [["smirror", "vss"]]',
                                                       '[resistor.mirror_r]\nnets = [["smirror", "sbias"]]'))
    spec = spec_on(tmp_path, description).read_text().replace("[boost]", "[degeneration]\nsink_drop = 0.05\n"
                                                                         "bias_drop = 0.035\n\n[boost]", 1)
    (tmp_path / "tia.toml").write_text(spec)
    with pytest.raises(sizing.SizingError, match="resistor bias_r is under 2 groups"):
        sizing.run(tmp_path / "tia.toml", tmp_path / "d.json", tables_folder())


@pytest.mark.parametrize("old, new, message", [
    ('[node.sa]\nresistor = "sink_r"', '[node.sa]\nresistor = "bias_r"', "node sa is not the top of a resistor"),
    ('current = "sink"\n', 'current = "nosuch"\n', "carries the current of 'nosuch'"),
    ('value = "spec.degeneration.sink_drop / sink.current"\n', '', "needs nets"),
])
def test_broken_resistor_fails(tmp_path, old, new, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(edited(tmp_path, old, new, DEGENERATED_TOPOLOGY))

import re
from pathlib import Path

import pytest

from odelta import netlist, sizing, topology
from odelta.cli import main
from odelta.cells import ota, tia
from odelta.topology import TopologyError

from kit import tables_folder

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "tia.toml"
PLAIN = ROOT / "tests" / "cases" / "folded_cascode.toml"
BOOSTED = topology.FOLDER / "boosted_folded_cascode.toml"


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("designs")
    return {"boosted": sizing.run(SPEC, folder / "boosted.json", tables_folder())[0],
            "plain": sizing.run(PLAIN, folder / "plain.json", tables_folder())[0]}


def edited(tmp_path, old, new, source=BOOSTED):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def spec_on(tmp_path, description):
    spec = SPEC.read_text().replace('topology = "boosted_folded_cascode"', f'topology = "{description}"')
    spec = spec.replace('limits = "../signoff/', f'limits = "{ROOT}/signoff/')
    path = tmp_path / "tia.toml"
    path.write_text(spec)
    return path


# DESCRIPTIONS
def test_boosted_description_draws_the_committed_amplifier(designs):
    for name, describe in (("ota", ota.describe), ("tia", tia.describe)):
        drawn = netlist.subcircuit(describe(designs["boosted"]))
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
    assert "no topology 'nokit_amplifier'" in err and "boosted_folded_cascode, folded_cascode" in err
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


@pytest.mark.parametrize("passes, settles", [(10, False), (11, True)])
def test_operating_point_settles_within_its_passes(tmp_path, monkeypatch, passes, settles):
    # the landed design needs 11 passes, at ss_cold (run of 2026-12-25)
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

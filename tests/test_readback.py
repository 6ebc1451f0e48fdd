import klayout.db as kdb
import pytest

from odelta import cells, netlist
from odelta.layout import draw
from odelta.layout.readback import ReadbackError, devices_in_gds, devices_in_spice
from odelta.layout.tech import LAYERS, um


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(um(x1), um(y1), um(x2), um(y2)))


def one_gate(path, w, l, vertical_poly=True, kind="pfet", lvt=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    if vertical_poly:
        box(cell, layout, "diff", 0, 0, l + 1.0, w)
        box(cell, layout, "poly", 0.5, -0.13, 0.5 + l, w + 0.13)
    else:
        box(cell, layout, "diff", 0, 0, w, l + 1.0)
        box(cell, layout, "poly", -0.13, 0.5, w + 0.13, 0.5 + l)
    size = max(w, l) + 2
    if kind == "pfet":
        box(cell, layout, "nwell", -1, -1, size, size)
        box(cell, layout, "psdm", -1, -1, size, size)
    else:
        box(cell, layout, "nsdm", -1, -1, size, size)
    if lvt:
        box(cell, layout, "lvtn", -1, -1, size, size)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("vertical", [True, False])
def test_width_and_length_in_both_orientations(tmp_path, vertical):
    path = one_gate(tmp_path / "gate.gds", w=2.0, l=1.0, vertical_poly=vertical)
    assert devices_in_gds(path) == {(cells.PFET_LVT, 2.0, 1.0): 1}


def test_short_wide_gate_is_not_swapped(tmp_path):
    path = one_gate(tmp_path / "gate.gds", w=0.5, l=4.0)
    assert devices_in_gds(path) == {(cells.PFET_LVT, 0.5, 4.0): 1}


def test_nfet_is_told_from_pfet(tmp_path):
    path = one_gate(tmp_path / "gate.gds", w=1.0, l=0.5, kind="nfet")
    assert devices_in_gds(path) == {(cells.NFET_LVT, 1.0, 0.5): 1}


@pytest.mark.parametrize("name", sorted(cells.registry()))
def test_gds_holds_the_netlist_devices(tmp_path, name):
    cell = cells.registry()[name]()
    gds = draw.write(cell, tmp_path / f"{name}.gds")
    spice = netlist.write(cell, tmp_path)
    assert devices_in_gds(gds, name) == devices_in_spice(spice, name)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ReadbackError, match="no GDS file"):
        devices_in_gds(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05 not a stream")
    with pytest.raises(ReadbackError, match="cannot read"):
        devices_in_gds(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReadbackError, match="no netlist"):
        devices_in_spice(tmp_path / "none.spice", "cf_bank")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt cf_bank a b\nXC1 a b sky130_fd_pr__cap_mim_m3_1 w=abc l=1\n.ends\n")
    with pytest.raises(ReadbackError, match="no usable w and l"):
        devices_in_spice(path, "cf_bank")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nXC1 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    with pytest.raises(ReadbackError, match="no devices"):
        devices_in_spice(path, "cf_bank")

import pytest

from odelta.cells import MIM, NFET_LVT, Device, cf_bank
from odelta.layout import draw


def test_no_trim_capacitor_on_an_input_node():
    cell = cf_bank.describe()
    for device in cell.devices:
        if device.model == MIM and device.slot is None:
            assert not {"ina", "inb"} & set(device.nets), device
    trims = [device for device in cell.devices if device.model == MIM and device.slot is None]
    assert sorted(device.nets[1] for device in trims) == ["outa"] * 5 + ["outb"] * 5


def test_each_bit_has_a_series_and_a_return_switch():
    cell = cf_bank.describe()
    switches = {device.name: device.nets for device in cell.devices if device.model == NFET_LVT}
    assert len(switches) == 2 * 2 * cf_bank.TRIM_BITS
    assert switches["MSa3"] == ("ina", "ta3", "pa3", "vss")
    assert switches["MRb0"] == ("pb0", "tb0_b", "vcmi", "vss")


def test_layout_draws_the_description():
    layout = draw.layout_of(cf_bank.describe())
    assert layout.top_cell().name == "cf_bank"
    assert len(layout.top_cells()) == 1


def described(change):
    cell = cf_bank.describe()
    change(cell.devices)
    return cell


def old_trim(devices):
    # the trim plate on the input node, as first drawn
    for device in devices:
        if device.name == "CTa2":
            device.nets = ("ina", "ta2")


def missing_return_switch(devices):
    devices[:] = [device for device in devices if device.name != "MRb4"]


def wider_switch(devices):
    for device in devices:
        if device.name == "MSa0":
            device.params = {"w": 0.84, "l": 0.15}


def sides_differ(devices):
    for device in devices:
        if device.name == "CTb1":
            device.params = {"w": 2.0, "l": 2.0}


def repeated_switch(devices):
    devices.append(Device("MSa9", NFET_LVT, ("ina", "ta1", "pa1", "vss"), {"w": 0.42, "l": 0.15}))


@pytest.mark.parametrize("change, message", [
    (old_trim, "CTa2 .* has no place"),
    (missing_return_switch, "lacks return 4"),
    (wider_switch, "switches differ in size"),
    (sides_differ, "bit 1 differs between the sides"),
    (repeated_switch, "MSa9 repeats MSa1"),
])
def test_layout_refuses_a_trim_it_would_not_draw(change, message):
    with pytest.raises(ValueError, match=message):
        draw.layout_of(described(change))

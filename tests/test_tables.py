import math
import re
import zipfile
from pathlib import Path

import numpy as np
import pytest

from odelta import characterise, devices, spice, tables
from odelta.cli import main
from odelta.tables import DeviceTable, TableError

from kit import kit_deck, tables_folder

# sign-off's .spiceinit holds the same mode
SIGNOFF_INIT = spice.KIT_INIT + ("set ng_nomodcheck",)
SPEC = Path(__file__).parents[1] / "specs" / "tia.toml"


def run_in_signoff_mode(title, body, folder, corner="tt"):
    output = spice.run(kit_deck(title, body, corner), folder, init=SIGNOFF_INIT)
    assert characterise.MODE_NOTE.search(output), "ngspice did not run in HSPICE mode"
    return output


@pytest.fixture(scope="module")
def nfet():
    return tables.load("nfet_01v8_lvt", tables_folder())


@pytest.fixture(scope="module")
def pfet():
    return tables.load("pfet_01v8_lvt", tables_folder())



# WHOLE SET
def test_all_45_tables_are_built():
    count = 0
    for name, dev in devices.DEVICES.items():
        table = tables.load(name, tables_folder())
        assert table.corners == list(devices.CORNERS)
        assert table.temps == [float(t) for t in devices.TEMPS]
        bins = devices.model_bins(dev)
        assert list(table.axes["l"]) == devices.lengths(dev, bins)
        assert table.models == [devices.bin_at(bins, l).name for l in table.axes["l"]]
        assert table.w == devices.W_REF
        count += len(table.corners) * len(table.temps)
    assert count == 45


def test_lengths_stay_inside_the_bins_and_sample_both_sides_of_each_edge():
    dev = devices.device("nfet_03v3_nvt")
    assert devices.lengths(dev, devices.model_bins(dev)) == [0.5, 0.55, 0.595, 0.6, 0.74, 0.903]
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        dev = devices.device(name)
        bins = [b for b in devices.model_bins(dev) if b.wmin <= devices.W_REF < b.wmax and b.lmin >= dev.l_min]
        lengths = devices.lengths(dev, bins)
        assert lengths[0] == dev.l_min and lengths[-1] == round(max(b.lmax for b in bins) - devices.GRID, 3)
        for edge in sorted(b.lmin for b in bins)[1:]:
            assert edge in lengths and round(edge - devices.GRID, 3) in lengths


def test_bin_on_an_edge_is_the_upper_one():
    bins = devices.model_bins(devices.device("nfet_03v3_nvt"))
    assert devices.bin_at(bins, 0.6).name == "ntvnative_model.3"
    assert devices.bin_at(bins, 0.595).name == "ntvnative_model.4"
    assert devices.bin_at(bins, 0.908) is None


# GRID POINTS AND BETWEEN
def test_value_at_a_grid_point_is_the_stored_one(nfet):
    raw = nfet._data("ss", -40, "gds")
    i, k, j, g = 8, 2, 5, 30
    value = nfet.lookup("gds", corner="ss", temp=-40, l=nfet.axes["l"][i], vsb=nfet.axes["vsb"][k],
                        vds=nfet.axes["vds"][j], vgs=nfet.axes["vgs"][g])
    assert value == raw[i, k, j, g]
    noise = nfet._data("ss", -40, "sth")
    value = nfet.lookup("sth", corner="ss", temp=-40, l=nfet.axes["l"][i], vsb=nfet.axes["vsb"][k],
                        vds=nfet.axes["vds_noise"][3], vgs=nfet.axes["vgs"][g])
    assert value == noise[i, k, 3, g]


@pytest.mark.parametrize("axis", ["l", "vsb", "vds", "vgs"])
def test_value_a_quarter_step_past_a_grid_point_is_the_geometric_blend(nfet, axis):
    point = {"l": 1.0, "vsb": 0.2, "vds": 0.3, "vgs": 0.6}
    values = nfet.axes[axis]
    index = int(np.searchsorted(values, point[axis]))
    low, high = values[index], values[index + 1]
    ends = [nfet.lookup("gm", corner="tt", temp=27, **{**point, axis: x}) for x in (low, high)]
    # the neighbours differ by far more than the tolerance, so swapped weights would show
    assert abs(ends[0] / ends[1] - 1) > 1e-3
    quarter = nfet.lookup("gm", corner="tt", temp=27, **{**point, axis: low + 0.25 * (high - low)})
    assert quarter == pytest.approx(ends[0] ** 0.75 * ends[1] ** 0.25, rel=1e-6, abs=0)


def test_length_between_two_model_bins_fails():
    table = tables.load("nfet_03v3_nvt", tables_folder())
    point = {"corner": "sf", "temp": 27, "vds": 0.5, "vgs": 0.2}
    with pytest.raises(TableError, match=r"L = 0.598 um of nfet_03v3_nvt lies between two model bins, "
                                         r"ntvnative_model.4 up to 0.595 um and ntvnative_model.3 from 0.6 um"):
        table.lookup("id", l=0.598, **point)
    raw = table._data("sf", 27, "id")
    for i in (2, 3):
        assert table.lookup("id", l=table.axes["l"][i], **point) == raw[i, 0, table.axes["vds"].tolist().index(0.5),
                                                                         table.axes["vgs"].tolist().index(0.2)]


# LIMITS OF THE AXES
def test_length_just_past_the_last_bin_fails(nfet):
    last = nfet.axes["l"][-1]
    with pytest.raises(TableError, match=r"L \(um\) = 20.205 is outside the table's range 0.15 to 20.195"):
        nfet.lookup("gm_gds", corner="tt", temp=27, l=last + 0.01, vds=0.3, gm_id=15)
    assert nfet.lookup("gm_gds", corner="tt", temp=27, l=last - 0.01, vds=0.3, gm_id=15) > 0


def test_drain_voltage_just_past_the_last_point_fails(nfet):
    with pytest.raises(TableError, match=r"V_DS \(V\) = 1.81 is outside"):
        nfet.lookup("gm", corner="tt", temp=27, l=1, vds=1.81, vgs=0.6)
    with pytest.raises(TableError, match=r"V_DS of the noise axis \(V\) = 1.81 is outside"):
        nfet.lookup("sth", corner="tt", temp=27, l=1, vds=1.81, vgs=0.6)
    assert nfet.lookup("gm", corner="tt", temp=27, l=1, vds=1.79, vgs=0.6) > 0
    assert nfet.lookup("sth", corner="tt", temp=27, l=1, vds=1.79, vgs=0.6) > 0


def test_body_and_gate_limits(nfet):
    with pytest.raises(TableError, match=r"V_SB \(V\) = 0.81"):
        nfet.lookup("gm", corner="tt", temp=27, l=1, vds=0.3, vsb=0.81, vgs=0.6)
    with pytest.raises(TableError, match=r"V_GS \(V\) = -0.01"):
        nfet.lookup("gm", corner="tt", temp=27, l=1, vds=0.3, vgs=-0.01)
    assert nfet.lookup("gm", corner="tt", temp=27, l=1, vds=0.3, vsb=0.79, vgs=0.6) > 0


def test_gm_id_outside_the_curve_fails(nfet):
    with pytest.raises(TableError, match="gm/ID = 40 is outside"):
        nfet.lookup("vgs", corner="tt", temp=27, l=1, vds=0.3, gm_id=40)
    with pytest.raises(TableError, match="gm/ID = 0.5 is outside"):
        nfet.lookup("vgs", corner="tt", temp=27, l=1, vds=0.3, gm_id=0.5)


def test_gm_id_lookup_lands_on_its_target(nfet):
    vgs = nfet.lookup("vgs", corner="ff", temp=125, l=4, vds=0.25, gm_id=15)
    assert nfet.lookup("gm_id", corner="ff", temp=125, l=4, vds=0.25, vgs=vgs) == pytest.approx(15, rel=2e-3, abs=0)


def test_unknown_corner_temperature_and_quantity_fail(nfet):
    with pytest.raises(TableError, match="corner 'nocorner'"):
        nfet.lookup("gm", corner="nocorner", temp=27, l=1, vds=0.3, vgs=0.6)
    with pytest.raises(TableError, match="temperature 85 C"):
        nfet.lookup("gm", corner="tt", temp=85, l=1, vds=0.3, vgs=0.6)
    with pytest.raises(TableError, match="no quantity 'gain'"):
        nfet.lookup("gain", corner="tt", temp=27, l=1, vds=0.3, vgs=0.6)


# WORST AND BEST OVER CORNERS
def synthetic(corners, values):
    axes = {"l": [1.0, 2.0], "vsb": [0.0, 0.2], "vds": [0.1, 0.2], "vds_noise": [0.1, 0.2],
            "vgs": [0.0, 0.5, 1.0]}
    arrays = {"device": np.array("nfet_01v8_lvt"), "kit": np.array("sky130A"), "mode": np.array(characterise.MODE),
              "w": np.array(2.0), "corners": np.array(corners), "temps": np.array([27.0]), "models": np.array(["a", "a"]),
              "ef": np.array([1.0, 1.0]), **{k: np.array(v) for k, v in axes.items()}}
    for corner in corners:
        for q in tables.DC + tables.NOISE:
            vds = "vds_noise" if q in tables.NOISE else "vds"
            arrays[f"{corner}/27/{q}"] = np.full((2, 2, 2, 3), values[corner] if q == "gm" else 1.0)
    return DeviceTable(arrays, name="synthetic")


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_extreme_picks_the_same_corner_in_both_orders(order):
    table = synthetic(list(order), {"ss": 2.0, "ff": 3.0})
    point = {"l": 1.5, "vds": 0.15, "vgs": 0.5}
    low, high = table.extreme("gm", "min", **point), table.extreme("gm", "max", **point)
    assert low[1:] == ("ss", 27.0) and low[0] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert high[1:] == ("ff", 27.0) and high[0] == pytest.approx(3.0, rel=1e-9, abs=0)


# BAD FILES
def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=f"no table {tmp_path}/nfet_01v8_lvt.npz"):
        tables.load("nfet_01v8_lvt", tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_01v8_lvt.npz").write_bytes(b"PK\x03\x04 garbled")
    with pytest.raises(TableError, match=f"{tmp_path}/nfet_01v8_lvt.npz is not a readable table"):
        tables.load("nfet_01v8_lvt", tmp_path)


def write_without(folder, key):
    """A synthetic table written without one of its entries."""
    table = synthetic(["tt"], {"tt": 1.0})
    with open(folder / "nfet_01v8_lvt.npz", "wb") as handle:
        np.savez(handle, **{k: table._source[k] for k in table._source if k != key})


def test_table_without_a_corner_fails(tmp_path):
    write_without(tmp_path, "tt/27/gds")
    with pytest.raises(TableError, match="no entry tt/27/gds"):
        tables.load("nfet_01v8_lvt", tmp_path)


def test_table_of_another_mode_fails(tmp_path):
    write_without(tmp_path, "mode")
    with pytest.raises(TableError, match=f"{tmp_path}/nfet_01v8_lvt.npz was not built with ngbehavior=hsa"):
        tables.load("nfet_01v8_lvt", tmp_path)


# DAMAGED COPIES OF A BUILT TABLE
def nan_in_gm(arrays, path):
    arrays["tt/27/gm"][1, 2, 3, 4] = np.nan
    np.savez(path, **arrays)
    return r"entry tt/27/gm holds nan at L = 0.55, V_SB = 0.4, V_DS = 0.125, V_GS = 0.1"


def flipped_bytes(arrays, path):
    np.savez(path, **arrays)
    with zipfile.ZipFile(path) as archive:
        member = archive.getinfo("ss/125/cgd.npy")
    with open(path, "r+b") as handle:
        handle.seek(member.header_offset + 26)
        skip = int.from_bytes(handle.read(2), "little") + int.from_bytes(handle.read(2), "little")
        handle.seek(member.header_offset + 30 + skip + 1000)
        handle.write(b"\x5a\xa5\x5a\xa5")
    return r"entry ss/125/cgd is not readable: Bad CRC-32"


def missing_entry(arrays, path):
    del arrays["ff/-40/sth"]
    np.savez(path, **arrays)
    return r"no entry ff/-40/sth"


def truncated(arrays, path):
    np.savez(path, **arrays)
    with open(path, "r+b") as handle:
        handle.truncate(path.stat().st_size // 2)
    return r"is not a readable table"


@pytest.mark.parametrize("damage", [nan_in_gm, flipped_bytes, missing_entry, truncated])
def test_damaged_table_stops_the_sizer_with_its_file_and_entry(tmp_path, monkeypatch, capsys, damage):
    built = tables_folder()
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        (folder / f"{name}.npz").symlink_to(built / f"{name}.npz")
    with np.load(built / "nfet_03v3_nvt.npz") as source:
        arrays = {k: source[k] for k in source.keys()}
    path = folder / "nfet_03v3_nvt.npz"
    message = damage(arrays, path)
    monkeypatch.setenv("ODELTA_TABLES", str(folder))
    design = tmp_path / "design.json"
    assert main(["size", str(SPEC), "--out", str(design)]) == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert err.startswith(f"odelta: {path}") and re.search(message, err), err
    assert not design.exists()


def test_interrupted_write_leaves_no_table(tmp_path, monkeypatch):
    def broken(handle, **arrays):
        handle.write(b"half")
        raise KeyboardInterrupt

    monkeypatch.setattr(np, "savez", broken)
    dev = devices.device("nfet_03v3_nvt")
    bins = devices.model_bins(dev)
    with pytest.raises(KeyboardInterrupt):
        characterise.write_table(tmp_path / "nfet_03v3_nvt.npz", dev, [0.5, 0.6], ["tt"], [27], bins,
                                 [bins[0].name] * 2, {"tt": {27: ({}, {})}})
    assert list(tmp_path.iterdir()) == []


# SECOND SIMULATIONS

@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_conductances_match_finite_differences_of_the_drain_current(tmp_path, name):
    table = tables.load(name, tables_folder())
    dev = devices.device(name)
    pol, vgs, vds, vsb, step = dev.polarity, 0.6, 0.3, 0.2, 1e-3
    current = f"@m.x1.{dev.inner}[id]"
    lines = [f"vg g 0 {pol * vgs}", f"vd d 0 {pol * vds}", f"vb b 0 {-pol * vsb}",
             f"x1 d g 0 b {dev.subckt} w={devices.W_REF} l=1",
             ".control", "set num_threads=1", f"save {current}"]
    # each sweep runs from magnitude - step to magnitude + step
    for source, sign, value, figure in (("vg", pol, vgs, "gmfd"), ("vd", pol, vds, "gdsfd"),
                                        ("vb", -pol, vsb, "gmbfd")):
        lines += [f"dc {source} {sign * (value - step)} {sign * (value + step)} {sign * step}",
                  f"let i = {current}",
                  f"let {figure} = (abs(i[2]) - abs(i[0])) / {2 * step}", f"print {figure}"]
    lines += ["let idmid = abs(i[1])", "print idmid", "op",
              f"let vthop = @m.x1.{dev.inner}[vth]", f"let vdsatop = @m.x1.{dev.inner}[vdsat]",
              "print vthop vdsatop", ".endc"]
    output = run_in_signoff_mode("conductances against finite differences", "\n".join(lines), tmp_path)
    point = {"corner": "tt", "temp": 27, "l": 1, "vds": vds, "vsb": vsb, "vgs": vgs}
    assert table.lookup("id", **point) == pytest.approx(spice.printed(output, "idmid"), rel=0.005, abs=0)
    assert table.lookup("gm", **point) == pytest.approx(spice.printed(output, "gmfd"), rel=0.01, abs=0)
    assert table.lookup("gds", **point) == pytest.approx(spice.printed(output, "gdsfd"), rel=0.01, abs=0)
    # a larger V_SB lowers the current
    assert table.lookup("gmb", **point) == pytest.approx(-spice.printed(output, "gmbfd"), rel=0.01, abs=0)
    assert table.lookup("vth", **point) == pytest.approx(spice.printed(output, "vthop"), rel=0.005, abs=0)
    assert table.lookup("vdsat", **point) == pytest.approx(spice.printed(output, "vdsatop"), rel=0.005, abs=0)


@pytest.mark.parametrize("name, load", [("nfet_01v8_lvt", 5e3), ("pfet_01v8_lvt", 2e4)])
def test_thermal_noise_matches_a_common_source_stage(tmp_path, name, load):
    table = tables.load(name, tables_folder())
    dev = devices.device(name)
    pol, vgs, vds, vsb, freq = dev.polarity, 0.9, 0.6, 0.4, 1e6
    point = {"corner": "tt", "temp": 27, "l": 1, "vds": vds, "vsb": vsb, "vgs": vgs}
    current = table.lookup("id", **point)
    vdd = vds + current * load
    body = "\n".join([
        f"vdd dd 0 {pol * vdd}", f"vg g 0 {pol * vgs} ac 1", f"vb b 0 {-pol * vsb}",
        f"rl dd d {load} noisy=0",
        f"x1 d g 0 b {dev.subckt} w={devices.W_REF} l=1",
        ".control", "set num_threads=1", "op", f"let vds = {pol} * v(d)", "print vds",
        f"noise v(d) vg lin 1 {freq} {freq}", "setplot noise1", "let out = onoise_spectrum",
        "print out", ".endc"])
    output = run_in_signoff_mode("common-source stage into a noiseless load", body, tmp_path)
    assert spice.printed(output, "vds") == pytest.approx(vds, abs=5e-3)
    gds = table.lookup("gds", **point)
    impedance = load / (1 + load * gds)
    density = table.lookup("sth", **point) + table.lookup("sfl", freq=freq, **point)
    assert math.sqrt(density) * impedance == pytest.approx(spice.printed(output, "out"), rel=0.02, abs=0)


def test_both_sides_of_the_nvt_bin_edge_match_ngspice(tmp_path):
    table = tables.load("nfet_03v3_nvt", tables_folder())
    dev = devices.device("nfet_03v3_nvt")
    lengths = (0.595, 0.6, 0.61)
    lines = ["vg g 0 0.2", "vd d 0 0.5", ".control", "set num_threads=1", "op"]
    lines[2:2] = [f"x{i} d g 0 0 {dev.subckt} w={devices.W_REF} l={l}" for i, l in enumerate(lengths)]
    for i in range(len(lengths)):
        lines += [f"let id{i} = @m.x{i}.{dev.inner}[id]", f"let gm{i} = @m.x{i}.{dev.inner}[gm]", f"print id{i} gm{i}"]
    output = run_in_signoff_mode("nfet_03v3_nvt on both sides of L = 0.6 um", "\n".join(lines + [".endc"]), tmp_path,
                                 corner="sf")
    for i, l in enumerate(lengths):
        point = {"corner": "sf", "temp": 27, "l": l, "vds": 0.5, "vgs": 0.2}
        current = spice.printed(output, f"id{i}")
        assert table.lookup("id_w", **point) == pytest.approx(current / devices.W_REF, rel=0.03, abs=0), l
        assert table.lookup("gm_id", **point) == pytest.approx(spice.printed(output, f"gm{i}") / current,
                                                               rel=0.03, abs=0), l


# a point between grid points on every axis
OFF_GRID = {"nfet_01v8_lvt": {"l": 1.2, "vgs": 0.61, "vds": 0.33, "vsb": 0.1},
            "pfet_01v8_lvt": {"l": 1.1, "vgs": 0.66, "vds": 0.37, "vsb": 0.1},
            "nfet_03v3_nvt": {"l": 0.65, "vgs": 0.31, "vds": 0.45, "vsb": 0.1}}


@pytest.mark.parametrize("name", sorted(OFF_GRID))
def test_a_point_between_grid_points_matches_ngspice(tmp_path, name):
    table = tables.load(name, tables_folder())
    dev = devices.device(name)
    point = OFF_GRID[name]
    pol, inner = dev.polarity, f"@m.x1.{dev.inner}"
    body = "\n".join([
        f"vg g 0 {pol * point['vgs']}", f"vd d 0 {pol * point['vds']}", f"vb b 0 {-pol * point['vsb']}",
        f"x1 d g 0 b {dev.subckt} w={devices.W_REF} l={point['l']}", ".control", "set num_threads=1", "op",
        f"let idop = abs({inner}[id])", f"let gmop = {inner}[gm]", f"let gdsop = {inner}[gds]",
        "print idop gmop gdsop", ".endc"])
    output = run_in_signoff_mode(f"{name} between grid points", body, tmp_path)
    for q in ("id", "gm", "gds"):
        assert table.lookup(q, corner="tt", temp=27, **point) == pytest.approx(
            spice.printed(output, f"{q}op"), rel=0.03, abs=0), q


# a listed miss: BSIM4 reports only the constant part of the overlap capacitance, and the
# pfet's bias-dependent part adds 2.2 aF to cgd in saturation
CGD_MISS = pytest.mark.xfail(strict=True, reason="odelta:miss:pfet_cgd_saturation in signoff/pending")


@pytest.mark.parametrize("name, vgs", [("nfet_01v8_lvt", 0.3), ("nfet_01v8_lvt", 0.9), ("pfet_01v8_lvt", 0.3),
                                       pytest.param("pfet_01v8_lvt", 0.9, marks=CGD_MISS)])
def test_gate_capacitances_match_an_ac_run(tmp_path, name, vgs):
    table = tables.load(name, tables_folder())
    dev = devices.device(name)
    pol, vds, vsb, freq = dev.polarity, 0.6, 0.2, 1e6
    omega = 2 * math.pi * freq
    body = "\n".join([
        f"vg g 0 {pol * vgs} ac 1", f"vd d 0 {pol * vds} ac 0", f"vb b 0 {-pol * vsb}", "vs s 0 0 ac 0",
        f"x1 d g s b {dev.subckt} w={devices.W_REF} l=1",
        ".control", "set num_threads=1",
        f"ac lin 1 {freq} {freq}", f"let cggac = -imag(vg#branch) / {omega}", "print cggac",
        "alter vg ac = 0", "alter vd ac = 1",
        f"ac lin 1 {freq} {freq}", f"let cgdac = imag(vg#branch) / {omega}",
        f"let cddac = -imag(vd#branch) / {omega}", "print cgdac cddac", "alter vd ac = 0", "alter vs ac = 1",
        f"ac lin 1 {freq} {freq}", f"let cgsac = imag(vg#branch) / {omega}", "print cgsac", ".endc"])
    output = run_in_signoff_mode("gate capacitances by ac", body, tmp_path)
    point = {"corner": "tt", "temp": 27, "l": 1, "vds": vds, "vsb": vsb, "vgs": vgs}
    assert table.lookup("cgg", **point) == pytest.approx(spice.printed(output, "cggac"), rel=0.02, abs=0)
    assert table.lookup("cgs", **point) == pytest.approx(spice.printed(output, "cgsac"), rel=0.02, abs=0)
    drain = table.lookup("cdd", **point) + table.lookup("cjd", **point)
    assert drain == pytest.approx(spice.printed(output, "cddac"), rel=0.02, abs=0)
    assert table.lookup("cgd", **point) == pytest.approx(spice.printed(output, "cgdac"), rel=0.02, abs=0)


def test_noise_where_the_kit_gives_none_fails():
    table = tables.load("nfet_03v3_nvt", tables_folder())
    with pytest.raises(TableError, match="the model gives no sth for nfet_03v3_nvt"):
        table.lookup("sth", corner="tt", temp=27, l=0.5, vds=0.05, vgs=1.8)
    assert table.lookup("sth", corner="tt", temp=27, l=0.5, vds=0.6, vgs=1.8) > 0


def test_pfet_figures_are_magnitudes(pfet):
    point = {"corner": "tt", "temp": 27, "l": 1, "vds": 0.6, "vsb": 0.2}
    for out in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat", "sth", "sfl"):
        assert pfet.lookup(out, vgs=0.9, **point) > 0, out
    assert pfet.lookup("vdsat", vgs=0.9, **point) < pfet.lookup("vgs", vgs=0.9, **point)

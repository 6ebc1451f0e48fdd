import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from odelta import characterise, devices
from odelta.characterise import CharacteriseError
from odelta.cli import main

NVT = ["characterise", "--device", "nfet_03v3_nvt", "--corner", "tt", "--temp", "27"]


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def fake_kit(tmp_path, models=True):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* no models\n")
    if models:
        shutil.copy(devices.model_file(), combined / "continuous" / "models_fet.spice")
    return tmp_path


# BAD INPUT
def test_no_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(NVT + ["--out", str(tmp_path)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, models=False)))
    assert main(NVT + ["--out", str(tmp_path / "tables")]) == 1
    path = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    assert f"no model file at {path}" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_other_kit_fails(tmp_path, capsys):
    assert main(["--kit", "nokit"] + NVT + ["--out", str(tmp_path)]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


@pytest.mark.parametrize("option, message", [
    (["--device", "nfet_nodevice"], "no device 'nfet_nodevice'"),
    (["--corner", "xx"], "no corner 'xx'"),
    (["--temp", "126"], "no temperature 126 C: the kit's models hold -40 C to 125 C"),
    (["--temp", "-41"], "no temperature -41 C"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
])
def test_bad_options_fail(tmp_path, capsys, option, message):
    assert main(["characterise", "--out", str(tmp_path)] + option) == 1
    assert message in capsys.readouterr().err


def test_failed_ngspice_run_names_device_corner_temperature_and_log(tmp_path, monkeypatch, capsys):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'odelta-done -40'\necho 'Error: singular matrix'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "tables"
    assert main(["characterise", "--device", "nfet_03v3_nvt", "--corner", "sf", "--out", str(out)]) == 1
    err = capsys.readouterr().err
    log = out / "runs" / "nfet_03v3_nvt_sf" / "run.log"
    assert f"ngspice failed on nfet_03v3_nvt at corner sf, 27 C; log in {log}" in err
    assert "singular matrix" in log.read_text()
    assert not (out / "nfet_03v3_nvt.npz").exists()


def test_run_outside_hspice_mode_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'odelta-done 27'\n"))
    out = tmp_path / "tables"
    assert main(NVT + ["--out", str(out)]) == 1
    log = out / "runs" / "nfet_03v3_nvt_tt" / "run.log"
    assert (f"ngspice ran nfet_03v3_nvt at corner tt without ngbehavior=hsa, the mode of sign-off; log in {log}"
            in capsys.readouterr().err)
    assert not (out / "nfet_03v3_nvt.npz").exists()


@pytest.mark.parametrize("flip", [2, 3])
def test_bin_other_than_the_hspice_rule_fails(flip):
    dev = devices.device("nfet_03v3_nvt")
    bins = devices.model_bins(dev)
    lengths = devices.lengths(dev, bins)
    models = [devices.bin_at(bins, l).name for l in lengths]
    characterise.check_bins(dev, lengths, bins, models)
    models[flip] = models[5 - flip]
    with pytest.raises(CharacteriseError, match=f"ngspice chose {models[flip]} for nfet_03v3_nvt at "
                                                f"L = {lengths[flip]:g} um, where ngbehavior=hsa takes"):
        characterise.check_bins(dev, lengths, bins, models)


# INTERRUPTS
def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return Path(f"/proc/{pid}/stat").read_text().split()[2] != "Z"


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT])
def test_interrupt_leaves_no_scratch_folder_and_no_table(tmp_path, sig):
    path = fake_ngspice(tmp_path, "echo $$ > pid\nexec sleep 120\n")
    out = tmp_path / "tables"
    argv = NVT + ["--corner", "ss", "--corner", "ff", "--jobs", "2", "--out", str(out)]
    # SIGINT is restored to KeyboardInterrupt, which a shell may have turned off for background jobs
    code = ("import signal, sys; signal.signal(signal.SIGINT, signal.default_int_handler); "
            f"from odelta.cli import main; sys.exit(main({argv!r}))")
    proc = subprocess.Popen([sys.executable, "-c", code], env={**os.environ, "PATH": path},
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pids = []
    try:
        for _ in range(400):
            found = sorted(out.glob("runs/*/pid"))
            if len(found) == 2 and all(p.read_text().strip() for p in found):
                pids = [int(p.read_text()) for p in found]
                break
            time.sleep(0.05)
        assert len(pids) == 2, "the two runs did not start"
        proc.send_signal(sig)
        _, err = proc.communicate(timeout=60)
        for _ in range(100):
            if not any(alive(pid) for pid in pids):
                break
            time.sleep(0.05)
        assert proc.returncode != 0
        if sig == signal.SIGTERM:
            assert "odelta: characterise stopped by SIGTERM" in err
        assert not out.exists(), sorted(str(p) for p in out.rglob("*"))
        assert not any(alive(pid) for pid in pids)
    finally:
        proc.kill()
        proc.communicate()
        for pid in pids:
            if alive(pid):
                os.kill(pid, signal.SIGKILL)


def test_interrupt_keeps_the_tables_that_were_there(tmp_path):
    out = tmp_path / "tables"
    out.mkdir()
    (out / "nfet_03v3_nvt.npz").write_bytes(b"earlier table")
    path = fake_ngspice(tmp_path, "echo $$ > pid\nexec sleep 120\n")
    argv = NVT + ["--out", str(out)]
    proc = subprocess.Popen([sys.executable, "-c", f"import sys; from odelta.cli import main; sys.exit(main({argv!r}))"],
                            env={**os.environ, "PATH": path}, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    pid = None
    try:
        for _ in range(400):
            marker = out / "runs" / "nfet_03v3_nvt_tt" / "pid"
            if marker.is_file() and marker.read_text().strip():
                pid = int(marker.read_text())
                break
            time.sleep(0.05)
        assert pid, "the run did not start"
        proc.send_signal(signal.SIGTERM)
        proc.communicate(timeout=60)
        assert proc.returncode == 1
        assert sorted(p.name for p in out.iterdir()) == ["nfet_03v3_nvt.npz"]
        assert (out / "nfet_03v3_nvt.npz").read_bytes() == b"earlier table"
    finally:
        proc.kill()
        proc.communicate()
        if pid and alive(pid):
            os.kill(pid, signal.SIGKILL)


# GARBLED RUN OUTPUT
def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "noise_27"
    path.write_text(" frequency onoise.m.x0.msky130_fd_pr__nfet_03v3_nvt.id\n 1.0 2.0e-12\n 1.0 garbled\n")
    with pytest.raises(CharacteriseError, match=f"{path}: unparsed line"):
        characterise._blocks(path)


def test_short_sweep_fails(tmp_path):
    dev = devices.device("nfet_03v3_nvt")
    path = tmp_path / "dc_27"
    names = ["v-sweep", "v(g)", "v(d)", "v(b)"] + [f"@m.x0.{dev.inner}[{p}]" for p in characterise.OP]
    path.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n")
    with pytest.raises(CharacteriseError, match="1 sweeps, expected 10"):
        characterise._dc(path, dev, 1)


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice wrote no"):
        characterise._blocks(tmp_path / "dc_27")


# ONE SMALL RUN
def test_one_corner_builds_a_table_that_reads_back(tmp_path, capsys):
    assert main(NVT + ["--out", str(tmp_path)]) == 0
    assert "[1 of 1] nfet_03v3_nvt tt 27 C" in capsys.readouterr().out
    from odelta import tables
    table = tables.load("nfet_03v3_nvt", tmp_path)
    assert table.corners == ["tt"] and table.temps == [27.0]
    assert table.lookup("gm_id", corner="tt", temp=27, l=0.6, vds=0.3, vgs=0.4) > 0
    assert not (tmp_path / "runs").exists()
    assert sorted(p.name for p in Path(tmp_path).iterdir()) == ["nfet_03v3_nvt.npz"]


def test_a_warning_on_stderr_does_not_split_a_marker(tmp_path, monkeypatch, capsys):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'odelta-done -40'\nprintf 'odelta-don'\necho 'Warning: Eta0' >&2\n"
                    "echo 'e 27'\necho 'Error: stop here'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "tables"
    assert main(["characterise", "--device", "nfet_03v3_nvt", "--corner", "ss", "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert "[2 of 3] nfet_03v3_nvt ss 27 C" in captured.out
    assert "at corner ss, 125 C" in captured.err

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from odelta import sizing
from odelta.cli import main

from kit import tables_folder

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "tia.toml"
LIMITS = ROOT / "signoff" / "tia.limits.toml"
DESIGN = ROOT / "build" / "tia" / "design.json"


def fails(argv, message, capsys, out=None):
    """One line on stderr holding message, nothing on stdout, exit 1 and no output path."""
    assert main(argv) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("odelta: ") and captured.err.count("\n") == 1, captured.err
    assert message in captured.err
    assert captured.out == ""
    if out is not None:
        assert not out.exists()


def spec_copy(folder, edit=lambda text: text, limits="limits.toml"):
    """specs/tia.toml in folder, with its limits path relative to that folder."""
    folder.mkdir(parents=True, exist_ok=True)
    text = re.sub(r'^limits = .*$', f'limits = "{limits}"', SPEC.read_text(), count=1, flags=re.M)
    (folder / "tia.toml").write_text(edit(text))
    return folder / "tia.toml"


# SPECIFICATION
@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('limits = "limits.toml"\n', 'limits = "limits.toml"\nflavour = 1\n'),
     "unknown key 'flavour' at the top level"),
    (lambda t: t + "\n[switches]\nl = 0.15\n", "unknown key 'switches' at the top level"),
    (lambda t: t.replace("reset = 10e-9", "reset = 10e-9\nrest = 10e-9"), "unknown key 'rest' in [timing]"),
    (lambda t: t + "\n[boost.extra]\nw = 1.0\n", "unknown key 'extra' in [boost]"),
    (lambda t: t.replace("[timing]", "[[timing]]"), "'timing' must be a table"),
    (lambda t: t.replace("c_l = 1.0e-12", "c_l = inf"), "[load] c_l is missing or not a finite number"),
    (lambda t: t.replace("c_l = 1.0e-12", "c_l = nan"), "[load] c_l is missing or not a finite number"),
    (lambda t: t.replace("c_l = 1.0e-12", "c_l = -1.0e-18"), "[load] c_l is missing or not a finite number"),
    (lambda t: t.replace('limits = "limits.toml"', "limits = 3"), "'limits' must name a file"),
    (lambda t: t.replace("pair = [[1.0, 15]]", "pair = [[1.0, 15, 2]]"), "[search] pair is missing or not a list"),
    (lambda t: t.replace("pair = [[1.0, 15]]", "pair = []"), "[search] pair is missing or not a list"),
    (lambda t: t.replace("sink = [[8.0, 14]]", "sink = [[8.0, -14]]"), "[search] sink is missing or not a list"),
    (lambda t: t.replace("load = [[8.0, 14]]", "load = 8.0"), "[search] load is missing or not a list"),
    (lambda t: t.replace("load = [[8.0, 14]]", ""), "[search] load is missing or not a list"),
])
def test_bad_specification_fails_before_sizing(tmp_path, capsys, edit, message):
    spec = spec_copy(tmp_path / "spec", edit)
    out = tmp_path / "out" / "design.json"
    fails(["size", str(spec), "--out", str(out)], f"{spec}: {message}", capsys, out.parent)


def test_specification_just_inside_loads(tmp_path):
    spec = sizing.load_spec(spec_copy(tmp_path, lambda t: t.replace("c_l = 1.0e-12", "c_l = 0")))
    assert spec["load"]["c_l"] == 0
    assert spec["limits"] == str(tmp_path / "limits.toml")


def test_missing_specification_fails(tmp_path, capsys):
    out = tmp_path / "out" / "design.json"
    fails(["size", str(tmp_path / "none.toml"), "--out", str(out)],
          f"no sizing specification {tmp_path / 'none.toml'}", capsys, out.parent)


@pytest.mark.parametrize("text", ["[timing\nt_int = ", "\xff\xfe"])
def test_unreadable_specification_fails(tmp_path, capsys, text):
    bad = tmp_path / "tia.toml"
    bad.write_bytes(text.encode("latin-1"))
    out = tmp_path / "out" / "design.json"
    fails(["size", str(bad), "--out", str(out)], f"{bad} is not a readable sizing specification", capsys,
          out.parent)


def test_specification_that_is_a_folder_fails(tmp_path, capsys):
    out = tmp_path / "out" / "design.json"
    fails(["size", str(tmp_path), "--out", str(out)], f"cannot read sizing specification {tmp_path}", capsys,
          out.parent)


# LIMITS PATH
def test_limits_path_is_not_taken_from_the_working_folder(tmp_path, capsys, monkeypatch):
    spec = spec_copy(tmp_path / "spec")
    work = tmp_path / "work"
    work.mkdir()
    (work / "limits.toml").write_text(LIMITS.read_text())
    monkeypatch.chdir(work)
    out = tmp_path / "out" / "design.json"
    fails(["size", str(spec), "--out", str(out)], f"no limits file {tmp_path / 'spec' / 'limits.toml'}", capsys,
          out.parent)


def test_limits_path_is_taken_from_the_specification_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("ODELTA_TABLES", str(tables_folder().resolve()))
    spec = spec_copy(tmp_path / "spec")
    (tmp_path / "spec" / "limits.toml").write_text(LIMITS.read_text())
    work = tmp_path / "work"
    work.mkdir()
    monkeypatch.chdir(work)
    out = tmp_path / "out" / "design.json"
    assert main(["size", str(spec), "--out", str(out)]) == 0, capsys.readouterr().err
    assert json.loads(out.read_text())["choice"] == json.loads(DESIGN.read_text())["choice"]


def test_missing_limits_file_fails(tmp_path, capsys):
    spec = spec_copy(tmp_path, limits="none.toml")
    out = tmp_path / "out" / "design.json"
    fails(["size", str(spec), "--out", str(out)], f"no limits file {tmp_path / 'none.toml'}", capsys, out.parent)


# NOISE
@pytest.mark.parametrize("option, message", [
    (["--freq", "0"], "--freq must be positive, not 0"),
    (["--freq", "inf"], "--freq must be a finite number, not inf"),
    (["--cin", "inf"], "--cin must be a finite number, not inf"),
    (["--cin", "nan"], "--cin must be a finite number, not nan"),
    (["--cin=-1e-18"], "--cin must not be negative, not -1e-18"),
    (["--cp=-1e-18"], "--cp must not be negative, not -1e-18"),
    (["--temp=-273.16"], "--temp -273.16 C is not above absolute zero"),
    (["--rf", "0"], "--rf must be positive, not 0"),
    (["--tint", "2.01e-6"], "--tint 2.01e-06 s is longer than --period 2e-06 s"),
    (["--lag", "1.99e-6"], "--lag 1.99e-06 s is not shorter than --tint 1.99e-06 s"),
    (["--cf", "1e-300"], "beyond the floating-point range"),
])
def test_bad_noise_option_fails(capsys, option, message):
    fails(["noise"] + option, message, capsys)


@pytest.mark.parametrize("option", [["--freq", "1e-3"], ["--freq", "1e6"], ["--cin", "0"], ["--temp=-273.1"],
                                    ["--tint", "2e-6"], ["--lag", "1.98e-6"]])
def test_noise_option_just_inside_passes(capsys, option):
    assert main(["noise"] + option) == 0
    assert "total" in capsys.readouterr().out


def test_zero_frequency_exits_without_a_traceback(tmp_path):
    result = subprocess.run([sys.executable, "-m", "odelta.cli", "noise", "--freq", "0"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "odelta: --freq must be positive, not 0\n"
    assert result.stdout == ""


# NETLIST
def design_without(*keys):
    design = json.loads(DESIGN.read_text())
    parent = design
    for key in keys[:-1]:
        parent = parent[key]
    del parent[keys[-1]]
    return json.dumps(design)


@pytest.mark.parametrize("text, message", [
    ("{", " is not a readable design"),
    ("[]", ": the top level is missing or not an object"),
    (design_without("groups"), ": groups is missing or not an object"),
    (design_without("groups", "tail", "w"), ": groups.tail.w is missing or not a positive number"),
    (design_without("groups", "reset_in"), ": groups.reset_in is missing or not an object"),
    (design_without("capacitors", "c_comp"), ": capacitors.c_comp is missing or not a positive number"),
])
def test_damaged_design_writes_no_netlist(tmp_path, capsys, text, message):
    design = tmp_path / "design.json"
    design.write_text(text)
    out = tmp_path / "cells"
    fails(["netlist", "--out", str(out), "--design", str(design)], f"{design}{message}", capsys, out)


def test_missing_design_writes_no_netlist(tmp_path, capsys):
    out = tmp_path / "cells"
    fails(["netlist", "--out", str(out), "--design", str(tmp_path / "none.json")],
          f"no design {tmp_path / 'none.json'}", capsys, out)


def test_cells_without_the_design_are_written_without_it(tmp_path, capsys):
    out = tmp_path / "cells"
    assert main(["netlist", "cf_bank", "--out", str(out), "--design", str(tmp_path / "none.json")]) == 0
    assert [path.name for path in out.iterdir()] == ["cf_bank.spice"]

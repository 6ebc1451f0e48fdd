import importlib.util
import math
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "collect", Path(__file__).parents[1] / "doc" / "studies" / "amplifier" / "collect.py")
collect = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collect)


def write_run(folder, noise=50.0, skip=None):
    for bench, (log, names) in collect.FIGURES.items():
        for index, corner in enumerate(collect.CORNERS):
            if (bench, corner) == skip:
                continue
            path = folder / "build" / "signoff" / f"tia.sim.{bench}" / "spec" / bench / corner / log
            path.parent.mkdir(parents=True, exist_ok=True)
            lines = [f"{name} = {noise + index if name == 'in_10k_fa' else 1.0e6 if name == 'f_cl_hz' else 2.5}"
                     for name in names]
            path.write_text("\n".join(lines) + "\n")


# WORST
@pytest.mark.parametrize("greatest, expected", [(True, ("fs_hot", 60.0)), (False, ("tt", 50.0))])
def test_worst_in_both_orders(greatest, expected):
    forward = {"tt": 50.0, "fs_hot": 60.0}
    backward = {"fs_hot": 60.0, "tt": 50.0}
    assert collect.worst(forward, greatest) == expected
    assert collect.worst(backward, greatest) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(collect.StudyError):
        collect.worst({}, True)


# READING
def test_run_reads_every_corner(tmp_path):
    write_run(tmp_path)
    run, failed = collect.read_run(tmp_path)
    assert failed == []
    assert collect.rows(run)["noise"] == ("fs_hot", 57.0)


def test_run_without_a_figure_is_listed_and_left_out_of_the_worst(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "build" / "signoff" / "tia.sim.noise" / "spec" / "noise" / "fs_hot" / "command.log"
    log.write_text("noise: ngspice failed\n")
    run, failed = collect.read_run(tmp_path)
    assert [(bench, corner) for bench, corner, _ in failed] == [("noise", "fs_hot")]
    assert collect.rows(run)["noise"] == ("sf_cold", 56.0)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, skip=("noise", "ss_hot"))
    with pytest.raises(collect.StudyError, match="no log"):
        collect.read_run(tmp_path)


@pytest.mark.parametrize("text, message", [("gain = 1\n", "prints no gain_db"),
                                           ("gain_db = high\n", "not a number"),
                                           ("gain_db = nan\n", "prints gain_db = nan")])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(collect.StudyError, match=message):
        collect.printed(text, "gain_db", "run.log")


def test_last_printed_value_is_taken():
    assert collect.printed("gain_db = 1.0\ngain_db = 1.3788e+02\n", "gain_db", "run.log") == 137.88


# TWO-LOAD SPLIT
def test_split_against_hand_calculation():
    # fixed 20 fA/rtHz, aliased 30 fA/rtHz at 1 MHz: the aliased power halves at 0.5 MHz
    base = {"amplifier_fa": math.sqrt(20 ** 2 + 30 ** 2), "f_cl_hz": 1e6}
    loaded = {"amplifier_fa": math.sqrt(20 ** 2 + 30 ** 2 / 2), "f_cl_hz": 0.5e6}
    fixed, aliased = collect.split(base, loaded)
    assert fixed == pytest.approx(20, rel=1e-9)
    assert aliased == pytest.approx(30, rel=1e-9)


def test_split_needs_the_loaded_run_slower():
    run = {"amplifier_fa": 40.0, "f_cl_hz": 1e6}
    with pytest.raises(collect.StudyError, match="not below"):
        collect.split(run, dict(run))


def test_run_that_failed_its_check_keeps_its_figures_and_is_listed(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "build" / "signoff" / "tia.sim.linearity" / "spec" / "linearity" / "ss_cold" / "run.log"
    log.write_text(log.read_text() + 'Error: RHS "span_under_800_mv" invalid\n')
    run, failed = collect.read_run(tmp_path)
    assert failed == [("linearity", "ss_cold", 'Error: RHS "span_under_800_mv" invalid')]
    assert run["linearity"]["ss_cold"]["inl_pct"] == 2.5
    marked = collect.cell({"nonlinearity": ("ss_cold", 2.5)}, "nonlinearity", 3, failed)
    assert marked == "2.500* (ss_cold)"
    assert collect.cell({"nonlinearity": ("tt", 2.5)}, "nonlinearity", 3, failed) == "2.500 (tt)"


# CANDIDATE NETLISTS
CANDIDATES_SPEC = importlib.util.spec_from_file_location(
    "candidates", Path(__file__).parents[1] / "doc" / "studies" / "amplifier" / "candidates.py")
candidates = importlib.util.module_from_spec(CANDIDATES_SPEC)
CANDIDATES_SPEC.loader.exec_module(candidates)


def test_candidates_write_the_committed_netlists(tmp_path):
    # resized needs the sizer's drawing of full_grid.toml and is left out
    candidates.main(tmp_path)
    committed = candidates.HERE / "netlists"
    written = sorted(path.name for path in tmp_path.glob("*.spice"))
    assert written and set(written) <= {path.name for path in committed.glob("*.spice")}
    for name in written:
        assert (tmp_path / name).read_text() == (committed / name).read_text(), name


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XMsinka_f0 fa cmfb vss vss", "XMsinka_f0 fa cmfb vdd vss"),
     "is not an nfet with its source on vss"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMreplica_sink_f")),
     "has no group replica_sink"),
    (lambda text: text.replace("XMbias_p_f0 vbp vbp vdd vdd", "XMbias_p_f0 vbp ibias vss vss").replace(
        "XMbias_p_f0 vbp ibias vss vss sky130_fd_pr__pfet", "XMbias_p_f0 vbp ibias vss vss sky130_fd_pr__nfet"),
     "nfets on ibias without degeneration: bias_p"),
])
def test_degeneration_refuses_a_netlist_it_cannot_read(edit, message):
    cells = candidates.tree_cells(candidates.ADOPTED)
    with pytest.raises(ValueError, match=message):
        candidates.with_degeneration(edit(cells), 0.05, 0.035, 0.0)


def test_common_source_boosters_refuse_an_amplifier_without_their_ports():
    cells = candidates.tree_cells(candidates.ADOPTED).replace("cmfb ga gb", "cmfb ga", 1)
    with pytest.raises(ValueError, match="has no .subckt ota"):
        candidates.with_cs_boosters(cells, (2, 2, 4), (0.42, 8, 1), 32)

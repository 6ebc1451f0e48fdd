import math
import re
import sys
import time
from pathlib import Path

CORNERS = ("tt", "tt_low", "ss_cold", "ff_hot", "ss_hot", "ff_cold", "sf_cold", "fs_hot")
# bench: (log file, figures read from it)
FIGURES = {
    "gain": ("run.log", ("gain_db", "trim_code")),
    "linearity": ("run.log", ("inl_pct", "span_mv")),
    "current": ("run.log", ("idd_ua", "ivcmo_ua", "ivcmi_ua")),
    "loop": ("command.log", ("dc_db", "pm_deg", "sat_margin_mv")),
    "noise": ("command.log", ("in_10k_fa", "amplifier_fa", "reset_fa", "f_cl_hz")),
}
# row: (bench, figure, worst is the greatest)
ROWS = {"noise": ("noise", "in_10k_fa", True), "loop_gain": ("loop", "dc_db", False),
        "phase_margin": ("loop", "pm_deg", False), "gain_low": ("gain", "gain_db", False),
        "gain_high": ("gain", "gain_db", True), "nonlinearity": ("linearity", "inl_pct", True),
        "current": ("current", "idd_ua", True), "saturation": ("loop", "sat_margin_mv", False)}


# what a bench writes to its log when a run fails one of its own checks
FAILED = re.compile(r"^(?:Error: .*|(?:loop|noise): .*)$", re.M)


class StudyError(ValueError):
    pass


# READING
def printed(text, name, where):
    """The last value printed as 'name = value'; ngspice prints floats, the scripts print them too."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise StudyError(f"{where} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise StudyError(f"{where} prints {name} = {found[-1]}, not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where} prints {name} = {found[-1]}")
    return value


def read_run(folder):
    """{bench: {corner: {figure: value}}} from one candidate's run folder, and the runs that printed
    no figure or failed a check of their bench, as (bench, corner, reason). A run that failed a check
    keeps the figures that it printed. A missing log fails: the bench was not run there."""
    folder = Path(folder)
    out, failed = {}, []
    for bench, (log, names) in FIGURES.items():
        out[bench] = {}
        for corner in CORNERS:
            path = folder / "build" / "signoff" / f"tia.sim.{bench}" / "spec" / bench / corner / log
            try:
                text = path.read_text()
            except OSError:
                raise StudyError(f"no log {path}") from None
            check = FAILED.search(text)
            if check:
                failed.append((bench, corner, check.group(0)))
            try:
                out[bench][corner] = {name: printed(text, name, path.relative_to(folder)) for name in names}
            except StudyError as error:
                if not check:
                    failed.append((bench, corner, str(error)))
    return out, failed


# JUDGING
def worst(values, greatest):
    """(corner, value) of the greatest or least value; the first corner in CORNERS order wins a tie."""
    if not values:
        raise StudyError("no corner to pick a worst from")
    pick = max if greatest else min
    corner = pick(values, key=lambda c: values[c])
    return corner, values[corner]


def rows(run):
    out = {}
    for row, (bench, figure, greatest) in ROWS.items():
        out[row] = worst({c: run[bench][c][figure] for c in run[bench]}, greatest)
    return out


def split(base, loaded):
    """Fixed and aliased parts (fA/rtHz) of the amplifier's noise at the base load, from the same
    corner at two loads, with the aliased power taken proportional to the closed-loop bandwidth."""
    a1, f1 = base["amplifier_fa"] ** 2, base["f_cl_hz"]
    a2, f2 = loaded["amplifier_fa"] ** 2, loaded["f_cl_hz"]
    if not f2 < f1:
        raise StudyError(f"the loaded run's bandwidth {f2:.4g} Hz is not below the base run's {f1:.4g} Hz")
    slope = (a1 - a2) / (f1 - f2)
    fixed = a1 - slope * f1
    return math.copysign(math.sqrt(abs(fixed)), fixed), math.copysign(math.sqrt(abs(slope * f1)), slope)


# TABLE
def cell(r, row, digits, failed):
    """A worst with its corner, starred where that corner's run failed a check of its bench."""
    corner, value = r[row]
    bench = ROWS[row][0]
    star = "*" if any(b == bench and c == corner for b, c, _ in failed) else ""
    return f"{value:.{digits}f}{star} ({corner})"


def table(names, folder):
    """The study's table; a run that printed no figure or failed a check of its bench is named under
    the table, a worst is taken over the corners that printed a figure, and a star marks a worst
    from a failed run."""
    folder = Path(folder)
    lines = ["| Candidate | Noise, worst (fA/rtHz) | Reset, fixed, aliased at that corner | Loop gain, least (dB) | "
             "Phase margin (deg) | Gain (dB) | Nonlinearity (%) | Current (uA) | Saturation (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for name in names:
        (base, base_failed), (loaded, loaded_failed) = (read_run(folder / f"run_{name}"),
                                                        read_run(folder / f"run_{name}_1p"))
        for label, run, failed in ((name, base, base_failed), (f"{name}, 1 pF more", loaded, loaded_failed)):
            r = rows(run)
            corner = r["noise"][0]
            parts = f"{run['noise'][corner]['reset_fa']:.1f}"
            if run is base and corner in loaded["noise"]:
                fixed, aliased = split(base["noise"][corner], loaded["noise"][corner])
                parts += f", {fixed:.1f}, {aliased:.1f}"
            lines.append(f"| {label} | {cell(r, 'noise', 1, failed)} | {parts} | {cell(r, 'loop_gain', 1, failed)} | "
                         f"{cell(r, 'phase_margin', 1, failed)} | {cell(r, 'gain_low', 2, failed)} to "
                         f"{cell(r, 'gain_high', 2, failed)} | {cell(r, 'nonlinearity', 3, failed)} | "
                         f"{cell(r, 'current', 3, failed)} | {cell(r, 'saturation', 1, failed)} |")
            notes += [f"- {label}, {bench} at {corner}: {reason}" for bench, corner, reason in failed]
    return "\n".join(lines + ([""] + notes if notes else []))


if __name__ == "__main__":
    try:
        logs = Path(sys.argv[1]).glob("run_*/build/signoff/tia.sim.*/spec/*/*/*.log")
        dates = sorted({time.strftime("%Y-%m-%d", time.gmtime(p.stat().st_mtime)) for p in logs})
        print(f"Written by doc/studies/amplifier/collect.py from the run folders of run.sh (signoff sim runs of "
              f"{', '.join(dates) or 'no date'}); candidates {', '.join(sys.argv[2:])}.\n")
        print(table(sys.argv[2:], sys.argv[1]))
    except StudyError as error:
        print(f"collect: {error}", file=sys.stderr)
        sys.exit(1)

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices, netlist, sizing, spice
from .cells import tia as tia_cell

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LAND = 0.2      # a prediction lands within this fraction of the simulation
NEED = 8        # points of ten that must land
QUANTITIES = ("gain_ohm", "current_ua", "noise_fa")
POINT_KEYS = {"name", "why", "c_f", "c_in", "leakage", "period", "budget", "process", "vdd", "temp", "cap", "res",
              "transient"}
NOISE_SEED = 21  # the transient's seed, off the sign-off seeds


class PredictError(ValueError):
    pass


# POINTS
def load_points(path):
    """The points file: the specification that every point starts from, and its [[point]] tables."""
    path = Path(path)
    data = sizing._toml(path, "points file")
    points = data.get("point")
    if not isinstance(data.get("spec"), str) or not isinstance(points, list) or not points:
        raise PredictError(f"{path}: needs 'spec' and at least one [[point]]")
    names = set()
    for point in points:
        unknown = sorted(set(point) - POINT_KEYS)
        if unknown:
            raise PredictError(f"{path}: point {point.get('name', '?')}: unknown key '{unknown[0]}'")
        for key in ("name", "why", "process"):
            if not isinstance(point.get(key), str) or not point[key]:
                raise PredictError(f"{path}: a point has no '{key}'")
        if point["name"] in names or not re.fullmatch(r"\w+", point["name"]):
            raise PredictError(f"{path}: point name '{point['name']}' is repeated or not a plain word")
        names.add(point["name"])
        for key in ("c_f", "c_in", "period", "vdd", "temp"):
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PredictError(f"{path}: point {point['name']}: '{key}' is missing or not a number")
        settings = (point.get("res", "nom"), point.get("cap", "nom"))
        if settings != ("nom", "nom") and not set(settings) <= {"high", "low"}:
            raise PredictError(f"{path}: point {point['name']}: the kit models res and cap both nominal or both at "
                               f"high or low, not {settings[0]} and {settings[1]}")
    if sum(1 for point in points if point.get("transient")) > 1:
        raise PredictError(f"{path}: the 256-period transient runs at one point only")
    return (path.parent / data["spec"]).resolve(), points


def point_spec(base, point):
    """The specification's text with the point's [point], one corner and period; the integration
    time is the period less the specification's reset."""
    text = base.read_text()
    limits = re.search(r'^limits = "([^"]+)"', text, re.M)
    text = text.replace(limits.group(0), f'limits = "{(base.parent / limits.group(1)).resolve()}"', 1)
    reset = float(re.search(r"^reset = (\S+)", text, re.M).group(1))
    block = (f"[point]\nc_f = {point['c_f']!r}\nc_in = {point['c_in']!r}\nleakage = {point.get('leakage', 0.0)!r}\n"
             + (f"budget = {point['budget']!r}\n" if "budget" in point else "")
             + f'\n[[point.corner]]\nname = "{point["name"]}"\nprocess = "{point["process"]}"\nvdd = {point["vdd"]!r}\n'
               f'temp = {point["temp"]!r}\ncap = "{point.get("cap", "nom")}"\nres = "{point.get("res", "nom")}"\n\n')
    start, end = text.index("[point]"), text.index("[timing]")
    text = text[:start] + block + text[end:]
    text = re.sub(r"^t_int = \S+", f"t_int = {point['period'] - reset!r}", text, flags=re.M)
    return re.sub(r"^period = \S+", f"period = {point['period']!r}", text, flags=re.M)


def with_sensor(text, c_in):
    """The netlist with the sensor's capacitance from each input to vss inside tia, so that every deck
    of every bench sees it; the sensor is the team's and not part of the block."""
    if c_in <= 0:
        return text
    match = re.search(r"^\.ends tia\s*$", text, re.M)
    ports = re.search(r"^\.subckt tia (.*)$", text, re.M)
    if not match or not ports or not {"inp", "inn", "vss"} <= set(ports.group(1).split()):
        raise PredictError("the netlist has no tia with inp, inn and vss")
    sensor = f"Csensor_p inp vss {c_in!r}\nCsensor_n inn vss {c_in!r}\n"
    return text[:match.start()] + sensor + text[match.start():]


# BENCHES AT A POINT
def header(point):
    """The kit's combined models at the point's process, res and cap settings, temperature and supply,
    as sign-off writes one for a corner."""
    root = devices.kit_root() / "libs.tech" / "combined"
    process, res, cap = point["process"], point.get("res", "nom"), point.get("cap", "nom")
    names = {"nom": "typical", "high": "high", "low": "low"}
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{names[res]}__cap_{names[cap]}.spice", f"rescap/res_{names[res]}__cap_{names[cap]}__lin.spice"]
    params = "".join(f".param {name}={value}\n" for name, value in
                     (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                      ("mismatch_factor", 1)))
    return (f"* odelta predict: {point['name']}\n{params}"
            + "".join(f".include {root / name}\n" for name in files)
            + f".temp {point['temp']:g}\n.param vdd={point['vdd']:g}\n")


def deck_at(name, point, target_db):
    """A bench deck with the point's period, an input current that swings the outputs as at 138 dB,
    and the point's gain target."""
    text = (BENCHES / f"{name}.sp").read_text()
    edits = [(r"\.param per=2u ", f".param per={point['period'] * 1e6:g}u "),
             (r"\.param iin=40n ", f".param iin={40.0 * 10 ** ((sizing.NOMINAL_DB - target_db) / 20):.6g}n ")]
    if name == "gain":
        edits.append((r"^let target = 138\.02$", f"let target = {target_db:.4f}"))
    for pattern, value in edits:
        text, count = re.subn(pattern, value, text, count=1, flags=re.M)
        if count != 1:
            raise PredictError(f"benches/{name}.sp has no line for {pattern}")
    return text


def run_deck(folder, name, point, target_db):
    """ngspice on a bench deck at the point, as sign-off runs it: header, cells, deck."""
    text = header(point) + f".include {Path(folder).resolve() / 'cells.spice'}\n" + deck_at(name, point, target_db)
    log = spice.run(text, folder / name, "run", timeout=1800, init=spice.KIT_INIT)
    return log


def run_noise(folder, point, target_db, transient):
    work = folder / "noise"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("\n".join(spice.KIT_INIT) + "\n")
    (work / "header.spice").write_text(header(point))
    (work / "gain.sp").write_text(deck_at("gain", point, target_db))
    env = dict(os.environ, SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(work), SIGNOFF_TEMP=f"{point['temp']:g}", SIGNOFF_CORNER=point["name"],
               SPICE_USERINIT_DIR=str(work), ODELTA_GAIN_DECK=str(work / "gain.sp"), NOISE_SEED=str(NOISE_SEED),
               NOISE_TRANSIENT="1" if transient else "0")
    done = subprocess.run([sys.executable, str(BENCHES / "noise.py")], cwd=work, env=env, capture_output=True,
                          text=True, timeout=3600)
    (work / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SpiceError(f"the noise bench exited with {done.returncode}; log in {work / 'command.log'}")
    return done.stdout


# LANDING
def ratio(predicted, simulated):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        return math.nan
    return predicted / simulated


def lands(ratios):
    """Each ratio of prediction to simulation within LAND of one; a missing ratio never lands."""
    return all(math.isfinite(r) and abs(r - 1) <= LAND for r in ratios.values()) and set(ratios) == set(QUANTITIES)


def verdict(results, need=NEED):
    """(landed, failed reasons): the check fails when fewer than need points land, or when any point
    failed to size or to simulate."""
    landed = sum(1 for r in results if r.get("ratios") and lands(r["ratios"]))
    reasons = [f"{r['name']}: {r['error']}" for r in results if r.get("error")]
    if landed < need:
        reasons.append(f"{landed} of {len(results)} points landed, fewer than {need}")
    return landed, reasons


def table(results):
    rows = [f"{'point':<18}" + "".join(f"{q + ' pred/sim':>26}" for q in QUANTITIES) + f"{'landed':>8}"]
    for r in results:
        if r.get("error"):
            rows.append(f"{r['name']:<18}miss: {r['error']}")
            continue
        cells = "".join(f"{r['predicted'][q]:>10.4g} {r['simulated'][q]:>9.4g} {r['ratios'][q]:>5.2f}" for q in QUANTITIES)
        rows.append(f"{r['name']:<18}{cells}{'yes' if lands(r['ratios']) else 'no':>8}")
    return "\n".join(rows)


# RUN
def size_point(folder, point, spec_path):
    """The point sized and netlisted into its folder; the design, or the reason it failed."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spec = folder / "spec.toml"
        spec.write_text(point_spec(spec_path, point))
        design, _ = sizing.run(spec, folder / "design.json")
        cell = tia_cell.describe(design)
        text = "".join(netlist.subcircuit(c) for c in cell.children) + netlist.subcircuit(cell)
        (folder / "cells.spice").write_text(with_sensor(text, point["c_in"]))
    except (ValueError, OSError, spice.SpiceError) as error:
        return None, f"failed to size: {error}"
    return design, None


def simulate_point(folder, point, design, transient):
    """The point's predictions and simulations, and their ratios."""
    name, rows = point["name"], design["rows"]
    target_db = design["point"]["target_db"]
    predicted = {"gain_ohm": 10 ** (rows["gain"][name]["value"] / 20), "current_ua": rows["current"][name]["value"],
                 "noise_fa": rows["noise"][name]["value"]}
    result = {"name": name, "predicted": predicted}
    try:
        simulated = {"gain_ohm": 10 ** (spice.printed(run_deck(folder, "gain", point, target_db), "gain_db") / 20),
                     "current_ua": spice.printed(run_deck(folder, "current", point, target_db), "idd_ua"),
                     "noise_fa": spice.printed(run_noise(folder, point, target_db, transient), "in_10k_fa")}
    except (spice.SpiceError, OSError, subprocess.TimeoutExpired) as error:
        return dict(result, error=f"simulation failed: {error}")
    return dict(result, simulated=simulated, ratios={q: ratio(predicted[q], simulated[q]) for q in QUANTITIES})


def run(points_path, out, names=None, jobs=None, transient=True, need=NEED):
    """Every point sized in turn (a temperature off the tables is characterised once), then simulated,
    one point a worker and its benches one after another, one ngspice thread each."""
    spec_path, points = load_points(points_path)
    if names:
        unknown = sorted(set(names) - {p["name"] for p in points})
        if unknown:
            raise PredictError(f"{points_path} has no point {', '.join(unknown)}")
        points = [p for p in points if p["name"] in names]
    # absolute, since the noise bench runs in a folder of its own
    out = Path(out).resolve()
    sized = [(point, *size_point(out / point["name"], point, spec_path)) for point in points]
    results = {point["name"]: {"name": point["name"], "error": error} for point, _, error in sized if error}

    def one(entry):
        point, design, _ = entry
        return simulate_point(out / point["name"], point, design, transient and bool(point.get("transient")))

    with ThreadPoolExecutor(max_workers=max(1, jobs or len(os.sched_getaffinity(0)))) as pool:
        for result in pool.map(one, [entry for entry in sized if entry[1] is not None]):
            results[result["name"]] = result
    ordered = [results[point["name"]] for point in points]
    # a fixed subset must land in the same proportion as the ten
    return ordered, verdict(ordered, math.ceil(need * len(points) / 10))

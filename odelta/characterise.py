import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import devices, spice

# AXES (magnitudes; a pfet's terminals sit at minus these)
VGS = tuple(round(0.025 * i, 3) for i in range(73))
VDS_LOW = tuple(round(0.05 + 0.025 * i, 3) for i in range(15))
VDS_HIGH = tuple(round(0.5 + 0.1 * i, 3) for i in range(14))
VDS = VDS_LOW + VDS_HIGH
VDS_NOISE = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 1.0, 1.8)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
F_NOISE = 1.0

# operating-point parameters read from the kit's BSIM4 instance
OP = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo", "vth", "vdsat")
DC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd", "vth", "vdsat")
NOISE = ("sth", "sfl")

# sign-off's mode; ngspice prints the note when it reads the setting
MODE = "ngbehavior=hsa"
INIT = spice.KIT_INIT + ("set ng_nomodcheck", "set num_threads=1")
MODE_NOTE = re.compile(r"Compatibility modes selected: hs a\b")


def stored(op):
    """Table quantities from BSIM4's operating point. Its cgg, cgs, cgd and cdd leave out the overlap
    capacitances, which it reports on their own, so they are added back. ngspice reports a pfet's
    id, vth and vdsat as magnitudes already."""
    return {"id": op["id"], "gm": op["gm"], "gds": op["gds"], "gmb": op["gmbs"],
            "cgg": op["cgg"] + op["cgso"] + op["cgdo"] + op["cgbo"],
            "cgs": -op["cgs"] + op["cgso"], "cgd": -op["cgd"] + op["cgdo"],
            "cdd": op["cdd"] + op["cgdo"], "cjd": op["capbd"],
            "vth": op["vth"], "vdsat": op["vdsat"]}


class CharacteriseError(RuntimeError):
    pass


class Stopped(CharacteriseError):
    pass


class Interrupted(CharacteriseError):
    pass


class Runs:
    """The ngspice processes of one characterisation, so that a failure or an interrupt can end them all."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False
        self.failure = None

    def start(self, *args, **options):
        with self.lock:
            if self.stopped:
                raise Stopped("characterise was stopped")
            proc = subprocess.Popen(*args, **options)
            self.live.add(proc)
            return proc

    def finish(self, proc):
        with self.lock:
            self.live.discard(proc)

    def stop(self, failure=None):
        with self.lock:
            if failure is not None and self.failure is None:
                self.failure = failure
            self.stopped = True
            for proc in self.live:
                proc.kill()

    def settle(self, future):
        error = future.exception()
        if error is not None and not isinstance(error, Stopped):
            self.stop(error)


# DECK
def deck(dev, corner, lengths, temps, library):
    pol = dev.polarity
    lines = [f"* odelta characterise {dev.name} {corner}",
             f'.lib "{library}" {corner}',
             "vg g 0 0 ac 1", "vd d 0 0", "vb b 0 0", "hs out 0 vd 1"]
    names = [f"x{i}" for i in range(len(lengths))]
    for name, length in zip(names, lengths):
        lines.append(f"{name} d g 0 b {dev.subckt} w={devices.W_REF} l={length}")
    ops = " ".join(f"@m.{n}.{dev.inner}[{p}]" for n in names for p in OP)
    noise = " ".join(f"onoise.m.{n}.{dev.inner}.{part}" for n in names for part in ("id", "1overf"))

    def volts(values):
        return " ".join(f"{pol * v:g}" for v in values)

    def sweep(values):
        step = values[1] - values[0]
        return f"{pol * values[0]:g} {pol * values[-1]:g} {pol * step:g}"

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set appendwrite", "set numdgt=8", "op", "show m : id", "destroy all"]
    for temp in temps:
        lines += [f"option temp={temp}",
                  f"foreach vb {' '.join(f'{-pol * v:g}' for v in VSB)}",
                  "alter vb dc = $vb",
                  f"save v(g) v(d) v(b) {ops}",
                  f"dc vg {sweep(VGS)} vd {sweep(VDS_LOW)}",
                  f"wrdata dc_{temp} v(g) v(d) v(b) {ops}",
                  f"dc vg {sweep(VGS)} vd {sweep(VDS_HIGH)}",
                  f"wrdata dc_{temp} v(g) v(d) v(b) {ops}",
                  "destroy all", "delete all",
                  f"foreach vd {volts(VDS_NOISE)}", "alter vd dc = $vd",
                  f"foreach vg {volts(VGS)}", "alter vg dc = $vg",
                  f"noise v(out) vg lin 1 {F_NOISE:g} {F_NOISE:g} 1",
                  "setplot noise1", f"wrdata noise_{temp} {noise}", "destroy all",
                  "end", "end", "end", f"echo odelta-done {temp}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# PARSING
def _blocks(path):
    """Split a wrdata file written with wr_vecnames and appendwrite into (names, rows)."""
    if not path.is_file():
        raise CharacteriseError(f"ngspice wrote no {path}")
    blocks, names, body = [], None, []

    def close():
        if names is None:
            return
        try:
            data = np.array(" ".join(body).split(), dtype=float)
        except ValueError:
            raise CharacteriseError(f"{path}: unparsed line after the header of block {len(blocks) + 1}") from None
        if data.size % len(names):
            raise CharacteriseError(f"{path}: block {len(blocks) + 1} does not match its header")
        blocks.append((names, data.reshape(-1, len(names))))

    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped[0].isalpha() or stripped[0] == "@":
            close()
            names, body = stripped.split(), []
        elif names is None:
            raise CharacteriseError(f"{path}: data before the first header")
        else:
            body.append(stripped)
    close()
    return blocks


def _dc(path, dev, n):
    pol = dev.polarity
    blocks = _blocks(path)
    if len(blocks) != 2 * len(VSB):
        raise CharacteriseError(f"{path}: {len(blocks)} sweeps, expected {2 * len(VSB)}")
    out = {q: np.empty((n, len(VSB), len(VDS), len(VGS))) for q in DC}
    for index, (names, data) in enumerate(blocks):
        vds = VDS_LOW if index % 2 == 0 else VDS_HIGH
        if data.shape[0] != len(vds) * len(VGS):
            raise CharacteriseError(f"{path}: sweep {index + 1} has {data.shape[0]} points")
        column = {name: i for i, name in enumerate(names)}
        k = index // 2
        grid = data.reshape(len(vds), len(VGS), -1)
        checks = (("v(g)", np.array(VGS)[None, :]), ("v(d)", np.array(vds)[:, None]),
                  ("v(b)", np.full((1, 1), -VSB[k])))
        for name, want in checks:
            if name not in column or not np.allclose(pol * grid[:, :, column[name]], want, atol=1e-6):
                raise CharacteriseError(f"{path}: sweep {index + 1} is not at the bias it was asked for")
        lo = 0 if vds is VDS_LOW else len(VDS_LOW)
        for i in range(n):
            op = {}
            for param in OP:
                key = f"@m.x{i}.{dev.inner}[{param}]"
                if key not in column:
                    raise CharacteriseError(f"{path}: no column {key}")
                op[param] = grid[:, :, column[key]]
            for q, values in stored(op).items():
                out[q][i, k, lo:lo + len(vds), :] = values
    return out


def _noise(path, dev, n):
    blocks = _blocks(path)
    want = len(VSB) * len(VDS_NOISE) * len(VGS)
    if len(blocks) != want:
        raise CharacteriseError(f"{path}: {len(blocks)} noise runs, expected {want}")
    out = {q: np.empty((n, len(VSB), len(VDS_NOISE), len(VGS))) for q in NOISE}
    for index, (names, data) in enumerate(blocks):
        k, rest = divmod(index, len(VDS_NOISE) * len(VGS))
        j, g = divmod(rest, len(VGS))
        if data.shape != (1, len(names)) or not np.isclose(data[0, 0], F_NOISE):
            raise CharacteriseError(f"{path}: noise run {index + 1} is not one point at {F_NOISE:g} Hz")
        column = {name: c for c, name in enumerate(names)}
        for i in range(n):
            try:
                th = data[0, column[f"onoise.m.x{i}.{dev.inner}.id"]]
                fl = data[0, column[f"onoise.m.x{i}.{dev.inner}.1overf"]]
            except KeyError as missing:
                raise CharacteriseError(f"{path}: no column {missing}") from None
            # transresistance of hs is 1 ohm: V/rtHz reads as A/rtHz
            out["sth"][i, k, j, g] = th ** 2
            out["sfl"][i, k, j, g] = fl ** 2
    return out


def _models(output, n):
    found = dict(re.findall(r"\b(x\d+):(\S+)", output))
    missing = [f"x{i}" for i in range(n) if f"x{i}" not in found]
    if missing:
        raise CharacteriseError(f"ngspice showed no model bin for {', '.join(missing)}")
    return [found[f"x{i}"] for i in range(n)]


# RUNS
class Progress:
    def __init__(self, total):
        self.total, self.done, self.lock = total, 0, threading.Lock()

    def tick(self, text):
        with self.lock:
            self.done += 1
            print(f"[{self.done} of {self.total}] {text}", flush=True)


def run_one(dev, corner, lengths, temps, folder, progress, runs=None):
    if shutil.which("ngspice") is None:
        raise CharacteriseError("ngspice is not on PATH")
    runs = runs or Runs()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        return _run(dev, corner, lengths, temps, folder, progress, runs)
    except Stopped:
        shutil.rmtree(folder, ignore_errors=True)
        raise


def _run(dev, corner, lengths, temps, folder, progress, runs):
    (folder / "run.sp").write_text(deck(dev, corner, lengths, temps, devices.library()))
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    log = folder / "run.log"
    done, lines = [], []
    # ngspice reads the .spiceinit of SPICE_USERINIT_DIR before the one of its working folder
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    # warnings go to stderr, kept apart so that they cannot split a marker line
    with open(folder / "run.err", "w") as errors, \
            runs.start(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                       stderr=errors, text=True, env=env) as proc:
        try:
            for line in proc.stdout:
                lines.append(line)
                match = re.match(r"odelta-done (-?\d+)", line)
                if match:
                    done.append(int(match.group(1)))
                    progress.tick(f"{dev.name} {corner} {match.group(1)} C")
        finally:
            proc.wait()
            runs.finish(proc)
    if runs.stopped:
        raise Stopped(f"characterise stopped {dev.name} at corner {corner}")
    output = "".join(lines) + (folder / "run.err").read_text()
    log.write_text(output)
    failed = re.search(r"^\s*(Error|ERROR)\b|fatal", output, re.M)
    if proc.returncode != 0 or failed or done != list(temps):
        at = next((t for t in temps if t not in done), temps[-1])
        raise CharacteriseError(f"ngspice failed on {dev.name} at corner {corner}, {at} C; log in {log}")
    if not MODE_NOTE.search(output):
        raise CharacteriseError(f"ngspice ran {dev.name} at corner {corner} without {MODE}, the mode of "
                                f"sign-off; log in {log}")
    n = len(lengths)
    models = _models(output, n)
    results = {t: (_dc(folder / f"dc_{t}", dev, n), _noise(folder / f"noise_{t}", dev, n)) for t in temps}
    shutil.rmtree(folder)
    return results, models


def check_bins(dev, lengths, bins, models):
    """ngspice's bin at each length must be the one that the HSPICE rule gives."""
    for length, model in zip(lengths, models):
        want = devices.bin_at(bins, length)
        if want is None or model != want.name:
            raise CharacteriseError(f"ngspice chose {model} for {dev.name} at L = {length:g} um, where {MODE} "
                                    f"takes {want.name if want else 'no bin'}")


def _bin(bins, name):
    for b in bins:
        if b.name == name:
            return b
    raise CharacteriseError(f"ngspice chose model bin {name}, which the model file does not hold")


def write_table(path, dev, lengths, corners, temps, bins, models, results):
    arrays = {
        "device": np.array(dev.name), "kit": np.array(devices.KIT), "mode": np.array(MODE),
        "w": np.array(devices.W_REF),
        "corners": np.array(corners), "temps": np.array(temps, dtype=float),
        "l": np.array(lengths), "vsb": np.array(VSB), "vds": np.array(VDS),
        "vds_noise": np.array(VDS_NOISE), "vgs": np.array(VGS), "models": np.array(models),
        "bin_names": np.array([b.name for b in bins]),
        "bin_limits": np.array([(b.lmin, b.lmax, b.wmin, b.wmax) for b in bins]),
        "ef": np.array([_bin(bins, m).ef for m in models]),
    }
    for corner in corners:
        for temp in temps:
            dc, noise = results[corner][temp]
            for q, data in list(dc.items()) + list(noise.items()):
                arrays[f"{corner}/{temp}/{q}"] = data.astype(np.float32)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(path.name + ".part")
    try:
        with open(part, "wb") as handle:
            np.savez(handle, **arrays)
        os.replace(part, path)
    except BaseException:
        part.unlink(missing_ok=True)
        raise
    return path


def characterise(out="build/tables", names=None, corners=None, temps=None, jobs=None):
    corners = tuple(corners or devices.CORNERS)
    temps = tuple(temps or devices.TEMPS)
    low, high = devices.TEMP_RANGE
    for temp in temps:
        if not low <= temp <= high:
            raise devices.KitError(f"no temperature {temp:g} C: the kit's models hold {low} C to {high} C")
    if jobs is not None and jobs < 1:
        raise devices.KitError(f"--jobs must be 1 or more, not {jobs}")
    chosen = [devices.device(n) for n in (names or devices.DEVICES)]
    for corner in corners:
        if corner not in devices.CORNERS:
            raise devices.KitError(f"no corner '{corner}'; corners are {', '.join(devices.CORNERS)}")
    devices.library()
    plans = {}
    for dev in chosen:
        bins = devices.model_bins(dev)
        plans[dev.name] = (bins, devices.lengths(dev, bins))
    jobs = jobs or len(os.sched_getaffinity(0))
    progress = Progress(len(chosen) * len(corners) * len(temps))
    out = Path(out)
    fresh = not out.exists()
    scratch = out / "runs"
    folders = {(dev.name, corner): scratch / f"{dev.name}_{corner}" for dev in chosen for corner in corners}
    started = time.monotonic()
    runs = Runs()
    pool = ThreadPoolExecutor(max_workers=jobs)
    handlers = _catch_sigterm()
    try:
        futures = {}
        for dev in chosen:
            for corner in corners:
                future = pool.submit(run_one, dev, corner, plans[dev.name][1], tuple(temps),
                                     folders[(dev.name, corner)], progress, runs)
                future.add_done_callback(runs.settle)
                futures[(dev.name, corner)] = future
        written = []
        for dev in chosen:
            bins, lengths = plans[dev.name]
            results, models = {}, None
            for corner in corners:
                try:
                    results[corner], models = futures[(dev.name, corner)].result()
                except Stopped:
                    raise runs.failure or CharacteriseError("characterise was stopped") from None
                check_bins(dev, lengths, bins, models)
            written.append(write_table(out / f"{dev.name}.npz", dev, lengths, corners, temps,
                                       bins, models, results))
    except BaseException as error:
        # one more signal must not cut the clean-up short
        _ignore_signals()
        runs.stop()
        pool.shutdown(wait=True, cancel_futures=True)
        if not isinstance(error, CharacteriseError) or isinstance(error, Interrupted):
            for folder in folders.values():
                shutil.rmtree(folder, ignore_errors=True)
        _remove_if_empty(scratch)
        if fresh:
            _remove_if_empty(out)
        raise
    finally:
        pool.shutdown(wait=True)
        _restore(handlers)
    _remove_if_empty(scratch)
    print(f"tables: {len(written)} files, {progress.done} of {progress.total} corner and temperature "
          f"sets, {time.monotonic() - started:.0f} s on {jobs} workers", flush=True)
    return written


# INTERRUPTS
def _sigterm(signum, frame):
    raise Interrupted(f"characterise stopped by {signal.Signals(signum).name}")


def _catch_sigterm():
    """Turn SIGTERM into Interrupted; returns the handlers to restore. Handlers can be set only from the
    main thread, so elsewhere nothing changes."""
    if threading.current_thread() is not threading.main_thread():
        return {}
    saved = {sig: signal.getsignal(sig) for sig in (signal.SIGTERM, signal.SIGINT)}
    signal.signal(signal.SIGTERM, _sigterm)
    return saved


def _ignore_signals():
    if threading.current_thread() is threading.main_thread():
        for sig in (signal.SIGTERM, signal.SIGINT):
            signal.signal(sig, signal.SIG_IGN)


def _restore(handlers):
    for sig, handler in handlers.items():
        signal.signal(sig, handler)


def _remove_if_empty(folder):
    if folder.is_dir() and not any(folder.iterdir()):
        folder.rmdir()

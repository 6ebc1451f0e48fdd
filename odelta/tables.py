import math
import os
import zipfile
from pathlib import Path

import numpy as np

from .characterise import DC, MODE, NOISE

K_B = 1.380649e-23  # J/K
META = ("device", "kit", "w", "corners", "temps", "l", "vsb", "vds", "vds_noise", "vgs", "models", "ef")
AXIS_NAMES = {"l": "L (um)", "vsb": "V_SB (V)", "vds": "V_DS (V)", "vds_noise": "V_DS of the noise axis (V)",
              "vgs": "V_GS (V)"}


class TableError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("ODELTA_TABLES", "build/tables"))


def load(device, where=None):
    path = Path(where or folder()) / f"{device}.npz"
    table = DeviceTable(path)
    if table.device != device:
        raise TableError(f"{path} holds {table.device}, not {device}")
    return table


# AXES
def _bracket(axis, x, name):
    """Indices and weights of the grid points around x; exact on a grid point, never past the ends."""
    lo, hi = axis[0], axis[-1]
    tol = 1e-9 * max(1.0, abs(hi))
    if not lo - tol <= x <= hi + tol:
        raise TableError(f"{AXIS_NAMES[name]} = {x:g} is outside the table's range {lo:g} to {hi:g}")
    i = int(np.searchsorted(axis, x))
    for j in (i - 1, i):
        if 0 <= j < len(axis) and abs(axis[j] - x) <= tol:
            return [(j, 1.0)]
    t = (x - axis[i - 1]) / (axis[i] - axis[i - 1])
    return [(i - 1, 1.0 - t), (i, t)]


def _ratio(out):
    if out in ("gm_id", "id_w", "gm_gds", "gm_cgg"):
        return out.split("_")
    if "_" in out:
        a, b = out.split("_", 1)
        if a in DC + NOISE and b in DC + NOISE + ("w",):
            return a, b
    return None


def _blend(terms):
    """Weighted mix of grid rows; geometric where every row is positive, so that exponential
    stretches (weak inversion, body effect) interpolate without bias."""
    if len(terms) == 1:
        return np.array(terms[0][1], dtype=float)
    rows = np.array([row for _, row in terms], dtype=float)
    weights = np.array([w for w, _ in terms])[:, None]
    linear = (weights * rows).sum(axis=0)
    positive = np.all(rows > 0, axis=0)
    logs = (weights * np.log(np.where(positive, rows, 1.0))).sum(axis=0)
    return np.where(positive, np.exp(logs), linear)


def _along(axis, curve, x, name):
    terms = [(w, curve[j]) for j, w in _bracket(axis, x, name)]
    return float(_blend([(w, np.array([v])) for w, v in terms])[0])


class DeviceTable:
    def __init__(self, source, name=None):
        self.name = str(name or source)
        try:
            if isinstance(source, (str, Path)):
                if not Path(source).is_file():
                    raise TableError(f"no table {source}; `make tables` writes it")
                source = np.load(source, allow_pickle=False)
            files = set(source.keys())
        except TableError:
            raise
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.name} is not a readable table: {error}") from None
        self._source = source
        if "mode" not in files or str(self._entry("mode")) != MODE:
            raise TableError(f"{self.name} was not built with {MODE}, the mode of sign-off; `make tables` "
                             f"rebuilds it")
        meta = {k: self._entry(k) for k in META}
        self.device = str(meta["device"])
        self.kit = str(meta["kit"])
        self.w = float(meta["w"])
        self.corners = [str(c) for c in meta["corners"]]
        self.temps = [float(t) for t in meta["temps"]]
        self.axes = {k: np.asarray(meta[k], dtype=float) for k in ("l", "vsb", "vds", "vds_noise", "vgs")}
        self.models = [str(m) for m in meta["models"]]
        self.ef = np.asarray(meta["ef"], dtype=float)
        for k, axis in self.axes.items():
            if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise TableError(f"{self.name}: axis {k} is not a rising list")
        if len(self.models) != len(self.axes["l"]) or self.ef.shape != self.axes["l"].shape:
            raise TableError(f"{self.name}: model bins do not match the L axis")
        missing = [f"{c}/{t:g}/{q}" for c in self.corners for t in self.temps for q in DC + NOISE
                   if f"{c}/{t:g}/{q}" not in files]
        if missing:
            raise TableError(f"{self.name}: no entry {missing[0]} (and {len(missing) - 1} more)")

        # every entry is read and checked here, so that a damaged one fails the load with its name
        # rather than a lookup deep inside a search
        self._cache = {}
        for c in self.corners:
            for t in self.temps:
                for q in DC + NOISE:
                    self._cache[f"{c}/{t:g}/{q}"] = self._checked(f"{c}/{t:g}/{q}", q)

    # DATA
    def _entry(self, key):
        try:
            return self._source[key]
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{self.name}: entry {key} is not readable: {error}") from None

    def _checked(self, key, q):
        names = ("l", "vsb", "vds_noise" if q in NOISE else "vds", "vgs")
        shape = tuple(len(self.axes[a]) for a in names)
        data = np.asarray(self._entry(key))
        if data.dtype.kind != "f":
            raise TableError(f"{self.name}: entry {key} holds {data.dtype} values, not numbers")
        if data.shape != shape:
            raise TableError(f"{self.name}: entry {key} has shape {data.shape}, expected {shape}")
        # the kit's nfet_03v3_nvt gives NaN thermal noise in triode; lookups there fail
        bad = np.isinf(data) | (np.isnan(data) if q != "sth" else False)
        if q in NOISE:
            bad |= data < 0
        if np.any(bad):
            index = tuple(int(i[0]) for i in np.nonzero(bad))
            where = ", ".join(f"{AXIS_NAMES[a].split(' (')[0]} = {self.axes[a][i]:g}" for a, i in zip(names, index))
            raise TableError(f"{self.name}: entry {key} holds {float(data[index]):g} at {where}")
        return data

    def _data(self, corner, temp, q):
        return self._cache[f"{corner}/{temp:g}/{q}"]

    def _length(self, l):
        """Bracket on the L axis that never spans two model bins: the kit's models may step at an edge."""
        terms = _bracket(self.axes["l"], l, "l")
        if len(terms) == 2:
            (low, _), (high, _) = terms
            if self.models[low] != self.models[high]:
                raise TableError(
                    f"L = {l:g} um of {self.device} lies between two model bins, {self.models[low]} up to "
                    f"{self.axes['l'][low]:g} um and {self.models[high]} from {self.axes['l'][high]:g} um; "
                    f"the table does not blend across the edge")
        return terms

    def _where(self, corner, temp):
        if corner not in self.corners:
            raise TableError(f"corner '{corner}' is not in the table; it holds {', '.join(self.corners)}")
        for t in self.temps:
            if math.isclose(t, temp, abs_tol=1e-9):
                return corner, t
        raise TableError(f"temperature {temp:g} C is not in the table; it holds {self.temps}")

    def curve(self, q, corner, temp, l, vds, vsb):
        """q against the V_GS axis at one L, V_DS and V_SB, blended between grid points."""
        corner, temp = self._where(corner, temp)
        data = self._data(corner, temp, q)
        vname = "vds_noise" if q in NOISE else "vds"
        terms = [(wi * wk * wj, data[i, k, j])
                 for i, wi in self._length(l)
                 for k, wk in _bracket(self.axes["vsb"], vsb, "vsb")
                 for j, wj in _bracket(self.axes[vname], vds, vname)]
        return _blend(terms)

    def _ef(self, l):
        return sum(w * self.ef[i] for i, w in self._length(l))

    def output_curve(self, out, corner, temp, l, vds, vsb, freq=1.0):
        """out on the V_GS grid: ratios are taken point by point before any V_GS interpolation."""
        def base(q):
            return self.curve(q, corner, temp, l, vds, vsb)

        vgs = self.axes["vgs"]
        if out in DC + ("sth",):
            return base(out)
        if out == "sfl":
            return base("sfl") / freq ** self._ef(l)
        if out == "w":
            return np.full(len(vgs), self.w)
        if out == "vgs":
            return vgs.copy()
        if out == "ft":
            return base("gm") / (2 * math.pi * base("cgg"))
        if out == "gamma":
            kelvin = self._where(corner, temp)[1] + 273.15
            return base("sth") / (4 * K_B * kelvin * base("gm"))
        pair = _ratio(out)
        if pair:
            a, b = pair
            return base(a) / (self.w if b == "w" else base(b))
        raise TableError(f"no quantity '{out}'; quantities are {', '.join(DC + NOISE)}, w, vgs, ft, gamma "
                         f"and ratios such as gm_id, id_w, gm_gds")

    def vgs_at(self, gm_id, corner, temp, l, vds, vsb):
        """V_GS at a gm/ID on the falling side of the gm/ID curve."""
        ratio = self.output_curve("gm_id", corner, temp, l, vds, vsb)
        vgs = self.axes["vgs"]
        peak = int(np.argmax(ratio))
        tail = ratio[peak:]
        found = []
        for target in np.atleast_1d(np.asarray(gm_id, dtype=float)):
            if not (np.all(tail > 0) and tail.min() <= target <= tail[0]):
                raise TableError(f"gm/ID = {target:g} is outside the table's range {tail.min():.4g} to "
                                 f"{tail[0]:.4g} at L = {l:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V")
            j = int(np.argmax(tail <= target))
            if j == 0 or tail[j] == target:
                found.append(vgs[peak + j])
                continue
            # inverse of the geometric step that lookup takes between grid points
            a, b = tail[j - 1], tail[j]
            t = math.log(a / target) / math.log(a / b)
            found.append(vgs[peak + j - 1] + t * (vgs[peak + j] - vgs[peak + j - 1]))
        return found[0] if np.ndim(gm_id) == 0 else np.array(found)

    def vgs_for_current(self, current, corner, temp, l, vds, vsb=0.0):
        """V_GS at which one reference-width device carries current (A), on the rising I_D curve."""
        curve = self.curve("id", corner, temp, l, vds, vsb)
        vgs = self.axes["vgs"]
        if not curve[0] < current <= curve[-1]:
            raise TableError(f"I_D = {current:g} A is outside the table's range {curve[0]:.3g} to {curve[-1]:.3g} A "
                             f"at L = {l:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V")
        j = int(np.argmax(curve >= current))
        a, b = curve[j - 1], curve[j]
        if a > 0 and b > 0:
            t = math.log(current / a) / math.log(b / a)
        else:
            t = (current - a) / (b - a)
        return vgs[j - 1] + t * (vgs[j] - vgs[j - 1])

    # LOOKUP
    def lookup(self, out, *, corner, temp, l, vds, vsb=0.0, vgs=None, gm_id=None, freq=1.0):
        """out (a quantity, a ratio such as gm_id, or ft, gamma, vgs) at V_GS or at gm/ID.

        Voltages and currents are magnitudes: a pfet's V_GS of 0.5 means its gate 0.5 V below its source.
        Values are per reference width self.w; noise densities are of the drain current in A^2/Hz,
        flicker at freq (1 Hz unless given).
        """
        if (vgs is None) == (gm_id is None):
            raise TableError("give exactly one of vgs and gm_id")
        if freq <= 0:
            raise TableError(f"frequency {freq:g} Hz is not positive")
        if vgs is None:
            vgs = self.vgs_at(gm_id, corner, temp, l, vds, vsb)
        curve = self.output_curve(out, corner, temp, l, vds, vsb, freq)
        values = [_along(self.axes["vgs"], curve, float(v), "vgs") for v in np.atleast_1d(vgs)]
        if not np.all(np.isfinite(values)):
            raise TableError(f"the model gives no {out} for {self.device} at {corner}, {temp:g} C, L = {l:g} um, "
                             f"V_DS = {vds:g} V, V_SB = {vsb:g} V, V_GS = {vgs}")
        return values[0] if np.ndim(vgs) == 0 else np.array(values)

    def extreme(self, out, pick, corners=None, temps=None, **point):
        """The least ('min') or greatest ('max') of a scalar lookup over corners and temperatures."""
        if pick not in ("min", "max"):
            raise TableError(f"pick is 'min' or 'max', not '{pick}'")
        best = None
        for corner in corners or self.corners:
            for temp in temps or self.temps:
                value = self.lookup(out, corner=corner, temp=temp, **point)
                if np.ndim(value):
                    raise TableError("extreme takes one point, not a list")
                if best is None or (value < best[0] if pick == "min" else value > best[0]):
                    best = (value, corner, temp)
        if best is None:
            raise TableError("no corner or temperature to pick from")
        return best

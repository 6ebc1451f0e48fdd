import itertools
import json
import math
import tomllib
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

from . import characterise, devices, noise, tables, topology
from .cells import MIM_CA, MIM_DW, cf_bank, mim_capacitance, res_ohms, res_units

K_B = noise.K_B
Q_E = 1.602176634e-19
NOMINAL_DB = 20 * math.log10(7.96e6)  # the plan's 2T/C_F, the centre of the limits file's gain row
ROWS = ("gain", "noise", "current", "loop_gain", "phase_margin", "nonlinearity")
# kit cap corners: ca (F/um^2) and dw (um) of cap_mim_m3_1
MIM_CORNERS = {"nom": (MIM_CA, MIM_DW), "high": (MIM_CA + 2.3e-16, MIM_DW + 0.095),
               "low": (MIM_CA - 2.2e-16, MIM_DW - 0.095)}


class SizingError(ValueError):
    pass


class SettleError(SizingError):
    pass


# INPUTS
def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"no {what} {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is not a readable {what}: {error}") from None
    except OSError as error:
        raise SizingError(f"cannot read {what} {path}: {error.strerror}") from None


SPEC_KEYS = {"timing": ("t_int", "period", "reset"), "load": ("c_l", "c_wiring"),
             "levels": ("vcmi", "vcmo", "swing", "stack_vds"), "current": ("tail", "branch", "ibias"),
             "cmfb": ("c_s", "c_c"), "switch": ("l", "input_l", "finger_w", "output_w", "input_w", "cmfb_w"),
             "margin": ROWS}


def load_spec(path):
    """The specification with its topology loaded, and its limits path taken from the specification's
    own folder."""
    spec = _toml(path, "sizing specification")
    name = spec.get("topology")
    if not isinstance(name, str) or not name:
        raise SizingError(f"{path}: 'topology' must name an amplifier topology")
    try:
        topo = topology.load(name)
    except topology.TopologyError as error:
        raise SizingError(f"{path}: {error}") from None
    keys = {section: list(inner) for section, inner in SPEC_KEYS.items()}
    keys.update(topo.parameters)
    keys["search"] = topo.search
    if topo.booster.get("reset"):
        keys["switch"].append("boost_w")
    keys["point"] = list(POINT_KEYS)
    for key, value in spec.items():
        if key in ("limits", "topology"):
            if not isinstance(value, str) or not value:
                raise SizingError(f"{path}: '{key}' must name a file")
        elif key not in keys:
            raise SizingError(f"{path}: unknown key '{key}' at the top level")
        elif not isinstance(value, dict):
            raise SizingError(f"{path}: '{key}' must be a table ([{key}])")
        else:
            for inner in value:
                if inner not in keys[key]:
                    raise SizingError(f"{path}: unknown key '{inner}' in [{key}]")

    def number(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)

    for section, inner in keys.items():
        for key in inner:
            value = spec.get(section, {}).get(key)
            if section == "point":
                continue
            if section == "search":
                if not isinstance(value, list) or not value or not all(
                        isinstance(point, list) and len(point) == 2 and all(number(x) and x > 0 for x in point)
                        for point in value):
                    raise SizingError(f"{path}: [search] {key} is missing or not a list of [L, gm/ID] pairs "
                                      f"of positive numbers")
            elif not number(value) or value < 0:
                raise SizingError(f"{path}: [{section}] {key} is missing or not a finite number of 0 or more")
    if "limits" not in spec:
        raise SizingError(f"{path}: no 'limits' file named")
    spec["point"] = load_point(path, spec.get("point"), number)
    spec["limits"] = str(Path(path).parent / spec["limits"])
    spec["topology"] = topo
    return spec


# the sensor team's point: (required, least value, whether the least is allowed)
POINT_KEYS = {"c_f": (True, 0.0, False), "c_in": (True, 0.0, True), "leakage": (False, 0.0, True),
              "budget": (False, 0.0, False), "corner": (False, None, None)}
CORNER_KEYS = ("name", "process", "vdd", "temp", "cap", "res")  # res is read by the benches, not by the sizer


def load_point(path, point, number):
    """[point]: C_F (F), the sensor's C_IN (F) and leakage (A) on each input, the current budget (A)
    and, as [[point.corner]], corners of the team's own in place of the limits file's."""
    if not isinstance(point, dict):
        raise SizingError(f"{path}: no [point] (c_f, c_in and optionally leakage, budget and [[point.corner]])")
    for key, (required, least, equal) in POINT_KEYS.items():
        if key == "corner" or (key not in point and not required):
            continue
        value = point.get(key)
        if not number(value) or value < least or (value == least and not equal):
            bound = f"{'at least' if equal else 'more than'} {least:g}"
            raise SizingError(f"{path}: [point] {key} is missing or not a finite number {bound}")
    point = {"leakage": 0.0, **point}
    corners = point.get("corner")
    if corners is None:
        return point
    if not isinstance(corners, list) or not corners:
        raise SizingError(f"{path}: [[point.corner]] must list one corner or more")
    names = set()
    for corner in corners:
        where = f"{path}: [[point.corner]] {corner.get('name', '?') if isinstance(corner, dict) else corner}"
        if not isinstance(corner, dict):
            raise SizingError(f"{where} is not a table")
        unknown = [key for key in corner if key not in CORNER_KEYS]
        if unknown:
            raise SizingError(f"{where}: unknown key '{unknown[0]}'")
        if not isinstance(corner.get("name"), str) or not corner["name"] or corner["name"] in names:
            raise SizingError(f"{where}: 'name' is missing or repeated")
        names.add(corner["name"])
        if corner.get("process") not in devices.CORNERS:
            raise SizingError(f"{where}: no process '{corner.get('process')}' in the kit; processes are "
                              f"{', '.join(devices.CORNERS)}")
        if not number(corner.get("vdd")) or corner["vdd"] <= 0:
            raise SizingError(f"{where}: 'vdd' is missing or not a positive number")
        low, high = devices.TEMP_RANGE
        if not number(corner.get("temp")) or not low <= corner["temp"] <= high:
            raise SizingError(f"{where}: 'temp' is missing or outside the kit's {low} C to {high} C")
        for key in ("cap", "res"):
            if corner.setdefault(key, "nom") not in MIM_CORNERS:
                raise SizingError(f"{where}: '{key}' must be one of {', '.join(MIM_CORNERS)}")
    return point


def target_db(spec):
    """The gain that the point asks for, 2T/C_F in dB ohm."""
    return 20 * math.log10(2 * spec["timing"]["t_int"] / spec["point"]["c_f"])


def point_of(spec, corners, rows):
    """The corners and rows of the point: its own corners if it gives them, the gain row moved with
    2T/C_F, and the current row's limit at the budget if it gives one."""
    point = spec["point"]
    shift = target_db(spec) - NOMINAL_DB
    low, high = rows["gain"]
    rows = dict(rows, gain=(low + shift if low is not None else None, high + shift if high is not None else None))
    if "budget" in point:
        rows["current"] = (rows["current"][0], point["budget"] * 1e6)
    return [dict(c) for c in point.get("corner", corners)], rows


def load_limits(path):
    limits = _toml(path, "limits file")
    corners = limits.get("corner")
    if not corners:
        raise SizingError(f"{path} holds no [[corner]]")
    rows = {}
    for row in limits.get("spec", []):
        if row.get("name") in ROWS and row.get("cell") == "tia":
            rows[row["name"]] = (row.get("min"), row.get("max"))
    missing = [r for r in ROWS if r not in rows]
    if missing:
        raise SizingError(f"{path} has no row {', '.join(missing)}")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise SizingError(f"{path}: a corner has no '{key}'")
    return corners, rows


def spec_names(spec):
    """A name reader for topology expressions that read only the specification."""
    def read(name):
        head, _, rest = name.partition(".")
        section, _, key = rest.partition(".")
        if head != "spec" or key not in spec.get(section, {}):
            raise SizingError(f"topology {spec['topology'].name}: '{name}' is not a value of the specification")
        return spec[section][key]
    return read


# DEVICES
@dataclass
class Group:
    name: str
    device: str
    l: float
    w: float
    fingers: int
    current: float  # A per device at the design point
    gm_id: float  # at the design point, tt 27 C


class Devices:
    """Each group evaluated at a corner from the tables at its current and V_DS. A temperature that the
    tables do not hold is characterised once, for the processes named, into where/temp/TC."""

    def __init__(self, where, processes=None):
        self.where = Path(where)
        self.tables = {name: tables.load(name, where) for name in devices.DEVICES}
        self.processes = tuple(processes or devices.CORNERS)
        self.extra = {}

    def table(self, device, temp):
        main = self.tables[device]
        if any(math.isclose(t, temp, abs_tol=1e-9) for t in main.temps):
            return main
        if (device, temp) not in self.extra:
            self.extra[(device, temp)] = at_temperature(device, temp, self.processes, self.where)
        return self.extra[(device, temp)]

    def op(self, group, process, temp, current, vds, vsb=0.0, freq=1e4):
        table = self.table(group.device, temp)
        scale = group.w / table.w
        point = {"corner": process, "temp": temp, "l": group.l, "vds": vds, "vsb": vsb}
        vgs = table.vgs_for_current(current / scale, **point)
        point["vgs"] = vgs
        out = {"vgs": vgs, "vds": vds}
        for q in ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cjd"):
            out[q] = table.lookup(q, **point) * scale
        out["vth"] = table.lookup("vth", **point)
        out["sth"] = table.lookup("sth", **{**point, "vds": max(vds, 0.05)}) * scale
        out["sfl"] = table.lookup("sfl", freq=freq, **{**point, "vds": max(vds, 0.05)}) * scale
        return out

    def vgs(self, group, process, temp, current, vds, vsb=0.0):
        table = self.table(group.device, temp)
        return table.vgs_for_current(current * table.w / group.w, corner=process, temp=temp, l=group.l, vds=vds,
                                     vsb=vsb)

    def current(self, group, process, temp, vgs, vds, vsb=0.0):
        table = self.table(group.device, temp)
        return table.lookup("id", corner=process, temp=temp, l=group.l, vds=vds, vsb=vsb, vgs=vgs) * group.w / table.w


def at_temperature(device, temp, processes, where):
    """The table of device at temp, characterised on demand into where/temp/TC and read from there
    afterwards; characterised again, for the union of processes, when it lacks one."""
    folder = Path(where) / "temp" / f"{temp:g}C"
    wanted = set(processes)
    if (folder / f"{device}.npz").exists():
        table = tables.load(device, folder)
        if wanted <= set(table.corners) and any(math.isclose(t, temp, abs_tol=1e-9) for t in table.temps):
            return table
        wanted |= set(table.corners)
    chosen = [c for c in devices.CORNERS if c in wanted]
    print(f"odelta: the tables hold no {temp:g} C; characterising {device} at {temp:g} C ({', '.join(chosen)}) "
          f"into {folder}", flush=True)
    characterise.characterise(folder, [device], chosen, [temp])
    return tables.load(device, folder)


def width_for(table, l, gm_id, current, vds, vsb=0.0):
    per_ref = table.lookup("id", corner="tt", temp=27, l=l, vds=vds, vsb=vsb, gm_id=gm_id)
    return current * table.w / per_ref


def fingered(name, device, l, w, current, gm_id, finger_max=2.1):
    """Fingers near the tables' 2 um reference width, whose current density they share best."""
    w = max(w, 0.42)
    fingers = max(1, math.ceil(w / finger_max))
    finger_w = max(0.42, round(w / fingers, 2))
    return Group(name, device, l, round(finger_w * fingers, 2), fingers, current, gm_id)


# SIZING
def choose(spec, devs, choice):
    """Groups of one candidate, in the topology's order; choice maps each search name to (L, gm/ID).
    A group that another's size reads is sized first."""
    topo = spec["topology"]
    groups, busy = {}, []

    def names(name):
        head, _, rest = name.partition(".")
        try:
            if head == "spec":
                section, _, key = rest.partition(".")
                return spec[section][key]
            if head == "search":
                point, _, field = rest.partition(".")
                return choice[point][("l", "gm_id").index(field)]
            if head in topo.groups:
                group = sized(head)
                return getattr(group, rest) if rest else group
        except SizingError:
            raise
        except (KeyError, ValueError, AttributeError):
            pass
        raise SizingError(f"topology {topo.name}: '{name}' is not known where it is read")

    def vgs(group, vds, vsb=0.0):
        return devs.op(group, "tt", 27, group.current, vds, vsb)["vgs"]

    def sized(name):
        if name in groups:
            return groups[name]
        if name in busy:
            raise SizingError(f"topology {topo.name}: the sizes of {' and '.join(busy)} read each other")
        busy.append(name)
        device, size = topo.groups[name].device, topo.groups[name].size
        own = {}

        def carries(gate, vds):
            probe = Group(name, device, own["l"], own["w"], 1, 0.0, 0.0)
            return devs.current(probe, "tt", 27, gate, vds)

        def get(key):
            return topology.value(size[key], names, {"vgs": vgs, "carries": carries}, f"group {name}: size.{key}")

        rule = size["rule"]
        if rule == "gm_id":
            l, gm_id, current = get("l"), get("gm_id"), get("current")
            vsb = get("vsb") if "vsb" in size else 0.0
            group = fingered(name, device, l, width_for(devs.tables[device], l, gm_id, current, get("vds"), vsb),
                             current, gm_id)
        elif rule == "diode":
            group = diode_for(devs, name, device, get("vgs"), get("current"), get("l"))
        elif rule == "narrow_diode":
            group = narrow_diode(devs, name, device, get("vgs"))
        elif rule == "given":
            own["w"], own["l"] = get("w"), get("l")
            group = fingered(name, device, own["l"], own["w"], get("current"), 0.0)
        else:
            group = Group(name, **{k: v for k, v in asdict(sized(size["of"])).items() if k != "name"})
        busy.remove(name)
        groups[name] = group
        return group

    for name in topo.groups:
        sized(name)
    out = {name: groups[name] for name in topo.groups}
    for name, resistor in topo.resistors.items():
        ohms = topology.value(resistor.value, names, {"vgs": vgs}, f"resistor {name}: value")
        if not ohms > 0:
            raise SizingError(f"topology {topo.name}: resistor {name} reads {ohms:g} ohm")
        length, units = res_units(ohms)
        out[name] = Group(name, RES_DEVICE, length, 0.35, units, groups[resistor.current].current, 0.0)
    return out


RES_DEVICE = "res_xhigh_po_0p35"


def ohms_of(group):
    return res_ohms(group.l, group.fingers)


def longest(table):
    """The longest L inside the model bins: ngspice in HSPICE mode, as sign-off runs it, finds no bin
    for an L on the top edge of the last one."""
    return round(float(table.axes["l"][-1]) * 0.99, 2)


def narrow_diode(devs, name, device, vgs, w=0.42):
    """The longest diode of width w, with the current that puts it at vgs."""
    table = devs.tables[device]
    l = longest(table)
    current = table.lookup("id", corner="tt", temp=27, l=l, vds=vgs, vgs=vgs) * w / table.w
    gm_id = table.lookup("gm_id", corner="tt", temp=27, l=l, vds=vgs, vgs=vgs)
    return Group(name, device, l, w, 1, current, round(gm_id, 2))


def diode_for(devs, name, device, vgs, current, l):
    """A device that carries current at vgs with V_DS = vgs; lengthened where the width would
    fall below 0.42 um."""
    table = devs.tables[device]
    lengths = [x for x in table.axes["l"][:-1] if x >= l - 1e-9] + [longest(table)]
    for length in lengths:
        per_ref = table.lookup("id", corner="tt", temp=27, l=length, vds=vgs, vgs=vgs)
        w = current * table.w / per_ref
        if w >= 0.42 or length == lengths[-1]:
            gm_id = table.lookup("gm_id", corner="tt", temp=27, l=length, vds=vgs, vgs=vgs)
            return fingered(name, device, float(length), w, current, round(gm_id, 2))


def switches(spec):
    sw = spec["switch"]
    out = {}
    kinds = [("reset_out", sw["output_w"], sw["l"]), ("reset_in", sw["input_w"], sw["input_l"]),
             ("cmfb", sw["cmfb_w"], sw["l"])]
    if spec["topology"].booster.get("reset"):
        kinds.append(("reset_boost", sw["boost_w"], sw["l"]))
    for name, w, l in kinds:
        fingers = max(1, math.ceil(w / sw["finger_w"]))
        out[name] = Group(name, "nfet_01v8_lvt", l, w, fingers, 0.0, 0.0)
    return out


# PREDICTION
def cap_setting(corner):
    return corner.get("cap", "nom")


@lru_cache(maxsize=None)
def fixed_units():
    return sum(1 for d in cf_bank.describe().devices if d.name.startswith("CU") and d.nets[0] == "ina")


def c_f(code, cap, bank=None):
    """One side's C_F at a trim code and cap setting; bank is (fixed units, trim LSB in F), the drawn
    cf_bank's by default."""
    units, lsb = bank or (fixed_units(), cf_bank.TRIM_LSB)
    ca, dw = MIM_CORNERS[cap]
    unit = mim_capacitance(cf_bank.CF_UNIT_SIDE, cf_bank.CF_UNIT_SIDE, ca, dw)
    sides = [cf_bank.trim_side(b, lsb) for b in range(cf_bank.TRIM_BITS)]
    return units * unit + sum(mim_capacitance(side, side, ca, dw) for b, side in enumerate(sides) if code >> b & 1)


# BANK PLAN
LSB_GRID = 1e-15  # F, the trim LSB is rounded up to this
BANK_PASSES = 6


def plan_bank(spec, rows, corners, lags, lags27):
    """The C_F bank for the point: the most fixed units that leave the target within reach at every
    corner of nominal capacitance (code 0 at or under the C_F that its 27 C lag needs) and keep code 0
    inside the gain row, less the sizer's margin, at the capacitance corners with their own lag; and the
    least LSB, on a whole-fF grid, whose code 31 reaches the target at every corner with its 27 C lag. Also what one fixed unit more reads at
    code 0 (the extra-unit fault) at the corner where it reads lowest, where the row catches it first."""
    t_int, target = spec["timing"]["t_int"], 10 ** (target_db(spec) / 20)
    low = rows["gain"][0] + spec["margin"]["gain"]

    def unit(cap):
        ca, dw = MIM_CORNERS[cap]
        return mim_capacitance(cf_bank.CF_UNIT_SIDE, cf_bank.CF_UNIT_SIDE, ca, dw)

    def most(c):
        if cap_setting(c) == "nom":
            return 2 * (t_int - lags27[c["name"]]) / target / unit("nom")
        return 2 * (t_int - lags[c["name"]]) / 10 ** (low / 20) / unit(cap_setting(c))

    units = min(math.floor(most(c) + 1e-9) for c in corners)
    if units < 1:
        raise SizingError(f"no fixed C_F unit fits: one unit of {unit('nom') * 1e15:.1f} fF at code 0 puts the "
                          f"gain below {low:.2f} dB")
    # trim capacitance that code 31 must add, at nominal, to reach the target at each corner
    need = max((2 * (t_int - lags27[c["name"]]) / target - units * unit(cap_setting(c)))
               * unit("nom") / unit(cap_setting(c)) for c in corners)
    steps = 2 ** cf_bank.TRIM_BITS - 1
    lsb = max(math.ceil(max(need, 0.0) / steps / LSB_GRID - 1e-9), 1) * LSB_GRID
    # code 0 is the least C_F, so a corner where one unit more puts code 0 under the row catches it
    fault = min(((20 * math.log10(2 * (t_int - lags[c["name"]]) / ((units + 1) * unit(cap_setting(c)))), c["name"])
                 for c in corners))
    return {"fixed_units": units, "trim_lsb": lsb, "trim_sides_um": [cf_bank.trim_side(b, lsb)
                                                                     for b in range(cf_bank.TRIM_BITS)],
            "extra_unit_db": fault[0], "extra_unit_corner": fault[1], "extra_unit_margin_db": fault[0] - rows["gain"][0]}


# OPERATING POINT
SETTLE_PASSES = 80
SETTLE_V = 1e-7  # V
SETTLE_I = 1e-7  # of each current


def operating_point(spec, devs, groups, process, vdd, temp):
    """Node voltages and group currents of the topology's first side at one corner, solved by its node
    and current rules pass after pass until they settle."""
    topo = spec["topology"]
    volts = {"vdd": vdd}
    amps = {name: group.current for name, group in groups.items() if name in topo.groups}

    def spec_name(name):
        head, _, rest = name.partition(".")
        section, _, key = rest.partition(".")
        if head == "spec" and key in spec.get(section, {}):
            return spec[section][key]
        if name == "vdd":
            return vdd
        if name in amps:
            return amps[name]
        raise SizingError(f"topology {topo.name}: '{name}' is not known where it is read")

    for node, text in topo.held.items():
        volts[node] = topology.value(text, spec_name, where=f"held {node}")
    for node, body in topo.nodes.items():
        if "guess" in body:
            volts[node] = topology.value(body["guess"], spec_name, where=f"node {node} guess")

    def volt(net):
        net = topo.other_side.get(net, net)
        if net not in volts:
            raise SizingError(f"topology {topo.name}: node {net} is read before it is solved; give it a guess")
        return volts[net]

    def bias(name):
        nets = topo.groups[name].nets[0]
        drain, source, body = volt(nets[0]), volt(nets[2]), volt(nets[3])
        # a gate that a loop sets is read only once it is solved
        gate = volt(nets[1]) if topo.other_side.get(nets[1], nets[1]) in volts else source
        sign = 1.0 if groups[name].device.startswith("nfet") else -1.0
        return (min(max(sign * (gate - source), 0.0), 1.8), max(sign * (drain - source), 0.05),
                min(max(sign * (source - body), 0.0), 0.8), sign)

    def gate_source(name):
        _, vds, vsb, sign = bias(name)
        return sign * devs.vgs(groups[name], process, temp, amps[name], vds, vsb)

    for _ in range(SETTLE_PASSES):
        before_v, before_i = dict(volts), dict(amps)
        for node, body in topo.nodes.items():
            rule, name = body["rule"], body["of"]
            if rule == "held":
                volts[node] = volt(name)
                continue
            if rule == "resistor":
                resistor = topo.resistors[name]
                carried, bottom, ohms = resistor.current, volt(resistor.nets[0][1]), ohms_of(groups[name])
                if topo.groups[carried].current == "mirror":
                    # a mirror over its own resistor: solved on the spot, since passes of I R and I(V_GS)
                    # alone swing about the answer when g_m R is near 1
                    low, high = bottom, bottom + vdd / 2
                    for _ in range(40):
                        volts[node] = (low + high) / 2
                        vgs, vds, vsb, _ = bias(carried)
                        amps[carried] = devs.current(groups[carried], process, temp, vgs, vds, vsb)
                        if volts[node] - bottom > amps[carried] * ohms:
                            high = volts[node]
                        else:
                            low = volts[node]
                volts[node] = bottom + amps[carried] * ohms
                continue
            drain, gate, source, _ = topo.groups[name].nets[0]
            if rule == "diode":
                # a diode's V_DS is its V_GS
                sign = 1.0 if groups[name].device.startswith("nfet") else -1.0
                vgs = abs(volts.get(node, volt(source) + sign * 0.5) - volt(source)) or 0.5
                for _ in range(4):
                    vgs = devs.vgs(groups[name], process, temp, amps[name], vgs)
                volts[node] = volt(source) + sign * vgs
            elif rule == "source":
                volts[node] = min(max(volt(gate) - gate_source(name), 0.0), vdd)
            else:
                volts[node] = min(max(volt(source) + gate_source(name), 0.0), vdd)
        for name, group in topo.groups.items():
            if group.current == "mirror":
                vgs, vds, vsb, _ = bias(name)
                amps[name] = devs.current(groups[name], process, temp, vgs, vds, vsb)
            else:
                amps[name] = topology.value(group.current, spec_name, where=f"group {name}: current")
        if (max(abs(volts[n] - before_v.get(n, math.inf)) for n in volts) < SETTLE_V
                and max(abs(amps[n] - before_i[n]) / max(abs(before_i[n]), 1e-18) for n in amps) < SETTLE_I):
            return volts, amps, bias
    raise SettleError(f"topology {topo.name}: the operating point at {process}, {vdd} V, {temp} C did not settle "
                      f"in {SETTLE_PASSES} passes")


def degenerate(topo, groups, ops, temp):
    """A device over a resistor on its source: its output conductance falls by 1 + g R, its drain noise
    by (1 + g R)^2, and the resistor's 4kT/R reaches the drain as (g R/(1 + g R))^2 of itself, with g
    its gm + gmb. Returns {resistor: (the group above it, the resistor's noise at that group's drain)}."""
    drain_noise = {}
    for name, resistor in topo.resistors.items():
        above = [group for group, terminal in topo.devices_on(resistor.nets[0][0]) if terminal == "source"]
        if len(above) != 1:
            raise SizingError(f"topology {topo.name}: resistor {name} is under {len(above)} groups, not one")
        ohms, device = ohms_of(groups[name]), dict(ops[above[0]])
        g = device["gm"] + device["gmb"]
        k = 1 + g * ohms
        device["gds"] = device["gds"] / (1 + (g + device["gds"]) * ohms)
        device["sth"] = device["sth"] / k ** 2
        device["sfl"] = device["sfl"] / k ** 2
        ops[above[0]] = device
        drain_noise[name] = (above[0], 4 * K_B * (temp + 273.15) * ohms * g ** 2 / k ** 2)
    return drain_noise


def evaluate(spec, devs, groups, corner, temp=None):
    """Every figure of one corner (temp overrides the corner's for the 27 C trim search)."""
    topo = spec["topology"]
    process, vdd = corner["process"], corner["vdd"]
    temp = corner["temp"] if temp is None else temp
    lv, cur = spec["levels"], spec["current"]
    u_t = K_B * (temp + 273.15) / Q_E
    volts, amps, bias = operating_point(spec, devs, groups, process, vdd, temp)

    def op(name):
        _, vds, vsb, _ = bias(name)
        return devs.op(groups[name], process, temp, amps[name], vds, vsb)

    ops = {name: op(name) for name in topo.groups}
    resistor_noise = degenerate(topo, groups, ops, temp)
    gm_in = ops["input"]["gm"]
    out_node, fold = topo.output["nodes"][0], topo.output["fold"]

    def on(node, *terminals):
        return [name for name, terminal in topo.devices_on(node) if terminal in terminals]

    # booster: its input device's gm over the conductance of its output node
    booster = topo.booster
    a_boost, f_boost = 0.0, None
    if booster:
        boost_in = ops[booster["input"]]
        a_boost = boost_in["gm"] / sum(ops[name]["gds"] for name in on(booster["output"], "drain"))
        c_comp = topology.value(topo.capacitors[booster["compensation"]]["value"],
                                spec_names(spec), where="compensation")
        f_boost = boost_in["gm"] / (2 * math.pi * c_comp)

    # output resistance and A_0 at the swing ends and the centre: each device on the output is a
    # cascode over the conductance of its source node, boosted where its gate is the booster's output
    cascodes = on(out_node, "drain")

    def cascode_r(name, device_op):
        _, gate, source, _ = topo.groups[name].nets[0]
        below = sum(ops[other]["gds"] for other, terminal in topo.devices_on(source)
                    if other != name and terminal in ("drain", "source"))
        gain = a_boost if booster and gate == booster["output"] else 0.0
        return ((1 + gain) * device_op["gm"] + device_op["gmb"]) / device_op["gds"] / below + 1 / device_op["gds"]

    def r_out(v_out):
        held = volts[out_node]
        volts[out_node] = v_out
        here = {name: op(name) for name in cascodes}
        volts[out_node] = held
        return 1 / sum(1 / cascode_r(name, here[name]) for name in cascodes), here

    def saturation(device_op):
        return device_op["vds"] - (4 * u_t + max(device_op["vgs"] - device_op["vth"], 0.0))

    swing = lv["swing"]
    gains = {}
    margins = {name: saturation(ops[name]) for name, group in topo.groups.items()
               if group.check and name not in cascodes}
    for v_out in (lv["vcmo"] - swing, lv["vcmo"], lv["vcmo"] + swing):
        r, here = r_out(v_out)
        gains[v_out] = gm_in * r
        for name in cascodes:
            if topo.groups[name].check:
                margins[name] = min(margins.get(name, math.inf), saturation(here[name]))
    # The least of the three points, although at full scale one output sits at each end and the
    # differential gain is the mean of the two halves'. The mean reads 5 to 11 dB above the loop bench at
    # the hot corners, where the bench finds a cascode at the edge of saturation, and hides the miss at
    # fs_hot; the least reads 0.6 dB above to 7.9 dB below it (doc/sizing.md, The sizer against the benches).
    a_0 = min(gains.values())

    # capacitances
    c_in = ops["input"]["cgg"]
    c_sw = switch_caps(devs, groups, process, temp, lv)
    c_p = spec["load"]["c_wiring"] + spec["point"]["c_in"] + BANK_INPUT_LOAD + c_sw
    cf0 = c_f(0, cap_setting(corner), spec.get("bank"))
    beta = cf0 / (cf0 + c_in + c_p)
    c_cmfb = spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    c_out_ota = sum(ops[name]["cdd"] + ops[name]["cjd"] for name in cascodes)
    c_out = c_out_ota + c_cmfb
    c_leff = spec["load"]["c_l"] + c_out + cf0 * (1 - beta)
    f_u = beta * gm_in / (2 * math.pi * c_leff)
    # the fold node's pole: its cascode's gm over every capacitance on the node
    terminal_caps = {"drain": ("cdd", "cjd"), "source": ("cgs", "cjd"), "gate": ("cgg",), "body": ()}
    c_fold = sum(ops[name][q] for name, terminal in topo.devices_on(fold) for q in terminal_caps[terminal])
    fold_cascode = [name for name in cascodes if topo.groups[name].nets[0][2] == fold][0]
    f_p2 = (ops[fold_cascode]["gm"] + ops[fold_cascode]["gmb"]) / (2 * math.pi * c_fold)
    pm = 90 - math.degrees(math.atan(f_u / f_p2))

    # lag and noise
    c_l = spec["load"]["c_l"]
    lag = (c_l + cf0) * (c_in + c_p + cf0) / (gm_in * cf0)
    roles = {name: group.noise for name, group in topo.groups.items()}
    raw = {name: (ops[name]["gm"], ops[name]["sth"], ops[name]["sfl"]) for name in topo.groups
           if roles[name] == "signal"}
    # a resistor's noise reaches the signal as its group's does, and is counted apart
    raw |= {name: (0.0, drain, 0.0) for name, (above, drain) in resistor_noise.items() if roles[above] == "signal"}
    boost_in_band = 1.0
    if booster:
        # Each booster device reaches the booster's output one to one, so it adds its drain noise over
        # the booster pair's gm to the booster's input. The folding node follows that input, and the
        # node's own conductance turns it into signal current.
        g_fold = sum(ops[name]["gds"] for name in on(fold, "drain"))
        to_signal = (g_fold / ops[booster["input"]]["gm"]) ** 2
        for name in topo.groups:
            if roles[name] == "booster":
                raw[name] = (ops[name]["gm"], ops[name]["sth"] * to_signal, ops[name]["sfl"] * to_signal)
        # the booster follows the folding node only up to its own unity gain, gm over its
        # compensation, so its devices' share at 10 kHz falls by that band
        boost_in_band = pole_power(1e4, f_boost)
    parts, _ = noise.refer(raw)
    white = sum(p[0] for p in parts.values())
    flicker = sum(p[1] for p in parts.values())
    in_band = {name: boost_in_band if roles.get(name) == "booster" else 1.0 for name in parts}
    at_10k = sum((w + f) * in_band[name] for name, (w, f) in parts.items())
    split = {name: (w + f) * in_band[name] / at_10k for name, (w, f) in parts.items()}

    # supply current: every device with its drain or source on vdd, both sides, and the ports
    idd = sum(amps[name] * sum(1 for nets in group.nets if "vdd" in (nets[0], nets[2]))
              for name, group in topo.groups.items())
    idd += sum(topology.value(text, spec_names(spec), where="supply")
               for text in topo.supply)
    return {"gm_in": gm_in, "a_0_db": 20 * math.log10(a_0), "a_0_mid_db": 20 * math.log10(gains[lv["vcmo"]]),
            "c_out_ota": c_out_ota, "beta": beta, "c_in": c_in, "c_p": c_p,
            "f_u": f_u, "f_p2": f_p2, "phase_margin": pm, "lag": lag, "white": white, "flicker": flicker,
            "f_boost": f_boost, "boost_in_band": boost_in_band,
            "booster_groups": [name for name in parts if roles.get(name) == "booster"],
            "parts": parts, "noise_split": split, "sat_margin": min(margins.values()), "margins": margins,
            "gains": gains, "currents": {**amps, "ibias": cur["ibias"]}, "idd": idd,
            "a_boost_db": 20 * math.log10(a_boost) if booster else None, "nodes": dict(volts)}


# measured load of the drawn C_F bank on each input node, code 31 (sign-off run of 2026-12-24)
BANK_INPUT_LOAD = 27.1e-15


def switch_caps(devs, g, process, temp, lv):
    """Junction and gate overlap of the off input reset switch and its half-width dummy."""
    table = devs.table("nfet_01v8_lvt", temp)
    group = g["reset_in"]
    point = {"corner": process, "temp": temp, "l": group.l, "vds": 0.05, "vsb": lv["vcmi"], "vgs": 0.0}
    switch = (table.lookup("cjd", **point) + table.lookup("cgd", **point)) * group.w / table.w
    dummy = (table.lookup("cjd", **point) + table.lookup("cgg", **point)) * group.w / 2 / table.w
    return switch + dummy


def switch_figures(spec, devs, g, corner, clock=1.8):
    """Reset residue (% of the previous swing after the reset time) and the input switch's off
    leakage (A), from the tables at the corner."""
    process, temp, lv = corner["process"], corner["temp"], spec["levels"]
    table = devs.table("nfet_01v8_lvt", temp)

    def on_resistance(group, level):
        point = {"corner": process, "temp": temp, "l": group.l, "vds": 0.05, "vsb": level, "vgs": clock - level}
        return 0.05 / (table.lookup("id", **point) * group.w / table.w)

    r_out = on_resistance(g["reset_out"], lv["vcmo"])
    r_in = on_resistance(g["reset_in"], lv["vcmi"])
    cf = c_f(2 ** cf_bank.TRIM_BITS - 1, cap_setting(corner), spec.get("bank"))
    c_out = spec["load"]["c_l"] + spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    tau = r_out * c_out + (r_in + r_out) * cf + r_in * (BANK_INPUT_LOAD + spec["load"]["c_wiring"]
                                                         + spec["point"]["c_in"])
    residue = 100 * math.exp(-spec["timing"]["reset"] / tau)
    point = {"corner": process, "temp": temp, "l": g["reset_in"].l, "vds": 0.05, "vsb": lv["vcmi"], "vgs": 0.0}
    leakage = table.lookup("id", **point) * g["reset_in"].w / table.w
    return {"reset_residue_pct": residue, "tau_ns": tau * 1e9, "leakage_a": leakage}


def rows_of(spec, devs, groups, corner):
    """The specification's rows at one corner, with the trim code of its 27 C search."""
    here = evaluate(spec, devs, groups, corner)
    at27 = evaluate(spec, devs, groups, corner, temp=27)
    t_int, period = spec["timing"]["t_int"], spec["timing"]["period"]
    cap = cap_setting(corner)
    code = min(range(2 ** cf_bank.TRIM_BITS),
               key=lambda c: abs(20 * math.log10(2 * (t_int - at27["lag"]) / c_f(c, cap, spec.get("bank")))
                                 - target_db(spec)))
    here["lag27"] = at27["lag"]
    cf = c_f(code, cap, spec.get("bank"))
    gain_db = 20 * math.log10(2 * (t_int - here["lag"]) / cf)
    node = cf + here["c_in"] + here["c_p"]
    # closed-loop bandwidth at the code, into the load, the amplifier's outputs and the CMFB capacitors
    beta = cf / node
    c_out = here["c_out_ota"] + spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    f_cl = beta * here["gm_in"] / (2 * math.pi * (spec["load"]["c_l"] + c_out + cf * (1 - beta)))
    # the boosters' noise passes the booster's own band as well as the loop's: its density at 10 kHz
    # falls by that band, and it aliases over the two poles' noise bandwidth
    boosters = [here["parts"][name] for name in here["booster_groups"]]
    white_b, flicker_b = sum(p[0] for p in boosters), sum(p[1] for p in boosters)
    # the sensor's capacitance enters the equation beside the pair's gates as C_IN, the capacitance
    # that the input brings; C_P keeps the wiring, the bank's load and the switch
    sensor = spec["point"]["c_in"]
    terms = noise.capacitive(cf, here["c_in"] + sensor, here["c_p"] - sensor, t_int, period, corner["temp"],
                             here["white"] - white_b,
                             here["flicker"] - flicker_b, f_cl, 1e4, here["lag"])
    if boosters:
        scale = (node / cf) ** 2 / noise.integration_gain(cf, t_int, here["lag"], 1e4) ** 2
        fixed, aliased = booster_noise(white_b, flicker_b, here["f_boost"], f_cl, period)
        terms["amplifier"] += fixed * scale
        terms["aliasing"] += aliased * scale
    # the sensor's leakage on each input: shot noise 2qI a side, each referred at half its size
    terms["leakage"] = Q_E * spec["point"]["leakage"]
    noise_fa = math.sqrt(noise.total(terms)) * 1e15
    here["f_cl"] = f_cl
    # reset charge, the amplifier's density at 10 kHz (fixed), and its aliased white part, fA/rtHz
    here["noise_parts"] = {"reset": math.sqrt(terms["reset"]) * 1e15, "fixed": math.sqrt(terms["amplifier"]) * 1e15,
                           "aliased": math.sqrt(terms["aliasing"]) * 1e15}
    loop_db = here["a_0_db"] + 20 * math.log10(cf / node)
    inl = nonlinearity(here["gains"], cf / node, spec["levels"])
    return code, {"gain": gain_db, "noise": noise_fa, "current": here["idd"] * 1e6, "loop_gain": loop_db,
                  "phase_margin": here["phase_margin"], "nonlinearity": inl}, here


def booster_noise(white, flicker, f_boost, f_cl, period, freq=1e4):
    """The boosters' input noise at freq as (fixed, aliased): their white and flicker parts through the
    booster's own band, and what sampling once a period folds onto freq from the white part through
    both poles, beyond that baseband."""
    f_both = f_boost * f_cl / (f_boost + f_cl)
    return ((white + flicker) * pole_power(freq, f_boost),
            white * (noise.aliasing(f_both, period, freq) - pole_power(freq, f_both)))


def pole_power(freq, pole):
    return 1 / (1 + (freq / pole) ** 2)


def nonlinearity(gains, beta, levels):
    """Largest deviation of y = x/(1 + 1/(beta A(x))) from the line through its ends, % of full scale."""
    vcmo, swing = levels["vcmo"], levels["swing"]
    a_of = sorted(gains.items())

    def gain_at(v):
        (v0, a0), (v1, a1), (v2, a2) = a_of
        return a0 + (a1 - a0) * (v - v0) / (v1 - v0) if v < v1 else a1 + (a2 - a1) * (v - v1) / (v2 - v1)

    points = [-2 * swing + 4 * swing * k / 8 for k in range(9)]
    ys = []
    for x in points:
        a = (gain_at(vcmo + x / 2) + gain_at(vcmo - x / 2)) / 2
        ys.append(x / (1 + 1 / (beta * a)))
    slope = (ys[-1] - ys[0]) / (points[-1] - points[0])
    return max(abs(y - (ys[0] + slope * (x - points[0]))) for x, y in zip(points, ys)) / (4 * swing) * 100


def worst(values, limit):
    """The corner of the least margin to a (min, max) limit; margins are positive when met."""
    low, high = limit
    best = None
    for name, value in values.items():
        margin = min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
        if best is None or margin < best[1]:
            best = (name, margin)
    return best


# SEARCH
SEARCH_CORNERS = ("tt_low", "ss_cold", "ff_hot", "fs_hot")
SPLIT_SCALES = tuple(round(1.0 - 0.05 * k, 2) for k in range(15))  # of the specification's split, 1.0 to 0.3
TAIL_SHARES = (0.0, -0.1, 0.1)  # moved share of the tail in tail + both branches, at a scale below 1


def search_corners(corners):
    """The limits file's four search corners where the point uses them, else every corner of the point."""
    return [c for c in corners if c["name"] in SEARCH_CORNERS] or corners


def score(spec, rows, figures, sat):
    """Least margin over rows and corners, each in units of the sizer's own margin on that row."""
    least = sat / 0.05
    for row, (low, high) in rows.items():
        for value in figures[row].values():
            unit = spec["margin"][row] or 1.0
            if low is not None:
                least = min(least, (value - low) / unit)
            if high is not None:
                least = min(least, (high - value) / unit)
    return least


def predict(spec, rows, corners, devs, groups):
    figures = {row: {} for row in ROWS}
    codes, details = {}, {}
    sat = math.inf
    for corner in corners:
        code, values, here = rows_of(spec, devs, groups, corner)
        codes[corner["name"]] = code
        details[corner["name"]] = here
        sat = min(sat, here["sat_margin"])
        for row, value in values.items():
            figures[row][corner["name"]] = value
    return figures, codes, details, sat


def size(spec, corners, rows, devs):
    """The best candidate of the search grid at the specification's split, or None when no candidate
    could be evaluated (a table without the point, or an operating point that does not settle)."""
    best = None
    names = spec["topology"].search
    grids = [[tuple(point) for point in spec["search"][key]] for key in names]
    for points in itertools.product(*grids):
        choice = dict(zip(names, points))
        try:
            groups = choose(spec, devs, choice)
            groups.update(switches(spec))
            figures, _, _, sat = predict(spec, rows, search_corners(corners), devs, groups)
        except (tables.TableError, SettleError) as error:
            spec.setdefault("unsized", []).append(str(error))
            continue
        value = score(spec, rows, figures, sat)
        if best is None or value > best[0]:
            best = (value, choice, groups)
    return best


def with_split(spec, scale, share):
    """The specification with its tail and branch currents scaled by scale, and the tail's share of
    tail + both branches moved by share."""
    cur = spec["current"]
    total = scale * (cur["tail"] + 2 * cur["branch"])
    tail_share = cur["tail"] / (cur["tail"] + 2 * cur["branch"]) + share
    return dict(spec, current=dict(cur, tail=total * tail_share, branch=total * (1 - tail_share) / 2))


def hot_corner(corners):
    """tt at the highest supply and temperature of the point, where the plan holds the current row."""
    return {"name": "tt_hot", "process": "tt", "vdd": max(c["vdd"] for c in corners),
            "temp": max(max(c["temp"] for c in corners), 27)}


def greatest_current(spec, devs, groups, corners):
    """The supply current at the point's worst corner or at the hot corner, uA."""
    return max(evaluate(spec, devs, groups, c)["idd"] for c in [*corners, hot_corner(corners)]) * 1e6


def steer(spec, corners, rows, devs):
    """The split that the budget allows: the specification's own while its current fits under the
    budget less the sizer's margin, else the largest scale of it that fits, with the tail's share moved
    where that scores better. Returns (spec, best, split), or None when nothing could be sized."""
    budget = rows["current"][1] - spec["margin"]["current"]

    def trial(scale, share):
        trial_spec = with_split(spec, scale, share)
        best = size(trial_spec, corners, rows, devs)
        if best is None:
            return None
        return trial_spec, best, {"scale": scale, "tail_share_moved": share,
                                  "current_ua": greatest_current(trial_spec, devs, best[2], corners)}

    first = trial(1.0, 0.0)
    if first is not None and first[2]["current_ua"] <= budget:
        return first
    # the largest scale that fits, by bisection over the steps; current falls with the scale
    tried = {1.0: first}
    low, high = 0, len(SPLIT_SCALES) - 1
    if high not in tried:
        tried[SPLIT_SCALES[high]] = trial(SPLIT_SCALES[high], 0.0)
    last = tried[SPLIT_SCALES[high]]
    if last is None or last[2]["current_ua"] > budget:
        return last or first
    while high - low > 1:
        mid = (low + high) // 2
        tried[SPLIT_SCALES[mid]] = result = trial(SPLIT_SCALES[mid], 0.0)
        if result is not None and result[2]["current_ua"] <= budget:
            high = mid
        else:
            low = mid
    scale = SPLIT_SCALES[high]
    fitting = [t for t in [tried[scale], *(trial(scale, share) for share in TAIL_SHARES[1:])]
               if t is not None and t[2]["current_ua"] <= budget]
    return max(fitting, key=lambda t: t[1][0])


# DESIGN
def margins_of(figures, rows):
    out = {}
    for row, values in figures.items():
        low, high = rows[row]
        out[row] = {c: min(v - low if low is not None else math.inf, high - v if high is not None else math.inf)
                    for c, v in values.items()}
    return out


def worst_of(figures, pick):
    """(corner, value) of the greatest ('max') or least ('min') figure."""
    name = (max if pick == "max" else min)(figures, key=figures.get)
    return name, figures[name]


def budget_cost(spec, corners, rows, devs, chosen):
    """What the budget costs when it is tight: the worst noise and loop gain of the design at the
    specification's split against those of the split that fits the budget."""
    free = size(spec, corners, rows, devs)
    if free is None:
        return None
    figures = predict(spec, rows, corners, devs, free[2])[0]
    return {"noise_fa": {"free": worst_of(figures["noise"], "max"), "chosen": worst_of(chosen["noise"], "max")},
            "loop_gain_db": {"free": worst_of(figures["loop_gain"], "min"),
                             "chosen": worst_of(chosen["loop_gain"], "min")}}


def failed(spec_path, out_path, reason):
    """A design marked as failed, written whole, and the error that ends the run."""
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps({"generated": f"odelta size {spec_path}", "status": "failed",
                                    "reason": reason}, indent=1) + "\n")
    return SizingError(f"{spec_path}: the point cannot be sized: {reason}; {out_path} is marked as failed")


def run(spec_path, out_path, where=None):
    spec = load_spec(spec_path)
    corners, rows = point_of(spec, *load_limits(spec["limits"]))
    devs = Devices(where or tables.folder(), sorted({c["process"] for c in corners}))
    spec["unsized"] = []
    steered = steer(spec, corners, rows, devs)
    if steered is None:
        raise failed(spec_path, out_path, f"no candidate of the search could be evaluated at any split within "
                                          f"the budget; the last: {spec['unsized'][-1]}")
    spec, (value, choice, groups), split = steered
    figures, codes, details, sat = predict(spec, rows, corners, devs, groups)
    # the C_F bank for the point, planned from the lags of the bank before it until it stays; the lag
    # grows with C_F
    used = (fixed_units(), cf_bank.TRIM_LSB)
    for _ in range(BANK_PASSES):
        bank = plan_bank(spec, rows, corners, {c: d["lag"] for c, d in details.items()},
                         {c: d["lag27"] for c, d in details.items()})
        if (bank["fixed_units"], bank["trim_lsb"]) == used:
            break
        used = (bank["fixed_units"], bank["trim_lsb"])
        spec = dict(spec, bank=used)
        figures, codes, details, sat = predict(spec, rows, corners, devs, groups)
    else:
        raise failed(spec_path, out_path, f"the C_F bank did not settle in {BANK_PASSES} passes")
    margins = margins_of(figures, rows)
    switch = {c["name"]: switch_figures(spec, devs, groups, c) for c in corners}
    hot = hot_corner(corners)
    current_hot = evaluate(spec, devs, groups, hot)["idd"] * 1e6
    misses = [f"{row} at {c}: {figures[row][c]:.2f} (limit {fmt_limit(rows[row])})"
              for row in ROWS for c in figures[row] if margins[row][c] < 0]
    if current_hot > rows["current"][1]:
        misses.append(f"current at tt, {hot['vdd']:g} V, {hot['temp']:g} C: {current_hot:.2f} uA "
                      f"(limit {fmt_limit(rows['current'])})")
    residue = worst_of({c: v["reset_residue_pct"] for c, v in switch.items()}, "max")
    if residue[1] > 0.1:
        misses.append(f"reset residue at {residue[0]}: {residue[1]:.3g} % (goal 0.1 %)")
    # full scale 0.4 V of each output over 2T/C_F; the input switch may leak 0.1 % of it
    full_scale = 2 * spec["levels"]["swing"] / 10 ** (target_db(spec) / 20)
    leakage = worst_of({c: v["leakage_a"] for c, v in switch.items()}, "max")
    if leakage[1] > 1e-3 * full_scale:
        misses.append(f"input reset switch leakage at {leakage[0]}: {leakage[1] * 1e12:.1f} pA "
                      f"(0.1 % of full scale is {1e-3 * full_scale * 1e12:.1f} pA)")
    if sat < 0:
        misses.append(f"saturation: least margin {sat * 1e3:.0f} mV over the swing and corners")
    if bank["extra_unit_margin_db"] >= 0:
        misses.append(f"extra C_F unit: one fixed unit more reads {bank['extra_unit_db']:.2f} dB at code 0 at "
                      f"{bank['extra_unit_corner']}, inside the gain row, which therefore cannot catch it")
    if split["scale"] < 1.0:
        split["cost"] = budget_cost(load_spec(spec_path), corners, rows, devs, figures)
    topo = spec["topology"]
    boosting = {"used": bool(topo.booster), "a_boost_db": {c: details[c]["a_boost_db"] for c in details}}
    capacitors = {f"c_{name}": topology.value(body["value"], spec_names(spec),
                                              where=f"capacitor {name}")
                  for name, body in topo.capacitors.items()}
    design_point = {"name": "tt_27", "process": "tt", "vdd": hot["vdd"], "temp": 27}
    design = {
        "generated": f"odelta size {spec_path}",
        "status": "sized",
        "topology": topo.name,
        "point": {"c_f": spec["point"]["c_f"], "c_in": spec["point"]["c_in"], "leakage": spec["point"]["leakage"],
                  "target_db": target_db(spec), "corners": [c["name"] for c in corners],
                  "budget_ua": rows["current"][1]},
        "split": {**split, "tail": spec["current"]["tail"], "branch": spec["current"]["branch"]},
        "choice": {f"{name}_{field}": value for name, point in choice.items()
                   for field, value in zip(("l", "gm_id"), point)},
        "score": value,
        "groups": {name: asdict(g) for name, g in groups.items()},
        "capacitors": {"c_f_fixed_units": bank["fixed_units"], "c_f_unit_side_um": cf_bank.CF_UNIT_SIDE,
                       "trim_lsb": bank["trim_lsb"], "trim_sides_um": bank["trim_sides_um"],
                       "extra_unit": {"gain_db": bank["extra_unit_db"], "corner": bank["extra_unit_corner"],
                                      "margin_db": bank["extra_unit_margin_db"]},
                       "c_s": spec["cmfb"]["c_s"], "c_c": spec["cmfb"]["c_c"], "c_l": spec["load"]["c_l"],
                       **capacitors},
        "levels": spec["levels"],
        "currents_tt": evaluate(spec, devs, groups, design_point)["currents"],
        "trim_codes": codes,
        "rows": {row: {c: {"value": figures[row][c], "margin": margins[row][c]} for c in figures[row]}
                 for row in ROWS},
        "limits": {row: list(rows[row]) for row in ROWS},
        "worst": {row: dict(zip(("corner", "margin"), worst(figures[row], rows[row]))) for row in ROWS},
        "current_hot_ua": current_hot,
        "amplifier": {c: {k: details[c][k] for k in ("gm_in", "a_0_db", "a_0_mid_db", "beta", "c_in", "c_p",
                                                      "c_out_ota", "f_u", "f_p2", "f_cl", "f_boost", "lag", "sat_margin",
                                                      "margins", "nodes", "noise_parts", "noise_split")}
                      for c in details},
        "switches": switch,
        "gain_boosting": boosting,
        "misses": misses,
    }
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(json.dumps(design, indent=1, default=float) + "\n")
    return design, table_text(figures, corners, rows, margins)


def fmt_limit(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table_text(figures, corners, rows, margins):
    """Each row at each corner, and below it its margin (positive when met)."""
    names = [c["name"] for c in corners]
    lines = [f"{'row':<14}{'limit':>16}" + "".join(f"{n:>10}" for n in names)]
    for row in ROWS:
        cells = "".join(f"{figures[row][n]:10.2f}" for n in names)
        lines.append(f"{row:<14}{fmt_limit(rows[row]):>16}{cells}")
        cells = "".join(f"{margins[row][n]:10.2f}" for n in names)
        lines.append(f"{'  margin':<14}{'':>16}{cells}")
    return "\n".join(lines)

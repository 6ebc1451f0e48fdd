import itertools
import json
import math
import tomllib
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

from . import devices, noise, tables
from .cells import MIM_CA, MIM_DW, cf_bank, mim_capacitance

K_B = noise.K_B
Q_E = 1.602176634e-19
TARGET_DB = 20 * math.log10(7.96e6)
ROWS = ("gain", "noise", "current", "loop_gain", "phase_margin", "nonlinearity")
# kit cap corners: ca (F/um^2) and dw (um) of cap_mim_m3_1
MIM_CORNERS = {"nom": (MIM_CA, MIM_DW), "high": (MIM_CA + 2.3e-16, MIM_DW + 0.095),
               "low": (MIM_CA - 2.2e-16, MIM_DW - 0.095)}


class SizingError(ValueError):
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
             "cmfb": ("c_s", "c_c"), "switch": ("l", "input_l", "finger_w", "output_w", "input_w", "cmfb_w", "boost_w"),
             "boost": ("cascode_l", "tail_w", "input_w", "input_l", "mirror_n_w", "mirror_n_l", "mirror_p_w",
                       "mirror_p_l", "c_comp", "replica_w", "replica_l", "replica_sink_w", "replica_sink_l"),
             "margin": ROWS, "search": ("pair", "sink", "load")}


def load_spec(path):
    """The specification, with its limits path taken from the specification's own folder."""
    spec = _toml(path, "sizing specification")
    for key, value in spec.items():
        if key == "limits":
            if not isinstance(value, str) or not value:
                raise SizingError(f"{path}: 'limits' must name a file")
        elif key not in SPEC_KEYS:
            raise SizingError(f"{path}: unknown key '{key}' at the top level")
        elif not isinstance(value, dict):
            raise SizingError(f"{path}: '{key}' must be a table ([{key}])")
        else:
            for inner in value:
                if inner not in SPEC_KEYS[key]:
                    raise SizingError(f"{path}: unknown key '{inner}' in [{key}]")

    def number(value):
        return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)

    for section, keys in SPEC_KEYS.items():
        for key in keys:
            value = spec.get(section, {}).get(key)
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
    spec["limits"] = str(Path(path).parent / spec["limits"])
    return spec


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
    """Each group evaluated at a corner from the tables at its current and V_DS."""

    def __init__(self, where):
        self.tables = {name: tables.load(name, where) for name in devices.DEVICES}

    def op(self, group, process, temp, current, vds, vsb=0.0, freq=1e4):
        table = self.tables[group.device]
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

    def current(self, group, process, temp, vgs, vds, vsb=0.0):
        table = self.tables[group.device]
        return table.lookup("id", corner=process, temp=temp, l=group.l, vds=vds, vsb=vsb, vgs=vgs) * group.w / table.w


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
    """Groups of one candidate: choice = (pair L, pair gm/ID, sink L, sink gm/ID, load L, load gm/ID)."""
    pair_l, pair_gmid, sink_l, sink_gmid, load_l, load_gmid = choice
    cur, stack, boost = spec["current"], spec["levels"]["stack_vds"], spec["boost"]
    nfet, pfet = devs.tables["nfet_01v8_lvt"], devs.tables["pfet_01v8_lvt"]
    half, branch = cur["tail"] / 2, cur["branch"]
    sink = half + branch
    groups = {
        "input": fingered("input", "pfet_01v8_lvt", pair_l,
                          width_for(pfet, pair_l, pair_gmid, half, 0.5), half, pair_gmid),
        "tail": fingered("tail", "pfet_01v8_lvt", load_l,
                         width_for(pfet, load_l, load_gmid, cur["tail"], 0.35), cur["tail"], load_gmid),
        "sink": fingered("sink", "nfet_01v8_lvt", sink_l,
                         width_for(nfet, sink_l, sink_gmid, sink, stack), sink, sink_gmid),
        "cascode_n": fingered("cascode_n", "nfet_01v8_lvt", boost["cascode_l"],
                              width_for(nfet, boost["cascode_l"], 20, branch, 0.2, 0.2), branch, 20),
        "cascode_p": fingered("cascode_p", "pfet_01v8_lvt", 4.0,
                              width_for(pfet, 4.0, 15, branch, 0.2, 0.2), branch, 15),
        "load": fingered("load", "pfet_01v8_lvt", load_l,
                         width_for(pfet, load_l, load_gmid, branch, stack), branch, load_gmid),
    }
    # bias: ibias into an nfet diode at the sinks' V_GS (vbn, the CMFB's reference), mirrored into
    # a pfet diode at the loads' V_GS (vbp). The PMOS cascodes' gate comes from a narrow, long diode
    # at their V_GS plus the V_DS left across the loads.
    ib = cur["ibias"]
    sink_op = devs.op(groups["sink"], "tt", 27, sink, stack)
    load_op = devs.op(groups["load"], "tt", 27, branch, stack)
    groups["bias_n"] = diode_for(devs, "bias_n", "nfet_01v8_lvt", sink_op["vgs"], ib, sink_l)
    groups["mirror_n"] = Group("mirror_n", **{k: v for k, v in asdict(groups["bias_n"]).items() if k != "name"})
    groups["bias_p"] = diode_for(devs, "bias_p", "pfet_01v8_lvt", load_op["vgs"], ib, load_l)
    casc_p = devs.op(groups["cascode_p"], "tt", 27, branch, 0.3, stack)
    groups["bias_cp"] = narrow_diode(devs, "bias_cp", "pfet_01v8_lvt", casc_p["vgs"] + stack)
    groups["mirror_n2"] = diode_for(devs, "mirror_n2", "nfet_01v8_lvt", sink_op["vgs"],
                                    groups["bias_cp"].current, sink_l)

    # gain boosting: each booster holds its fold node at vref, the source of a replica follower
    # whose gate vbn2 sits one replica V_GS above the V_DS wanted across the sinks
    i_rep = devs.current(Group("replica_sink", "nfet_01v8_lvt", boost["replica_sink_l"], boost["replica_sink_w"],
                               1, 0.0, 0.0), "tt", 27, sink_op["vgs"], stack)
    groups["replica_sink"] = fingered("replica_sink", "nfet_01v8_lvt", boost["replica_sink_l"],
                                      boost["replica_sink_w"], i_rep, 0.0)
    groups["replica"] = fingered("replica", "nfet_01v8_lvt", boost["replica_l"], boost["replica_w"], i_rep, 0.0)
    replica = devs.op(groups["replica"], "tt", 27, i_rep, 1.0, stack)
    groups["bias_cn"] = narrow_diode(devs, "bias_cn", "nfet_01v8_lvt", replica["vgs"] + stack)
    groups["mirror_p"] = diode_for(devs, "mirror_p", "pfet_01v8_lvt", load_op["vgs"], groups["bias_cn"].current,
                                   load_l)
    i_bt = branch * boost["tail_w"] / groups["load"].w
    for name, device, w, l, current in (
            ("boost_tail", "pfet_01v8_lvt", boost["tail_w"], load_l, i_bt),
            ("boost_ref", "pfet_01v8_lvt", boost["input_w"], boost["input_l"], i_bt / 2),
            ("boost_in", "pfet_01v8_lvt", boost["input_w"], boost["input_l"], i_bt / 2),
            ("boost_diode_ref", "nfet_01v8_lvt", boost["mirror_n_w"], boost["mirror_n_l"], i_bt / 2),
            ("boost_diode_in", "nfet_01v8_lvt", boost["mirror_n_w"], boost["mirror_n_l"], i_bt / 2),
            ("boost_sink", "nfet_01v8_lvt", boost["mirror_n_w"], boost["mirror_n_l"], i_bt / 2),
            ("boost_mirror", "nfet_01v8_lvt", boost["mirror_n_w"], boost["mirror_n_l"], i_bt / 2),
            ("boost_load", "pfet_01v8_lvt", boost["mirror_p_w"], boost["mirror_p_l"], i_bt / 2),
            ("boost_source", "pfet_01v8_lvt", boost["mirror_p_w"], boost["mirror_p_l"], i_bt / 2)):
        groups[name] = fingered(name, device, l, w, current, 0.0)
    return groups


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
    for name, w, l in (("reset_out", sw["output_w"], sw["l"]), ("reset_in", sw["input_w"], sw["input_l"]),
                       ("cmfb", sw["cmfb_w"], sw["l"]), ("reset_boost", sw["boost_w"], sw["l"])):
        fingers = max(1, math.ceil(w / sw["finger_w"]))
        out[name] = Group(name, "nfet_01v8_lvt", l, w, fingers, 0.0, 0.0)
    return out


# PREDICTION
def cap_setting(corner):
    return corner.get("cap", "nom")


@lru_cache(maxsize=None)
def fixed_units():
    return sum(1 for d in cf_bank.describe().devices if d.name.startswith("CU") and d.nets[0] == "ina")


def c_f(code, cap):
    ca, dw = MIM_CORNERS[cap]
    unit = mim_capacitance(cf_bank.CF_UNIT_SIDE, cf_bank.CF_UNIT_SIDE, ca, dw)
    trims = [mim_capacitance(cf_bank.trim_side(b), cf_bank.trim_side(b), ca, dw) for b in range(cf_bank.TRIM_BITS)]
    return fixed_units() * unit + sum(t for b, t in enumerate(trims) if code >> b & 1)


def evaluate(spec, devs, groups, corner, temp=None):
    """Every figure of one corner (temp overrides the corner's for the 27 C trim search)."""
    process, vdd = corner["process"], corner["vdd"]
    temp = corner["temp"] if temp is None else temp
    lv, cur = spec["levels"], spec["current"]
    u_t = K_B * (temp + 273.15) / Q_E
    g = groups

    # bias currents: ibias fixed, mirrors at their own V_DS, diodes at V_DS = V_GS
    def diode(group, current):
        vgs = 0.5
        for _ in range(4):
            vgs = devs.op(group, process, temp, current, vgs)["vgs"]
        return vgs

    vbn = diode(g["bias_n"], cur["ibias"])
    i_p = cur["ibias"]
    for _ in range(3):
        vbp = diode(g["bias_p"], i_p)
        i_p = devs.current(g["mirror_n"], process, temp, vbn, vdd - vbp)
    tail_guess = vdd - (lv["vcmi"] + 0.45)
    i_tail = devs.current(g["tail"], process, temp, vbp, max(tail_guess, 0.05))
    i_load = devs.current(g["load"], process, temp, vbp, lv["stack_vds"])
    i_bb, i_bb2 = g["bias_cn"].current, g["bias_cp"].current
    for _ in range(3):
        vbn2 = diode(g["bias_cn"], i_bb)
        vbp2 = diode(g["bias_cp"], i_bb2)
        i_bb = devs.current(g["mirror_p"], process, temp, vbp, vdd - vbn2)
        i_bb2 = devs.current(g["mirror_n2"], process, temp, vbn, vdd - vbp2)
    i_sink = i_tail / 2 + i_load

    # node voltages; the boosters hold the fold nodes at the replica's source, and the PMOS
    # cascodes' sources follow their gate; body effect needs a few passes
    pair = devs.op(g["input"], process, temp, i_tail / 2, 0.4)
    v_tail = lv["vcmi"] + pair["vgs"]
    i_rep = devs.current(g["replica_sink"], process, temp, vbn, 0.2)
    v_fold, v_top = 0.2, 0.2
    for _ in range(4):
        i_rep = devs.current(g["replica_sink"], process, temp, vbn, max(v_fold, 0.05))
        replica = devs.op(g["replica"], process, temp, i_rep, max(vdd - v_fold, 0.05), v_fold)
        v_fold = min(max(vbn2 - replica["vgs"], 0.05), 0.8)
        casc_p0 = devs.op(g["cascode_p"], process, temp, i_load, max(vdd - v_top - lv["vcmo"], 0.05), v_top)
        v_top = min(max(vbp2 - casc_p0["vgs"], 0.05), 0.8)
    v_pa = vdd - v_top

    # boosters: a pfet pair on the fold node and vref, nfet mirrors, a pfet mirror to the output
    boost_in = devs.op(g["boost_in"], process, temp, 1e-9, 0.2, 0.0)
    v_bt = v_fold + boost_in["vgs"]
    i_bt = devs.current(g["boost_tail"], process, temp, vbp, max(vdd - v_bt, 0.05))
    for _ in range(3):
        diode_b = devs.op(g["boost_diode_in"], process, temp, i_bt / 2, 0.3)
        boost_in = devs.op(g["boost_in"], process, temp, i_bt / 2, max(v_bt - diode_b["vgs"], 0.05))
        v_bt = v_fold + boost_in["vgs"]
        i_bt = devs.current(g["boost_tail"], process, temp, vbp, max(vdd - v_bt, 0.05))
    casc_gate = v_fold + devs.op(g["cascode_n"], process, temp, i_load, lv["vcmo"] - v_fold, v_fold)["vgs"]
    b_sink = devs.op(g["boost_sink"], process, temp, i_bt / 2, casc_gate)
    b_source = devs.op(g["boost_source"], process, temp, i_bt / 2, max(vdd - casc_gate, 0.05))
    a_boost = boost_in["gm"] / (b_sink["gds"] + b_source["gds"])
    b_diode = devs.op(g["boost_diode_in"], process, temp, i_bt / 2, diode_b["vgs"])
    b_load = devs.op(g["boost_load"], process, temp, i_bt / 2, 0.4)
    b_load = devs.op(g["boost_load"], process, temp, i_bt / 2, b_load["vgs"])
    booster_ops = {"boost_in": boost_in, "boost_ref": boost_in, "boost_diode_in": b_diode,
                   "boost_diode_ref": b_diode, "boost_sink": b_sink, "boost_source": b_source, "boost_load": b_load,
                   "boost_mirror": devs.op(g["boost_mirror"], process, temp, i_bt / 2,
                                           max(vdd - b_load["vgs"], 0.05))}

    ops = {"tail": devs.op(g["tail"], process, temp, i_tail, max(vdd - v_tail, 0.05)),
           "input": devs.op(g["input"], process, temp, i_tail / 2, max(v_tail - v_fold, 0.05)),
           "sink": devs.op(g["sink"], process, temp, i_sink, v_fold),
           "load": devs.op(g["load"], process, temp, i_load, vdd - v_pa),
           "boost_in": boost_in}
    gm_in = ops["input"]["gm"]

    # output resistance and A_0 at the swing ends and the centre
    def r_out(v_out):
        cn = devs.op(g["cascode_n"], process, temp, i_load, max(v_out - v_fold, 0.05), min(v_fold, 0.8))
        cp = devs.op(g["cascode_p"], process, temp, i_load, max(v_pa - v_out, 0.05), min(vdd - v_pa, 0.8))
        rn = ((1 + a_boost) * cn["gm"] + cn["gmb"]) / cn["gds"] / (ops["sink"]["gds"] + ops["input"]["gds"]) \
            + 1 / cn["gds"]
        rp = (cp["gm"] + cp["gmb"]) / cp["gds"] / ops["load"]["gds"] + 1 / cp["gds"]
        return rn * rp / (rn + rp), cn, cp

    def saturation(op):
        return op["vds"] - (4 * u_t + max(op["vgs"] - op["vth"], 0.0))

    swing = lv["swing"]
    gains = {}
    margins = {name: saturation(op) for name, op in ops.items()}
    for v_out in (lv["vcmo"] - swing, lv["vcmo"], lv["vcmo"] + swing):
        r, cn, cp = r_out(v_out)
        gains[v_out] = gm_in * r
        margins["cascode_n"] = min(margins.get("cascode_n", math.inf), saturation(cn))
        margins["cascode_p"] = min(margins.get("cascode_p", math.inf), saturation(cp))
    # The least of the three points, although at full scale one output sits at each end and the
    # differential gain is the mean of the two halves'. The mean reads 5 to 11 dB above the loop bench at
    # the hot corners, where the bench finds a cascode at the edge of saturation, and hides the miss at
    # fs_hot; the least reads 0.6 dB above to 7.9 dB below it (doc/sizing.md, The sizer against the benches).
    a_0 = min(gains.values())
    _, cn, cp = r_out(lv["vcmo"])

    # capacitances
    c_in = ops["input"]["cgg"]
    c_sw = switch_caps(devs, g, process, temp, lv)
    c_p = spec["load"]["c_wiring"] + BANK_INPUT_LOAD + c_sw
    cf0 = c_f(0, cap_setting(corner))
    beta = cf0 / (cf0 + c_in + c_p)
    c_cmfb = spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    c_out_ota = cn["cdd"] + cn["cjd"] + cp["cdd"] + cp["cjd"]
    c_out = c_out_ota + c_cmfb
    c_leff = spec["load"]["c_l"] + c_out + cf0 * (1 - beta)
    f_u = beta * gm_in / (2 * math.pi * c_leff)
    casc_n = devs.op(g["cascode_n"], process, temp, i_load, lv["vcmo"] - v_fold, min(v_fold, 0.8))
    c_fold = (ops["input"]["cdd"] + ops["input"]["cjd"] + ops["sink"]["cdd"] + ops["sink"]["cjd"]
              + casc_n["cgs"] + casc_n["cjd"] + boost_in["cgg"])
    f_p2 = (casc_n["gm"] + casc_n["gmb"]) / (2 * math.pi * c_fold)
    pm = 90 - math.degrees(math.atan(f_u / f_p2))

    # lag and noise
    t_int, period = spec["timing"]["t_int"], spec["timing"]["period"]
    c_l = spec["load"]["c_l"]
    lag = (c_l + cf0) * (c_in + c_p + cf0) / (gm_in * cf0)
    raw = {name: (op["gm"], op["sth"], op["sfl"]) for name, op in ops.items() if name != "boost_in"}
    # Each booster device but the tail reaches the booster's output one to one, so it adds its drain
    # noise over the booster pair's gm to the booster's input. The folding node follows that input,
    # and the node's own conductance turns it into signal current.
    g_fold = ops["sink"]["gds"] + ops["input"]["gds"]
    to_signal = (g_fold / boost_in["gm"]) ** 2
    for name, op in booster_ops.items():
        raw[name] = (op["gm"], op["sth"] * to_signal, op["sfl"] * to_signal)
    parts, _ = noise.refer(raw)
    white = sum(p[0] for p in parts.values())
    flicker = sum(p[1] for p in parts.values())
    # the booster follows the folding node only up to its own unity gain, gm over its compensation, so
    # its devices' share at 10 kHz falls by that band
    f_boost = boost_in["gm"] / (2 * math.pi * spec["boost"]["c_comp"])
    boost_in_band = 1 / (1 + (1e4 / f_boost) ** 2)
    in_band = {name: boost_in_band if name.startswith("boost_") else 1.0 for name in parts}
    at_10k = sum((w + f) * in_band[name] for name, (w, f) in parts.items())
    split = {name: (w + f) * in_band[name] / at_10k for name, (w, f) in parts.items()}
    return {"gm_in": gm_in, "a_0_db": 20 * math.log10(a_0), "a_0_mid_db": 20 * math.log10(gains[lv["vcmo"]]),
            "c_out_ota": c_out_ota, "beta": beta, "c_in": c_in, "c_p": c_p,
            "f_u": f_u, "f_p2": f_p2, "phase_margin": pm, "lag": lag, "white": white, "flicker": flicker,
            "f_boost": f_boost, "boost_in_band": boost_in_band,
            "parts": parts, "noise_split": split, "sat_margin": min(margins.values()), "margins": margins,
            "gains": gains,
            "currents": {"tail": i_tail, "load": i_load, "sink": i_sink, "ibias": cur["ibias"],
                         "bias_p": i_p, "bias_cn": i_bb, "bias_cp": i_bb2, "boost_tail": i_bt, "replica": i_rep},
            # each booster: its tail, and half of it again in each of the two mirror branches
            "idd": i_tail + 2 * i_load + i_p + i_bb + i_bb2 + cur["ibias"] + 2 * 2 * i_bt + i_rep,
            "a_boost_db": 20 * math.log10(a_boost),
            "nodes": {"vbn": vbn, "vbp": vbp, "vbn2": vbn2, "vbp2": vbp2, "tail": v_tail, "fold": v_fold,
                      "pa": v_pa, "boost_tail": v_bt, "cascode_n_gate": casc_gate}}


# measured load of the drawn C_F bank on each input node, code 31 (sign-off run of 2026-12-24)
BANK_INPUT_LOAD = 27.1e-15


def switch_caps(devs, g, process, temp, lv):
    """Junction and gate overlap of the off input reset switch and its half-width dummy."""
    table = devs.tables["nfet_01v8_lvt"]
    group = g["reset_in"]
    point = {"corner": process, "temp": temp, "l": group.l, "vds": 0.05, "vsb": lv["vcmi"], "vgs": 0.0}
    switch = (table.lookup("cjd", **point) + table.lookup("cgd", **point)) * group.w / table.w
    dummy = (table.lookup("cjd", **point) + table.lookup("cgg", **point)) * group.w / 2 / table.w
    return switch + dummy


def switch_figures(spec, devs, g, corner, clock=1.8):
    """Reset residue (% of the previous swing after the reset time) and the input switch's off
    leakage (A), from the tables at the corner."""
    table = devs.tables["nfet_01v8_lvt"]
    process, temp, lv = corner["process"], corner["temp"], spec["levels"]

    def on_resistance(group, level):
        point = {"corner": process, "temp": temp, "l": group.l, "vds": 0.05, "vsb": level, "vgs": clock - level}
        return 0.05 / (table.lookup("id", **point) * group.w / table.w)

    r_out = on_resistance(g["reset_out"], lv["vcmo"])
    r_in = on_resistance(g["reset_in"], lv["vcmi"])
    cf = c_f(2 ** cf_bank.TRIM_BITS - 1, cap_setting(corner))
    c_out = spec["load"]["c_l"] + spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    tau = r_out * c_out + (r_in + r_out) * cf + r_in * (BANK_INPUT_LOAD + spec["load"]["c_wiring"])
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
               key=lambda c: abs(20 * math.log10(2 * (t_int - at27["lag"]) / c_f(c, cap)) - TARGET_DB))
    cf = c_f(code, cap)
    gain_db = 20 * math.log10(2 * (t_int - here["lag"]) / cf)
    node = cf + here["c_in"] + here["c_p"]
    # closed-loop bandwidth at the code, into the load, the amplifier's outputs and the CMFB capacitors
    beta = cf / node
    c_out = here["c_out_ota"] + spec["cmfb"]["c_c"] + spec["cmfb"]["c_s"]
    f_cl = beta * here["gm_in"] / (2 * math.pi * (spec["load"]["c_l"] + c_out + cf * (1 - beta)))
    # the boosters' noise passes the booster's own band as well as the loop's: its density at 10 kHz
    # falls by that band, and it aliases over the two poles' noise bandwidth
    boosters = [part for name, part in here["parts"].items() if name.startswith("boost_")]
    white_b, flicker_b = sum(p[0] for p in boosters), sum(p[1] for p in boosters)
    terms = noise.capacitive(cf, here["c_in"], here["c_p"], t_int, period, corner["temp"], here["white"] - white_b,
                             here["flicker"] - flicker_b, f_cl, 1e4, here["lag"])
    f_b = here["f_boost"]
    scale = (node / cf) ** 2 / noise.integration_gain(cf, t_int, here["lag"], 1e4) ** 2
    terms["amplifier"] += (white_b + flicker_b) * here["boost_in_band"] * scale
    terms["aliasing"] += white_b * (noise.aliasing(f_b * f_cl / (f_b + f_cl), period, 1e4) - 1) * scale
    noise_fa = math.sqrt(noise.total(terms)) * 1e15
    here["f_cl"] = f_cl
    # reset charge, the amplifier's density at 10 kHz (fixed), and its aliased white part, fA/rtHz
    here["noise_parts"] = {"reset": math.sqrt(terms["reset"]) * 1e15, "fixed": math.sqrt(terms["amplifier"]) * 1e15,
                           "aliased": math.sqrt(terms["aliasing"]) * 1e15}
    loop_db = here["a_0_db"] + 20 * math.log10(cf / node)
    inl = nonlinearity(here["gains"], cf / node, spec["levels"])
    return code, {"gain": gain_db, "noise": noise_fa, "current": here["idd"] * 1e6, "loop_gain": loop_db,
                  "phase_margin": here["phase_margin"], "nonlinearity": inl}, here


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


def predict(spec, rows, corners, devs, groups, search=False):
    figures = {row: {} for row in ROWS}
    codes, details = {}, {}
    sat = math.inf
    for corner in corners:
        if search and corner["name"] not in SEARCH_CORNERS:
            continue
        code, values, here = rows_of(spec, devs, groups, corner)
        codes[corner["name"]] = code
        details[corner["name"]] = here
        sat = min(sat, here["sat_margin"])
        for row, value in values.items():
            figures[row][corner["name"]] = value
    return figures, codes, details, sat


def size(spec, corners, rows, devs):
    best = None
    grids = [[tuple(point) for point in spec["search"][key]] for key in ("pair", "sink", "load")]
    for pair, sink, load in itertools.product(*grids):
        choice = (*pair, *sink, *load)
        try:
            groups = choose(spec, devs, choice)
            groups.update(switches(spec))
            figures, _, _, sat = predict(spec, rows, corners, devs, groups, search=True)
        except tables.TableError:
            continue
        value = score(spec, rows, figures, sat)
        if best is None or value > best[0]:
            best = (value, choice, groups)
    if best is None:
        raise SizingError("no candidate of the search could be evaluated from the tables")
    return best


# DESIGN
def margins_of(figures, rows):
    out = {}
    for row, values in figures.items():
        low, high = rows[row]
        out[row] = {c: min(v - low if low is not None else math.inf, high - v if high is not None else math.inf)
                    for c, v in values.items()}
    return out


def run(spec_path, out_path, where=None):
    spec = load_spec(spec_path)
    corners, rows = load_limits(spec["limits"])
    devs = Devices(where or tables.folder())
    value, choice, groups = size(spec, corners, rows, devs)
    figures, codes, details, sat = predict(spec, rows, corners, devs, groups)
    margins = margins_of(figures, rows)
    switch = {c["name"]: switch_figures(spec, devs, groups, c) for c in corners
              if c["name"] in ("ss_cold", "sf_cold", "ff_hot")}
    hot = {"name": "tt_1v8_hot", "process": "tt", "vdd": 1.8, "temp": 125}
    current_hot = evaluate(spec, devs, groups, hot)["idd"] * 1e6
    misses = [f"{row} at {c}: {figures[row][c]:.2f} (limit {fmt_limit(rows[row])})"
              for row in ROWS for c in figures[row] if margins[row][c] < 0]
    if current_hot > rows["current"][1]:
        misses.append(f"current at tt, 1.8 V, 125 C: {current_hot:.2f} uA (limit {fmt_limit(rows['current'])})")
    for name in ("ss_cold", "sf_cold"):
        if switch[name]["reset_residue_pct"] > 0.1:
            misses.append(f"reset residue at {name}: {switch[name]['reset_residue_pct']:.3g} % (goal 0.1 %)")
    # full scale 0.4 V of each output over 2T/C_F; the input switch may leak 0.1 % of it
    full_scale = 2 * spec["levels"]["swing"] / 7.96e6
    if switch["ff_hot"]["leakage_a"] > 1e-3 * full_scale:
        misses.append(f"input reset switch leakage at ff_hot: {switch['ff_hot']['leakage_a'] * 1e12:.1f} pA "
                      f"(0.1 % of full scale is {1e-3 * full_scale * 1e12:.1f} pA)")
    if sat < 0:
        misses.append(f"saturation: least margin {sat * 1e3:.0f} mV over the swing and corners")
    boosting = {"used": True, "cascodes": "nfet", "a_boost_db": {c: details[c]["a_boost_db"] for c in details}}
    design = {
        "generated": f"odelta size {spec_path}",
        "choice": dict(zip(("pair_l", "pair_gm_id", "sink_l", "sink_gm_id", "load_l", "load_gm_id"), choice)),
        "score": value,
        "groups": {name: asdict(g) for name, g in groups.items()},
        "capacitors": {"c_f_fixed_units": 4, "c_f_unit_side_um": cf_bank.CF_UNIT_SIDE,
                       "trim_sides_um": [cf_bank.trim_side(b) for b in range(cf_bank.TRIM_BITS)],
                       "c_s": spec["cmfb"]["c_s"], "c_c": spec["cmfb"]["c_c"], "c_l": spec["load"]["c_l"],
                       "c_comp": spec["boost"]["c_comp"]},
        "levels": spec["levels"],
        "currents_tt": details["tt"]["currents"],
        "trim_codes": codes,
        "rows": {row: {c: {"value": figures[row][c], "margin": margins[row][c]} for c in figures[row]}
                 for row in ROWS},
        "worst": {row: dict(zip(("corner", "margin"), worst(figures[row], rows[row]))) for row in ROWS},
        "current_tt_1v8_125c_ua": current_hot,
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
    return design, table_text(figures, corners, rows)


def fmt_limit(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table_text(figures, corners, rows):
    names = [c["name"] for c in corners]
    lines = [f"{'row':<14}{'limit':>16}" + "".join(f"{n:>10}" for n in names)]
    for row in ROWS:
        cells = "".join(f"{figures[row][n]:10.2f}" for n in names)
        lines.append(f"{row:<14}{fmt_limit(rows[row]):>16}{cells}")
    return "\n".join(lines)

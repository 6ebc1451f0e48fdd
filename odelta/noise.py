import math
from dataclasses import dataclass

from . import tables
from .tables import K_B


class NoiseError(ValueError):
    pass


# INPUT LIMITS
def finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise NoiseError(f"{name} must be a finite number, not {value:g}")


def kelvin(temp):
    finite(temp=temp)
    if not temp > -273.15:
        raise NoiseError(f"temperature {temp:g} C is below absolute zero")
    return temp + 273.15


def positive(**values):
    finite(**values)
    for name, value in values.items():
        if not value > 0:
            raise NoiseError(f"{name} must be positive, not {value:g}")


def not_negative(**values):
    finite(**values)
    for name, value in values.items():
        if not value >= 0:
            raise NoiseError(f"{name} must not be negative, not {value:g}")


# THREE STYLES
# Each returns the input-referred current noise density of the differential TIA in A^2/Hz,
# term by term; total() adds them.
def total(terms):
    return sum(terms.values())


def common_gate(r_d, s_bias, temp):
    """Eq. 1: load resistors and the bias devices' drain noise (s_bias, A^2/Hz per device)."""
    positive(r_d=r_d)
    not_negative(s_bias=s_bias)
    return {"load resistors": 2 * K_B * kelvin(temp) / r_d, "bias devices": s_bias / 2}


def resistive(r_f, c_in, v_n2, freq, temp):
    """Eq. 4: feedback resistors and the amplifier's differential input noise v_n2 (V^2/Hz)."""
    positive(r_f=r_f, freq=freq)
    not_negative(c_in=c_in, v_n2=v_n2)
    shaping = 1 + (2 * math.pi * freq * r_f * c_in) ** 2
    return {"feedback resistors": 2 * K_B * kelvin(temp) / r_f,
            "amplifier": v_n2 * shaping / (4 * r_f ** 2)}


def aliasing(f_cl, period, freq):
    """Power gain with which sampling once a period folds a single-pole spectrum of bandwidth
    f_cl onto freq, against the spectrum's low-frequency density."""
    positive(f_cl=f_cl, period=period)
    not_negative(freq=freq)
    x = 2 * math.pi * f_cl * period
    if x > 700:
        return math.pi * f_cl * period
    return math.pi * f_cl * period * math.sinh(x) / (math.cosh(x) - math.cos(2 * math.pi * freq * period))


def integration_gain(c_f, t_int, lag, freq):
    """Transimpedance 2(T - tau)/C_F with the integration's sinc at freq."""
    arg = math.pi * freq * t_int
    sinc = math.sin(arg) / arg if arg else 1.0
    return 2 * (t_int - lag) / c_f * sinc


def capacitive(c_f, c_in, c_p, t_int, period, temp, v_white2, v_flicker2, f_cl, freq=1e4, lag=0.0):
    """Eq. 11 with the node's whole capacitance, plus the aliasing of the amplifier's white part and
    the reset charge kT (C_F + C_IN + C_P) sampled once a period.

    v_white2 and v_flicker2 are the amplifier's differential input noise at freq (V^2/Hz); f_cl is
    the closed-loop bandwidth; lag is tau, by which the output trails the ideal ramp.
    """
    positive(c_f=c_f, t_int=t_int, period=period, f_cl=f_cl, freq=freq)
    not_negative(c_in=c_in, c_p=c_p, v_white2=v_white2, v_flicker2=v_flicker2, lag=lag)
    if t_int > period:
        raise NoiseError(f"integration time {t_int:g} s is longer than the period {period:g} s")
    if lag >= t_int:
        raise NoiseError(f"lag {lag:g} s is not shorter than the integration time {t_int:g} s")
    node = c_f + c_in + c_p
    gain2 = integration_gain(c_f, t_int, lag, freq) ** 2
    noise_gain2 = (node / c_f) ** 2
    # both sides freeze kT C on their node; the sampled sequence is white
    reset = 2 * (2 * K_B * kelvin(temp) * node / c_f ** 2) * period
    return {"amplifier": (v_white2 + v_flicker2) * noise_gain2 / gain2,
            "aliasing": v_white2 * noise_gain2 * (aliasing(f_cl, period, freq) - 1) / gain2,
            "reset": reset / gain2}


# AMPLIFIER GROUPS
QUIET = ("tail", "cascode_n", "cascode_p")


@dataclass
class Group:
    device: str
    l: float
    gm_id: float
    current: float
    vds: float
    vsb: float = 0.0


def drain_noise(group, table, corner, temp, freq):
    """gm, thermal and flicker drain noise (A^2/Hz) of one device of a group, scaled from the
    table's reference width by the group's current."""
    point = {"corner": corner, "temp": temp, "l": group.l, "vds": group.vds, "vsb": group.vsb,
             "gm_id": group.gm_id}
    positive(current=group.current)
    scale = group.current / table.lookup("id", **point)
    return (group.gm_id * group.current, table.lookup("sth", **point) * scale,
            table.lookup("sfl", freq=freq, **point) * scale)


def amplifier_noise(groups, corner, temp, freq, where=None):
    """Differential input noise (V^2/Hz) of a differential stage, by group. Every group but the tail
    and the cascodes puts its drain noise on the signal path, so each adds twice its drain noise
    over gm_in^2. The tail's noise is common mode and the cascodes are degenerated.

    Returns ({group: (white, flicker)}, gm of one input device).
    """
    if "input" not in groups:
        raise NoiseError("the amplifier needs an 'input' group")
    loaded = {}
    raw = {}
    for name, group in groups.items():
        if group.device not in loaded:
            loaded[group.device] = tables.load(group.device, where)
        raw[name] = drain_noise(group, loaded[group.device], corner, temp, freq)
    return refer(raw)


def refer(raw):
    """{group: (gm, white, flicker)} of one device each to the differential input, V^2/Hz."""
    gm_in = raw["input"][0]
    result = {}
    for name, (_, white, flicker) in raw.items():
        factor = 0.0 if name in QUIET else 2 / gm_in ** 2
        result[name] = (white * factor, flicker * factor)
    return result, gm_in


def folded_cascode(groups, corner, temp, freq, where=None):
    """amplifier_noise of a folded cascode: the input pair, the folding sinks, the PMOS loads and
    optionally the tail and cascodes."""
    missing = [g for g in ("input", "sink", "load") if g not in groups]
    if missing:
        raise NoiseError(f"folded cascode needs the groups {', '.join(missing)}")
    return amplifier_noise(groups, corner, temp, freq, where)


def dominant(parts):
    """The group with the largest total, and that total."""
    if not parts:
        raise NoiseError("no groups to compare")
    best = None
    for name, (white, flicker) in parts.items():
        if best is None or white + flicker > best[1]:
            best = (name, white + flicker)
    return best

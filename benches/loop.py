import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# odelta predict points this at a copy of the gain deck with its own period, current and target
GAIN_DECK = Path(os.environ.get("ODELTA_GAIN_DECK", ROOT / "benches" / "gain.sp"))
SPEC = ROOT / "specs" / "tia.toml"
# written by signoff extract in make layout
CF_BANK = Path(os.environ.get("ODELTA_CF_BANK", ROOT / "build" / "extracted" / "cf_bank.spice"))
PLATEAU_HZ = (1.0, 1e4)  # band searched for the top of the plateau
ANCHOR_HZ = 100.0        # the phase lies in (-180, 180] here
OP_LIMIT_MV = 10.0
DC_INDUCTOR = 1e15       # H, across each C_F: resonance near 7 mHz
SERVO_INDUCTOR = 1e18    # H, into the control node: resonance near 0.2 mHz
SERVO_GAIN = 10.0
STATE = ("outp", "outn", "inp", "inn", "xdut.cmfb")
FULL_SCALE_V = 0.4       # differential period output at full scale
SWING_LIMIT_MV = 4.0     # the nonlinearity row's 0.5 % of the 0.8 V span
RUNS = {"zero": "zs", "pos": "ps", "neg": "ns"}  # end-of-period states and their names in the state deck
ZERO_PERIODS = 100       # periods with no input before the zero state
FULL_PERIODS = 3         # periods at each sign of full scale after it
SETTLE_PERIODS = 10      # the output common mode is compared over this many periods before the zero state
SETTLE_LIMIT_UV = 100.0


class LoopError(Exception):
    pass


# NETLIST
def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise LoopError(f"the netlist has no subcircuit {name}")
    return match.group(1).split(), match.group(2)


def probed(text, pins=("outp", "outn"), names=("lp_ap", "lp_an")):
    """The netlist with two pins of the amplifier inside tia moved to new nets, the name of that
    instance, and the amplifier's transistors as (instance, model)."""
    ports, body = subckt(text, "ota")
    _, tia = subckt(text, "tia")
    if not all(pin in ports for pin in pins):
        raise LoopError(f"ota has no pins {pins}")
    out_p, out_n = ports.index(pins[0]), ports.index(pins[1])
    lines = [line for line in tia.splitlines() if line.split() and line.split()[-1].lower() == "ota"]
    if len(lines) != 1:
        raise LoopError(f"tia holds {len(lines)} instances of ota, not one")
    words = lines[0].split()
    nodes = words[1:-1]
    if len(nodes) != len(ports):
        raise LoopError(f"the ota instance {words[0]} has {len(nodes)} nodes for {len(ports)} ports")
    nodes[out_p], nodes[out_n] = names
    edited = text.replace(lines[0], " ".join([words[0], *nodes, words[-1]]), 1)
    devices = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            model = [word for word in words[1:] if "=" not in word][-1]
            if "fet" in model.lower():
                devices.append((words[0].lower(), model.lower()))
    if not devices:
        raise LoopError("the ota subcircuit holds no devices")
    return edited, lines[0].split()[0].lower(), devices


def amplifier_nets(text):
    """ngspice's names of the nets inside the amplifier and of the nets inside tia that its instance
    ties to. Only subcircuit instances are read, as the cells hold no other elements."""
    ports, body = subckt(text, "ota")
    outer, tia = subckt(text, "tia")
    ports, outer = {port.lower() for port in ports}, {port.lower() for port in outer}
    # probed() has checked that tia holds one instance of ota
    words = next(words for words in (line.lower().split() for line in tia.splitlines()) if words and words[-1] == "ota")
    found = [f"xdut.{net}" for net in words[1:-1] if net not in outer]
    for line in body.splitlines():
        names = [word.lower() for word in line.split() if "=" not in word]
        if len(names) > 2 and names[0][0] == "x":
            found += [f"xdut.{words[0]}.{net}" for net in names[1:-1] if net not in ports and net != "0"]
    return list(dict.fromkeys(found))


# DECKS
def gain_parts():
    text = GAIN_DECK.read_text()
    title, rest = text.split("\n", 1)
    netlist, control = rest.split(".control\n", 1)
    search = control[:control.index("* MEASURE AT THE CORNER'S TEMPERATURE")]
    measure = control[control.index("* MEASURE AT THE CORNER'S TEMPERATURE"):control.index("alter vkm dc = 1")]
    levels = {name: float(re.search(rf"^{name} {name} 0 dc (\S+)$", netlist, re.M).group(1))
              for name in ("vcmi", "vcmo")}
    return netlist, search, measure, levels


def state_deck(header, cells, c_wiring, nodes=STATE):
    netlist, search, measure, _ = gain_parts()
    reads = [f"{name}{k}" for name in RUNS.values() for k in range(len(nodes))]
    kept = ["gain_db", "fs_scale", "settle_uv", *reads]
    first = ZERO_PERIODS
    ends = {"zero": first, "pos": first + FULL_PERIODS, "neg": first + 2 * FULL_PERIODS}
    times = "".join(f"let tl_{run} = tpre + {end} * per{chr(10)}" for run, end in ends.items())
    states = "".join(f"meas tran m{name}{k} find v({node}) at = $&tl_{run}\nlet {name}{k} = m{name}{k}\n"
                     for run, name in RUNS.items() for k, node in enumerate(nodes))
    return f"""* loop: trim code and the settled states at the end of a period with no input and at full scale
.include {header}
.include {cells}
{netlist}
* INPUT OF THE SETTLED RUN: no input for {first} periods, then {FULL_PERIODS} at +I and {FULL_PERIODS} at -I
vsl sl 0 pwl(0 0 {{tpre+{first}*per+5n}} 0 {{tpre+{first}*per+6n}} 1 {{tpre+{ends['pos']}*per+5n}} 1 {{tpre+{ends['pos']}*per+6n}} -1)
vkl kl 0 dc 0
bilp 0 inp i = {{iin}} * v(sl) * v(kl)
biln inn 0 i = {{iin}} * v(sl) * v(kl)

{wiring(c_wiring)}
.control
{search}{measure}
* Vectors that outlive a destroyed plot must be made before its run.
{"".join(f"let {name} = 0{chr(10)}" for name in kept)}
* GAIN AT THE CODE: periods at 0, +I, +I, -I, -I as in the gain deck
alter vkm dc = 1
tran $&step $&tend5
meas tran gpp find v(outp) at = $&ts3
meas tran gpn find v(outn) at = $&ts3
meas tran gnp find v(outp) at = $&ts5
meas tran gnn find v(outn) at = $&ts5
let gain_db = 20 * log10(abs((gpp - gpn) - (gnp - gnn)) / (2 * iin))
let fs_scale = {2 * FULL_SCALE_V:g} / ((gpp - gpn) - (gnp - gnn))
destroy

* SETTLED STATE
* One run from the CMFB start: the output common mode has stopped moving by the end of period {first},
* and the full-scale periods follow, with the current scaled to {FULL_SCALE_V:g} V of period output.
alter vkm dc = 0
alter vkl dc = $&fs_scale
{times}let tl_settle = tpre + {first - SETTLE_PERIODS} * per
let tl_end = tl_neg + 20n
tran $&step $&tl_end
meas tran scp find v(outp) at = $&tl_settle
meas tran scn find v(outn) at = $&tl_settle
{states}let settle_uv = 1e6 * ((zs0 + zs1) / 2 - (scp + scn) / 2)
let trim_code = code
let fs_na = 1e9 * fs_scale * iin
let fs_pos_mv = 1e3 * (ps0 - ps1)
let fs_neg_mv = 1e3 * (ns0 - ns1)
print trim_code gain_db fs_na fs_pos_mv fs_neg_mv settle_uv {" ".join(reads)}
.endc
.end
"""


def wiring(c_wiring):
    """The specification's wiring capacitance on each input node."""
    if not (math.isfinite(c_wiring) and c_wiring >= 0):
        raise LoopError(f"the wiring capacitance {c_wiring!r} is not a capacitance")
    return f"* WIRING of each input node\ncwirep inp 0 {c_wiring:g}\ncwiren inn 0 {c_wiring:g}\n"


def spec_wiring(path=SPEC):
    try:
        value = tomllib.loads(Path(path).read_text())["load"]["c_wiring"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise LoopError(f"{path}: no [load] c_wiring ({error})") from None
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LoopError(f"{path}: c_wiring is {value!r}, not a number")
    return float(value)


def with_bank(text, path=None):
    """The netlist with its schematic cf_bank replaced by sign-off's extraction of the drawn bank."""
    path = Path(path or CF_BANK)
    if not path.is_file():
        raise LoopError(f"no extracted C_F bank {path}: make layout writes it with signoff extract")
    bank = path.read_text()
    ports, _ = subckt(text, "cf_bank")
    drawn, _ = subckt(bank, "cf_bank")
    if [port.lower() for port in drawn] != [port.lower() for port in ports]:
        raise LoopError(f"{path}: the extracted cf_bank has the ports {' '.join(drawn)}, the netlist's has {' '.join(ports)}")
    pattern = r"^\.subckt\s+cf_bank\s.*?^\.ends\b[^\n]*\n?"
    block = re.search(pattern, bank, re.M | re.S | re.I).group(0)
    return re.sub(pattern, lambda _: block.rstrip("\n") + "\n", text, count=1, flags=re.M | re.S | re.I)


def states(log, nodes=STATE):
    """The trim code, the full-scale current and the three states from the state deck's log."""
    current = printed(log, "fs_na")
    if current <= 0:
        raise LoopError(f"the full-scale current is {current:g} nA: the gain at the code is not positive")
    found = {run: {node: printed(log, f"{name}{k}") for k, node in enumerate(nodes)} for run, name in RUNS.items()}
    return round(printed(log, "trim_code")), current, found


INTEGRATION = "vrst rst 0 dc 0\nvrstb rst_b 0 dc 1.8\nvphi1 phi1 0 dc 0\nvphi2 phi2 0 dc 1.8\n"
RESET = "vrst rst 0 dc 1.8\nvrstb rst_b 0 dc 0\nvphi1 phi1 0 dc 1.8\nvphi2 phi2 0 dc 0\n"


def trim_sources(code):
    return "".join(f"vt{b} t{b} 0 dc {1.8 * (code >> b & 1):g}\n" for b in range(5))


def dut(levels, clocks, bits):
    """tia with the benches' references, bias, loads, static clocks and trim sources."""
    return f"""xdut vdd 0 inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 t4 t3 t2 t1 t0 tia
vdd vdd 0 {{vdd}}
vcmi vcmi 0 dc {levels['vcmi']}
vcmo vcmo 0 dc {levels['vcmo']}
ib 0 ibias dc 80n
cloadp outp 0 1p
cloadn outn 0 1p
{clocks}{bits}"""


def held(state):
    """A DC-only path across each C_F that holds its output at the transient state above the input
    nodes' common mode."""
    # At full scale the transient inputs stand apart by the ramp's dynamic error (about 37 mV at tt),
    # which no operating point keeps; holding each C_F at its own voltage would push both outputs
    # that much further out.
    common = (state["inp"] + state["inn"]) / 2
    return (f"vdfa outn dfa dc {state['outn'] - common:.6f}\nldfa dfa inp {DC_INDUCTOR:g}\n"
            f"vdfb outp dfb dc {state['outp'] - common:.6f}\nldfb dfb inn {DC_INDUCTOR:g}\n")


def feedback(levels):
    """A DC-only path across each C_F that holds the output vcmo - vcmi above its input node."""
    return (f"vdfa outn dfa dc {levels['vcmo'] - levels['vcmi']:g}\nldfa dfa inp {DC_INDUCTOR:g}\n"
            f"vdfb outp dfb dc {levels['vcmo'] - levels['vcmi']:g}\nldfb dfb inn {DC_INDUCTOR:g}\n")


def servo(state):
    """A DC-only servo that holds the outputs' common mode at its transient value, and a nodeset
    of every node that state holds."""
    out_cm = (state["outp"] + state["outn"]) / 2
    return (f"bsv sv 0 v = {state['xdut.cmfb']:.6f} + {SERVO_GAIN:g} * ((v(outp) + v(outn)) / 2 - {out_cm:.6f})\n"
            f"lsv sv xdut.cmfb {SERVO_INDUCTOR:g}\n"
            f".nodeset {' '.join(f'v({node})={value:.6f}' for node, value in state.items())}\n")


def ac_deck(header, cells, code, state, levels, instance, devices, c_wiring,
            probe=("xdut.lp_ap", "xdut.lp_an", "outp", "outn"), prefix=""):
    """The integration phase with DC-only paths that hold state, an operating point, and the probe's
    four runs, written to files that start with prefix. The probe runs from the driving side a to the
    driven side b of each half of the loop."""
    a_p, a_n, b_p, b_n = probe
    bits = trim_sources(code)
    # The nodeset puts both inputs at their common mode, where the operating point leaves them: at
    # their full-scale transient values the operating point failed to converge at ss_cold.
    common = (state["inp"] + state["inn"]) / 2
    start = dict(state, inp=common, inn=common)
    sat = "".join(f"print @m.xdut.{instance}.{name}.m{model}[vds] @m.xdut.{instance}.{name}.m{model}[vdsat]\n"
                  for name, model in devices)
    runs = ""
    for mode, phase in (("dm", 180), ("cm", 0)):
        runs += (f"alter @vlpp[acmag] = 1\nalter @vlpn[acmag] = 1\nalter @vlpn[acphase] = {phase}\n"
                 f"alter @ilpp[acmag] = 0\nalter @ilpn[acmag] = 0\nac dec 20 0.1 100meg\n"
                 f"wrdata {prefix}{mode}_v v({a_p}) v({a_n}) v({b_p}) v({b_n}) i(vlpp) i(vlpn)\ndestroy\n"
                 f"alter @vlpp[acmag] = 0\nalter @vlpn[acmag] = 0\n"
                 f"alter @ilpp[acmag] = 1\nalter @ilpn[acmag] = 1\nalter @ilpn[acphase] = {phase}\n"
                 f"ac dec 20 0.1 100meg\n"
                 f"wrdata {prefix}{mode}_i v({a_p}) v({a_n}) v({b_p}) v({b_n}) i(vlpp) i(vlpn)\ndestroy\n")
    return f"""* loop: probe at the amplifier outputs in the integration phase
.include {header}
.include {cells}

* DUT IN THE INTEGRATION PHASE
{dut(levels, INTEGRATION, bits)}{wiring(c_wiring)}
* PROBE: series source from the driving side a to the driven side b, current into a
vlpp {b_p} {a_p} dc 0 ac 0
vlpn {b_n} {a_n} dc 0 ac 0
ilpp 0 {a_p} dc 0 ac 0
ilpn 0 {a_n} dc 0 ac 0

* DC-ONLY PATHS
* Inductors, not resistors: the open switches leak about 1 Gohm at 125 C, which a resistor with its
* pole below 0.01 Hz could not outweigh.
{held(state)}{servo(start)}
* The full-scale operating point at ss_cold needs more than the default 100 Newton iterations.
.option itl1=1000

.control
set num_threads=1
op
print v(outp) v(outn) v(inp) v(inn) v(xdut.cmfb)
{sat}{runs}.endc
.end
"""


# READING
def printed(text, name):
    # print names each vector with its plot (const.gain_db) when they come from more than one
    match = re.search(rf"^\s*(?:[a-z]\w*\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise LoopError(f"ngspice printed no value for {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise LoopError(f"ngspice printed {match.group(1)!r} for {name}") from None
    if not math.isfinite(value):
        raise LoopError(f"ngspice printed {match.group(1)!r} for {name}")
    return value


def read_columns(path, count, first=0.0):
    """wrdata of count columns in rows that rise in their first column, which starts above first
    (a frequency) or at it (a time, first = None)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != count:
            raise LoopError(f"{path}:{number}: {len(words)} columns, not {count}")
        if not all(math.isfinite(word) for word in words) or (first is not None and words[0] <= first):
            raise LoopError(f"{path}:{number}: not a finite row at a positive frequency")
        rows.append(words)
    # a transient may repeat a time at a breakpoint
    if len(rows) < 2 or any(b[0] < a[0] or (first is not None and b[0] == a[0]) for a, b in zip(rows, rows[1:])):
        raise LoopError(f"{path}: its first column does not rise")
    return rows


def read_ac(path, count=6):
    """wrdata of count complex vectors: rows of (frequency, [values])."""
    rows = []
    for words in read_columns(path, 3 * count):
        if any(words[3 * k] != words[0] for k in range(count)):
            raise LoopError(f"{path}: the frequency columns disagree at {words[0]:g} Hz")
        rows.append((words[0], [complex(words[3 * k + 1], words[3 * k + 2]) for k in range(count)]))
    return rows


def loop_gain(voltage_run, current_run, mode):
    """Middlebrook's combination of the probe's two runs: T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv from
    the voltage injection and Ti from the current injection, on differential or common quantities."""
    sign = -1 if mode == "dm" else 1
    injected = 2                 # +1 and -1 as a difference, or +1 and +1 as a sum
    points = []
    for (f, v), (g, i) in zip(voltage_run, current_run):
        if f != g:
            raise LoopError("the two runs have different frequencies")
        a = v[0] + sign * v[1]
        b = v[2] + sign * v[3]
        # current from a through the probe into the load side
        into_load = -(i[4] + sign * i[5])
        from_driver = into_load - injected
        if a == 0 or b == 0 or into_load == 0:
            raise LoopError(f"a probe quantity is zero at {f:g} Hz")
        tv = -a / b
        ti = -from_driver / into_load
        points.append((f, (tv * ti - 1) / (tv + ti + 2)))
    return points


def unwrapped(points, anchor_hz=ANCHOR_HZ):
    """Phases in degrees, continuous over frequency, on the branch that lies in (-180, 180] at anchor_hz."""
    phases, last = [], None
    for _, t in points:
        phase = math.degrees(cmath.phase(t))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    near = min(range(len(points)), key=lambda k: abs(math.log(points[k][0] / anchor_hz)))
    shift = 360 * math.floor((180 - phases[near]) / 360)
    return [phase + shift for phase in phases]


def crossing(points, anchor_hz=ANCHOR_HZ):
    """The unity crossing, falling with frequency, whose phase margin is least: (frequency, margin)."""
    phases = unwrapped(points, anchor_hz)
    found = []
    for k in range(len(points) - 1):
        (f0, t0), (f1, t1) = points[k], points[k + 1]
        m0, m1 = abs(t0), abs(t1)
        if m0 >= 1 > m1:
            x = math.log(m0) / (math.log(m0) - math.log(m1))
            frequency = math.exp(math.log(f0) + x * (math.log(f1) - math.log(f0)))
            found.append((frequency, 180 + phases[k] + x * (phases[k + 1] - phases[k])))
    if not found:
        raise LoopError("the loop gain never falls through unity in the sweep")
    return min(found, key=lambda item: item[1])


def plateau(points, band=PLATEAU_HZ):
    """The greatest |T| in dB inside band, and its frequency. The open switches' leakage lifts the
    response from below and the dominant pole bends it down from above; where the two lie close,
    this reads the top of the plateau, a little below the plateau that either alone would leave."""
    inside = [(abs(t), f) for f, t in points if band[0] <= f <= band[1]]
    if not inside:
        raise LoopError(f"the sweep holds no point from {band[0]:g} to {band[1]:g} Hz")
    top, frequency = max(inside)
    return 20 * math.log10(top), frequency


def magnitude_db(points, frequency):
    """|T| in dB at frequency, interpolated in log-log."""
    for (f0, t0), (f1, t1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            x = math.log(frequency / f0) / math.log(f1 / f0)
            return 20 * ((1 - x) * math.log10(abs(t0)) + x * math.log10(abs(t1)))
    raise LoopError(f"{frequency:g} Hz lies outside the sweep")


# JUDGING
def op_error_mv(op, state):
    """How far the operating point lies from the transient state, on each output and on the inputs'
    common mode."""
    def common(values):
        return (values["inp"] + values["inn"]) / 2
    return 1e3 * max(abs(op["outp"] - state["outp"]), abs(op["outn"] - state["outn"]), abs(common(op) - common(state)))


def failures(error_mv, margin_mv, device):
    """Why a run's operating point does not stand for its transient state; empty when it does."""
    reasons = []
    if not error_mv <= OP_LIMIT_MV:
        reasons.append(f"the operating point lies {error_mv:.1f} mV from the transient state (limit {OP_LIMIT_MV:g} mV)")
    if not margin_mv >= 0:
        reasons.append(f"{device} is out of saturation by {-margin_mv:.1f} mV")
    return reasons


def swing_failures(span):
    """Why the full-scale periods do not end at full scale; empty when they do."""
    reasons = []
    for run, sign in (("pos", 1), ("neg", -1)):
        target = sign * 1e3 * FULL_SCALE_V
        if not abs(span[run] - target) <= SWING_LIMIT_MV:
            reasons.append(f"the {run} full-scale period ends at {span[run]:.2f} mV, "
                           f"more than {SWING_LIMIT_MV:g} mV from {target:g} mV")
    return reasons


def least(runs, key):
    """The run whose figure key is least, and that figure."""
    if not runs:
        raise LoopError("no run to pick from")
    for name, run in runs.items():
        if key not in run:
            raise LoopError(f"the {name} run has no {key}")
        # a nan never compares less, so min() alone could pass it over
        if not math.isfinite(run[key]):
            raise LoopError(f"the {name} run's {key} is {run[key]}")
    value, name = min((run[key], name) for name, run in runs.items())
    return name, value


def settle_failures(settle_uv):
    """Why the zero state is not the settled periodic state; empty when it is."""
    if not abs(settle_uv) <= SETTLE_LIMIT_UV:
        return [f"the output common mode moved {settle_uv:.1f} uV over the {SETTLE_PERIODS} periods before the zero "
                f"state (limit {SETTLE_LIMIT_UV:g} uV), so it has not settled"]
    return []


def judged(runs, span, settle_uv):
    """Every reason to fail the bench; empty when it passes."""
    reasons = settle_failures(settle_uv) + swing_failures(span)
    for run, result in runs.items():
        reasons += [f"{run}: {reason}" for reason in failures(result["op_error_mv"], result["sat_margin_mv"], result["device"])]
    return reasons


# RUN
def ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal)\b", line) or "failed!" in line or "interrupted" in line]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {path}: {errors[:2] or done.returncode}")
    return log


def probe(header, cells, folder, code, state, levels, instance, devices, c_wiring, run):
    """One probe from a transient state: its loop figures and its operating point."""
    log = ngspice(ac_deck(header, cells, code, state, levels, instance, devices, c_wiring, prefix=f"{run}_"),
                  folder, f"ac_{run}")
    op = {node: printed(log, f"v({node})") for node in STATE}
    margins = []
    for name, model in devices:
        key = f"@m.xdut.{instance}.{name}.m{model}"
        vds, vdsat = printed(log, f"{key}[vds]"), printed(log, f"{key}[vdsat]")
        margins.append(((abs(vds) - abs(vdsat)) * 1e3, name))
    margin_mv, device = min(margins)

    dm = loop_gain(read_ac(folder / f"{run}_dm_v"), read_ac(folder / f"{run}_dm_i"), "dm")
    cm = loop_gain(read_ac(folder / f"{run}_cm_v"), read_ac(folder / f"{run}_cm_i"), "cm")
    ugf_hz, pm_deg = crossing(dm)
    dc_db, dc_hz = plateau(dm)
    result = {"dc_db": dc_db, "dc_hz": dc_hz, "pm_deg": pm_deg, "ugf_hz": ugf_hz, "op": op, "state": state,
              "op_error_mv": op_error_mv(op, state), "sat_margin_mv": margin_mv, "device": device,
              "cm_peak_db": 20 * math.log10(max(abs(t) for _, t in cm))}
    try:
        result["cm_ugf_hz"], result["cm_pm_deg"] = crossing(cm)
    except LoopError as error:
        print(f"loop: {run}: common mode: {error}; its largest gain is {result['cm_peak_db']:.2f} dB", file=sys.stderr)
    return result


def report(run, result):
    print(f"{run}_dc_db = {result['dc_db']:.4f}")
    print(f"{run}_dc_hz = {result['dc_hz']:.4g}")
    print(f"{run}_pm_deg = {result['pm_deg']:.3f}")
    print(f"{run}_ugf_hz = {result['ugf_hz']:.5g}")
    if "cm_pm_deg" in result:
        print(f"{run}_cm_pm_deg = {result['cm_pm_deg']:.3f}")
        print(f"{run}_cm_ugf_hz = {result['cm_ugf_hz']:.5g}")
    else:
        print(f"{run}_cm_peak_db = {result['cm_peak_db']:.4f}")
    for node in STATE:
        label = node.replace("xdut.", "")
        print(f"{run}_op_{label}_v = {result['op'][node]:.5f}")
        print(f"{run}_tran_{label}_v = {result['state'][node]:.5f}")
    print(f"{run}_tran_in_diff_mv = {1e3 * (result['state']['inp'] - result['state']['inn']):.3f}")
    print(f"{run}_op_error_mv = {result['op_error_mv']:.3f}")
    print(f"{run}_sat_margin_mv = {result['sat_margin_mv']:.2f}")


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop: {missing} is not set", file=sys.stderr)
        return 2
    try:
        text = with_bank(netlist.read_text())
        banked = folder / "cells_bank.spice"
        banked.write_text(text)
        edited, instance, devices = probed(text)
        cells = folder / "cells_probed.spice"
        cells.write_text(edited)
        _, _, _, levels = gain_parts()
        c_wiring = spec_wiring()

        # TRIM CODE AND STATES
        # The nodeset takes every net of the amplifier from the transient state. With only the five
        # STATE nodes set, Newton threw the nodes between series kit poly resistors out to 1e15 V,
        # where their voltage-dependent body no longer holds them, and settled there.
        nodes = (*STATE, *(net for net in amplifier_nets(text) if net not in STATE))
        log = ngspice(state_deck(header, banked, c_wiring, nodes), folder, "state")
        code, current_na, found = states(log, nodes)
        span = {"pos": printed(log, "fs_pos_mv"), "neg": printed(log, "fs_neg_mv")}
        settle_uv = printed(log, "settle_uv")
        print(f"c_wiring_ff = {c_wiring * 1e15:.2f}")
        print(f"settle_uv = {settle_uv:.2f}")
        print(f"trim_code = {code}")
        print(f"gain_db = {printed(log, 'gain_db'):.4f}")
        print(f"fs_na = {current_na:.3f}")
        print(f"fs_pos_mv = {span['pos']:.2f}")
        print(f"fs_neg_mv = {span['neg']:.2f}")

        # ONE PROBE A STATE
        runs = {}
        for run in RUNS:
            runs[run] = probe(header, cells, folder, code, found[run], levels, instance, devices, c_wiring, run)
            report(run, runs[run])

        # THE LEAST OF THE THREE
        dc_run, dc_db = least(runs, "dc_db")
        pm_run, pm_deg = least(runs, "pm_deg")
        sat_run, margin_mv = least(runs, "sat_margin_mv")
    except (LoopError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"dc_db = {dc_db:.4f}")
    print(f"pm_deg = {pm_deg:.3f}")
    print(f"ugf_hz = {runs[pm_run]['ugf_hz']:.5g}")
    print(f"op_error_mv = {max(result['op_error_mv'] for result in runs.values()):.3f}")
    print(f"sat_margin_mv = {margin_mv:.2f}")
    print(f"least loop gain in the {dc_run} run, least phase margin in the {pm_run} run, "
          f"least saturation margin in the {sat_run} run ({runs[sat_run]['device']})")

    # A failed check exits non-zero after every figure is printed: sign-off then takes no value
    # from the run, so no row can pass on it, and its pending row can still quote the figures.
    failed = judged(runs, span, settle_uv)
    for reason in failed:
        print(f"loop: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

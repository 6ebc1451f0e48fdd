import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

K_B = 1.380649e-23
FREQ = 1e4               # the row's frequency
FIT_HZ = (100.0, 1e5)    # band of the white + 1/f fit, inside the closed loop's bandwidth
C_PROBE_HZ = 1e6         # reading of the input node's capacitance, far below the switch's RC corner
SETTLE, RECORD = 4, 256  # periods of the transient cross-check
TRAN_ERRORS = 3          # standard errors allowed between the transient and the .noise figure
NOISE_STEP = 47e-9       # noise step, off the clocks' grid: a common breakpoint stops the run
SECTIONS = [10 ** (k / 2) for k in range(3, 14)]   # Hz, RC corners whose sum is 1/f within 3 % from 1 to 250 kHz
SEEDS = {"tt": 11, "tt_low": 12, "ss_cold": 13, "ff_hot": 14, "ss_hot": 15, "ff_cold": 16, "sf_cold": 17,
         "fs_hot": 18}


class NoiseError(Exception):
    pass


# NETLIST
def reset_probed(text):
    """The netlist with each input reset switch's source moved from vcmi to its own net, rsp or rsn."""
    _, tia = loop.subckt(text, "tia")
    edited, found = tia, {}
    for line in tia.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Xx" and words[1] in ("inp", "inn") and words[2] == "rst" \
                and words[3] == "vcmi":
            net = "rsp" if words[1] == "inp" else "rsn"
            edited = edited.replace(line, " ".join([words[0], words[1], words[2], net, *words[4:]]), 1)
            found[words[1]] = found.get(words[1], 0) + 1
    if set(found) != {"inp", "inn"}:
        raise NoiseError("tia has no reset switch from inp or inn to vcmi on rst")
    return text.replace(tia, edited, 1)


# kit poly resistors: ngspice gives their voltage-dependent body no thermal noise, so each one gets
# the noise current 4kT/R of a plain resistor of its own value, read at the corner by a DC run of a
# lone copy and copied across it by a CCCS
POLY = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")


def poly_resistors(text):
    """(name, top, bottom, size) of each kit poly resistor; size is its model and parameters."""
    found = []
    for line in text.splitlines():
        words = line.split()
        models = [k for k, word in enumerate(words) if "__res_" in word.lower()]
        if not words or words[0][0] not in "Xx" or not models:
            continue
        k = models[0]
        if not words[k].lower().startswith(POLY):
            raise NoiseError(f"no thermal noise model for {words[k]}")
        if k < 3 or any("=" in word for word in words[1:k]):
            raise NoiseError(f"cannot read the terminals of '{line}'")
        params = [word for word in words[k + 1:] if "=" in word]
        if not any(word.lower().startswith("l=") for word in params):
            raise NoiseError(f"{words[k]} without its length l")
        found.append((words[0], words[1], words[2], " ".join([words[k], *params])))
    return found


def poly_deck(header, sizes):
    lines = [f"xr{k} r{k} 0 0 {size}\nvr{k} r{k} 0 dc 0.1" for k, size in enumerate(sizes)]
    reads = [f"let ohms{k} = -0.1 / i(vr{k})\nprint ohms{k}" for k in range(len(sizes))]
    return (f"* noise: each kit poly resistor's value at the corner\n.include {header}\n" + "\n".join(lines)
            + "\n.control\nset num_threads=1\nop\n" + "\n".join(reads) + "\n.endc\n.end\n")


def with_poly_noise(text, ohms):
    """ohms: the value of each size that poly_resistors finds."""
    added = {name: (top, bottom, ohms[size]) for name, top, bottom, size in poly_resistors(text)}
    lines = []
    for line in text.splitlines():
        lines.append(line)
        words = line.split()
        if words and words[0] in added:
            name, (top, bottom, value) = words[0], added[words[0]]
            if not value > 0:
                raise NoiseError(f"{name} reads {value:g} ohm")
            lines += [f"v{name}_nz {name}_nz 0 dc 0", f"r{name}_nz {name}_nz 0 {value:.6g}",
                      f"f{name}_nz {top} {bottom} v{name}_nz 1"]
    return "\n".join(lines) + "\n"


def poly_ohms(header, text, folder):
    sizes = sorted({size for *_, size in poly_resistors(text)})
    if not sizes:
        return {}
    log = loop.ngspice(poly_deck(header, sizes), folder, "poly")
    return {size: loop.printed(log, f"ohms{k}") for k, size in enumerate(sizes)}


# DECKS
def state_nodes(text):
    """The nodes that the state deck reads and the later decks' nodeset holds: as in the loop probe, every
    net of the amplifier. With the five state nodes alone, the amplifier deck's operating point failed at
    tt_low on a design with series kit resistor units."""
    return (*loop.STATE, *(net for net in loop.amplifier_nets(text) if net not in loop.STATE))


def state_deck(header, cells, nodes=loop.STATE):
    """The gain deck whole, with the nodes read at the end of its first period, which has no input."""
    title, rest = loop.GAIN_DECK.read_text().split("\n", 1)
    reads = "".join(f"meas tran st{k} find v({node}) at = $&ts1\n" for k, node in enumerate(nodes))
    marker = "print trim_code gain_db"
    if marker not in rest:
        raise NoiseError(f"{loop.GAIN_DECK} prints no '{marker}'")
    rest = rest.replace(marker, reads + f"print {' '.join(f'st{k}' for k in range(len(nodes)))}\n{marker}", 1)
    return f"* noise: trim code, gain and state\n.include {header}\n.include {cells}\n{rest}"


def cf_deck(header, cells, code):
    complement = " ".join(f"tc{b}" for b in range(5))
    true = " ".join(f"t{b}" for b in range(5))
    return f"""* noise: C_F of both sides at the trim code
.include {header}
.include {cells}
xcf ia oa {true} {complement} ib ob {true} {complement} cm 0 cf_bank
{loop.trim_sources(code)}{''.join(f"vtc{b} tc{b} 0 dc {1.8 * (1 - (code >> b & 1)):g}{chr(10)}" for b in range(5))}vcm cm 0 dc 0.35
via ia 0 dc 0.35 ac 1
vib ib 0 dc 0.35 ac 1
voa oa 0 dc 0.6
vob ob 0 dc 0.6
.control
set num_threads=1
ac lin 1 1meg 1meg
let cfa = abs(imag(i(voa))) / (2 * pi * 1meg)
let cfb = abs(imag(i(vob))) / (2 * pi * 1meg)
print cfa cfb
.endc
.end
"""


def common(code, state, levels, clocks):
    return f"""{loop.dut(levels, clocks, loop.trim_sources(code))}
* DC-ONLY PATHS, as in the loop probe
{loop.servo(state)}
* As in the loop probe: with the slow boosters the default 100 Newton iterations ended at ss_cold in an
* operating point with the control node at -0.89 V.
.option itl1=1000
"""


def node_deck(header, cells, code, state, levels):
    clocks = loop.RESET
    return f"""* noise: each input node's capacitance in the reset phase, driven through its switch
.include {header}
.include {cells}
{common(code, state, levels, clocks)}vrsp xdut.rsp vcmi dc 0 ac 1
vrsn xdut.rsn vcmi dc 0 ac 1 180
.control
set num_threads=1
ac lin 1 {C_PROBE_HZ:g} {C_PROBE_HZ:g}
let cnp = abs(imag(i(vrsp))) / (2 * pi * {C_PROBE_HZ:g})
let cnn = abs(imag(i(vrsn))) / (2 * pi * {C_PROBE_HZ:g})
print cnp cnn
.endc
.end
"""


def amp_deck(header, cells, code, state, levels):
    clocks = loop.INTEGRATION
    return f"""* noise: the amplifier's input noise and the closed loop's bandwidth in the integration phase
.include {header}
.include {cells}
{common(code, state, levels, clocks)}{loop.feedback(levels)}* a source in series with one amplifier input: the noise referred to it is the differential input noise
vnz xdut.nz_ip inp dc 0 ac 1
vnzn xdut.nz_in inn dc 0
.control
set num_threads=1
op
print v(outp) v(outn) v(inp) v(inn) v(xdut.cmfb)
noise v(outp, outn) vnz dec 20 10 100meg
setplot noise1
wrdata input_noise inoise_spectrum
setplot const
ac dec 20 10 100meg
let h = v(outp) - v(outn)
wrdata closed_loop h
.endc
.end
"""


def noisy(amplitude):
    # Gaussian steps held for NOISE_STEP: the same low-frequency density 2 sigma^2 NOISE_STEP as
    # trnoise, but repeatable, since ngspice-45 draws trnoise afresh on every run whatever the seed;
    # a source of nothing only adds breakpoints
    return f" trrandom(2 {NOISE_STEP:g} 0 {amplitude:.6g} 0)" if amplitude > 0 else ""


def amplifier_sources(side, pin, white, flicker, node=None):
    """Noise of half the differential density white + flicker/f in series with one amplifier
    input: a white source and 1/f built from white sources through RC sections, summed by a chain
    of VCVS; node is the amplifier's side of the chain, xdut.nz_ip or xdut.nz_in by default."""
    weight = flicker / 2 / (FREQ * sum(1 / (f * (1 + (FREQ / f) ** 2)) for f in SECTIONS))
    lines = [f"vw{side} w{side} 0 dc 0" + noisy(math.sqrt(white / 2 / (2 * NOISE_STEP))),
             f"es{side}0 s{side}0 0 w{side} 0 1"]
    for k, corner in enumerate(SECTIONS, 1):
        amplitude = math.sqrt(weight / corner / (2 * NOISE_STEP))
        lines += [f"vf{side}{k} f{side}{k} 0 dc 0" + noisy(amplitude),
                  f"rf{side}{k} f{side}{k} g{side}{k} 1k",
                  f"cf{side}{k} g{side}{k} 0 {1 / (2 * math.pi * corner * 1e3):.6g}",
                  f"es{side}{k} s{side}{k} s{side}{k - 1} g{side}{k} 0 1"]
    lines.append(f"enz{side} {node or 'xdut.nz_i' + side} {pin} s{side}{len(SECTIONS)} 0 1")
    return lines


def tran_deck(header, cells, code, cmfb, white, flicker, node, temp, seed):
    """The gain deck's circuit with no input current, noise at each amplifier input and a trrandom
    step of sigma^2 = kT/node on each input switch's source, changed in mid-integration and sampled
    by the next reset. white (V^2/Hz) and flicker (V^2) are differential; each side takes half."""
    netlist, _, _, _ = loop.gain_parts()
    sources = []
    sigma = math.sqrt(K_B * (temp + 273.15) / node)
    for side, pin, switch in (("p", "inp", "rsp"), ("n", "inn", "rsn")):
        sources += amplifier_sources(side, pin, white, flicker)
        # the step falls at each multiple of the period, in mid-integration; a delay in trrandom
        # stops the run at its third step
        sources += [f"vr{side} r{side} 0 dc 0 trrandom(2 {{per}} 0 {sigma:.6g} 0)",
                    f"rr{side} r{side} q{side} 500", f"cr{side} q{side} 0 1p",
                    f"er{side} xdut.{switch} vcmi q{side} 0 1"]
    trims = "".join(f"alter vt{b} dc = {1.8 * (code >> b & 1):g}\n" for b in range(5))
    return f"""* noise: transient of {RECORD} periods with the amplifier's noise and the reset charge as sources
.include {header}
.include {cells}
{netlist}
* NOISE SOURCES
{chr(10).join(sources)}
.control
set num_threads=1
setseed {seed}
{trims}alter vcms dc = {cmfb:.6f}
let tstop = tpre + {SETTLE + RECORD} * per + 20n
tran 10n $&tstop
let d = v(outp) - v(outn)
wrdata record d
.endc
.end
"""


# READING
def read_columns(path, count, first=0.0):
    try:
        return loop.read_columns(path, count, first)
    except loop.LoopError as error:
        raise NoiseError(str(error)) from None


def fit(points, band=FIT_HZ):
    """White floor and 1/f coefficient (V^2/Hz and V^2) of S = white + flicker/f over band, by least
    squares on the relative error."""
    inside = [(f, s) for f, s in points if band[0] <= f <= band[1]]
    if len(inside) < 3:
        raise NoiseError(f"fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    if any(s <= 0 for _, s in inside):
        raise NoiseError("a noise density of zero or less in the fit band")
    # weights 1/S^2: minimise sum ((a + b/f - S)/S)^2
    saa = sum(1 / s ** 2 for f, s in inside)
    sab = sum(1 / (f * s ** 2) for f, s in inside)
    sbb = sum(1 / (f * s) ** 2 for f, s in inside)
    ra = sum(1 / s for f, s in inside)
    rb = sum(1 / (f * s) for f, s in inside)
    det = saa * sbb - sab ** 2
    if det <= 0:
        raise NoiseError("the fit band does not separate white from 1/f noise")
    white = (ra * sbb - rb * sab) / det
    flicker = (saa * rb - sab * ra) / det
    if white < 0 or flicker < 0:
        raise NoiseError(f"the fit gave a negative part: white {white:.3g}, 1/f {flicker:.3g}")
    return white, flicker


def bandwidth(points, reference_hz=FREQ):
    """Frequency where |H| falls 3 dB below its value at reference_hz."""
    level = None
    for f, h in points:
        if f >= reference_hz:
            level = h
            break
    if level is None:
        raise NoiseError(f"the response does not reach {reference_hz:g} Hz")
    for (f0, h0), (f1, h1) in zip(points, points[1:]):
        if f0 >= reference_hz and h0 >= level / math.sqrt(2) > h1:
            x = math.log(h0 / (level / math.sqrt(2))) / math.log(h0 / h1)
            return math.exp(math.log(f0) + x * math.log(f1 / f0))
    raise NoiseError("the closed loop never falls 3 dB in the sweep")


def transfer(points, freq=FREQ):
    """|H| at freq, interpolated on log scales between the two points around it."""
    for (f0, h0), (f1, h1) in zip(points, points[1:]):
        if f0 <= freq <= f1:
            if min(h0, h1) <= 0:
                raise NoiseError(f"a transfer of zero or less near {freq:g} Hz")
            if f1 == f0:
                return h0
            x = math.log(freq / f0) / math.log(f1 / f0)
            return math.exp(math.log(h0) + x * math.log(h1 / h0))
    raise NoiseError(f"the response does not span {freq:g} Hz")


def samples(rows, tpre, period):
    """The output at the end of each recorded period, interpolated from (time, value) rows."""
    times = [tpre + (SETTLE + k + 1) * period for k in range(RECORD)]
    out, j = [], 0
    for t in times:
        while j + 1 < len(rows) and rows[j + 1][0] < t:
            j += 1
        if j + 1 >= len(rows):
            raise NoiseError(f"the record ends before {t:g} s")
        (t0, y0), (t1, y1) = rows[j][:2], rows[j + 1][:2]
        out.append(y0 + (y1 - y0) * (t - t0) / (t1 - t0))
    return out


def periodogram(values, period):
    """One-sided periodogram (V^2/Hz) of a record, without its DC and Nyquist bins."""
    n = len(values)
    if n != RECORD:
        raise NoiseError(f"a record of {n} samples, not {RECORD}")
    mean = sum(values) / n
    centred = [v - mean for v in values]
    points = []
    for j in range(1, n // 2):
        acc = sum(v * complex(math.cos(2 * math.pi * j * k / n), -math.sin(2 * math.pi * j * k / n))
                  for k, v in enumerate(centred))
        points.append((j / (n * period), 2 * abs(acc) ** 2 * period / n))
    return points


def whittle(points, freq=FREQ):
    """White + 1/f fit of a periodogram by its likelihood (iteratively reweighted by 1/S^2), the
    density at freq, and its standard error from the Fisher information."""
    a = sum(p for _, p in points) / len(points)
    b = 0.0
    for _ in range(60):
        weights = [1 / max(a + b / f, 1e-6 * a) ** 2 for f, _ in points]
        saa = sum(w for w in weights)
        sab = sum(w / f for w, (f, _) in zip(weights, points))
        sbb = sum(w / f ** 2 for w, (f, _) in zip(weights, points))
        ra = sum(w * p for w, (_, p) in zip(weights, points))
        rb = sum(w * p / f for w, (f, p) in zip(weights, points))
        det = saa * sbb - sab ** 2
        if det <= 0:
            raise NoiseError("the periodogram does not separate white from 1/f noise")
        a, b = (ra * sbb - rb * sab) / det, (saa * rb - sab * ra) / det
        # neither part can be negative: on the edge, fit the other alone
        if b < 0:
            a, b = sum(p for _, p in points) / len(points), 0.0
        elif a < 0:
            a, b = 0.0, sum(p * f for f, p in points) / len(points)
    density = a + b / freq
    if density <= 0:
        raise NoiseError(f"the periodogram fit gives {density:.3g} V^2/Hz at {freq:g} Hz")
    # Fisher information of (a, b) with exponential periodogram ordinates
    weights = [1 / (a + b / f) ** 2 for f, _ in points]
    faa = sum(weights)
    fab = sum(w / f for w, (f, _) in zip(weights, points))
    fbb = sum(w / f ** 2 for w, (f, _) in zip(weights, points))
    det = faa * fbb - fab ** 2
    variance = (fbb - 2 * fab / freq + faa / freq ** 2) / det
    return density, math.sqrt(variance)


# REFERRAL
def aliasing(f_cl, period, freq):
    """Power gain with which sampling once a period folds a single-pole spectrum onto freq."""
    x = 2 * math.pi * f_cl * period
    if x > 700:
        return math.pi * f_cl * period
    return math.pi * f_cl * period * math.sinh(x) / (math.cosh(x) - math.cos(2 * math.pi * freq * period))


def referred(white, flicker, f_cl, noise_gain, node, gain, c_f, temp, t_int, period, freq=FREQ):
    """Input-referred A^2/Hz at freq: the amplifier (with its white part folded over the aliases) and
    the reset charge kT x node of each side, through the gain with the integration's sinc. white and
    flicker are referred to the probe source, and noise_gain is that source's transfer to the output."""
    if min(node, gain, c_f, t_int, period, f_cl, noise_gain) <= 0 or white < 0 or flicker < 0:
        raise NoiseError("a capacitance, gain, noise gain, time or bandwidth of zero or less")
    arg = math.pi * freq * t_int
    gain2 = (gain * math.sin(arg) / arg) ** 2
    amplifier = (white * aliasing(f_cl, period, freq) + flicker / freq) * noise_gain ** 2 / gain2
    reset = 2 * (2 * K_B * (temp + 273.15) * node / c_f ** 2) * period / gain2
    return amplifier, reset


# JUDGING
def op_error_mv(op, state):
    """Largest distance (mV) of the outputs and input nodes at the operating point from the transient state."""
    try:
        return max(abs(op[node] - state[node]) for node in loop.STATE[:4]) * 1e3
    except KeyError as missing:
        raise NoiseError(f"no voltage of {missing} at the operating point or in the transient state") from None


def failures(error_mv, tran, tran_error, total):
    """Reasons for failing the run; a value that is not a finite number fails rather than passes. tran
    is None when the transient was not run."""
    failed = []
    if not error_mv <= loop.OP_LIMIT_MV:
        failed.append(f"the operating point lies {error_mv:.1f} mV from the transient state")
    if tran is None:
        return failed
    if not (math.isfinite(tran) and math.isfinite(total) and tran_error > 0 and math.isfinite(tran_error)):
        failed.append(f"the transient gives {tran:g} A/rtHz with a standard error of {tran_error:g}, "
                      f"against {total:g}")
    elif not abs(tran - total) <= TRAN_ERRORS * tran_error:
        failed.append(f"the transient reads {tran * 1e15:.1f} fA/rtHz, {abs(tran - total) / tran_error:.1f} standard "
                      f"errors from {total * 1e15:.1f}")
    return failed


# RUN
def measure(header, netlist, folder, temp):
    text = netlist.read_text()
    _, _, _, levels = loop.gain_parts()
    nodes = state_nodes(text)
    log = log_state = loop.ngspice(state_deck(header, netlist, nodes), folder, "state")
    code = round(loop.printed(log, "trim_code"))
    gain = 10 ** (loop.printed(log, "gain_db") / 20)
    state = {node: loop.printed(log, f"st{k}") for k, node in enumerate(nodes)}

    log = loop.ngspice(cf_deck(header, netlist, code), folder, "cf")
    c_f = (loop.printed(log, "cfa") + loop.printed(log, "cfb")) / 2

    reset_cells = folder / "cells_reset.spice"
    reset_cells.write_text(reset_probed(text))
    log = loop.ngspice(node_deck(header, reset_cells, code, state, levels), folder, "node")
    node = (loop.printed(log, "cnp") + loop.printed(log, "cnn")) / 2

    amp_cells = folder / "cells_amp.spice"
    probed = loop.probed(text, pins=("inp", "inn"), names=("nz_ip", "nz_in"))[0]
    amp_cells.write_text(with_poly_noise(probed, poly_ohms(header, probed, folder)))
    log = loop.ngspice(amp_deck(header, amp_cells, code, state, levels), folder, "amp")
    op = {node_name: loop.printed(log, f"v({node_name})") for node_name in loop.STATE}
    spectrum = [(row[0], row[1]) for row in read_columns(folder / "input_noise", 2)]
    response = [(row[0], math.hypot(row[1], row[2])) for row in read_columns(folder / "closed_loop", 3)]
    white, flicker = fit([(f, s * s) for f, s in spectrum])
    f_cl = bandwidth(response)
    # The probe source lies between the node and the pair's gates, so its transfer is (C_F + C_P)/C_F and
    # not node/C_F: .noise has already counted the gates in the density referred to it.
    noise_gain = transfer(response)
    timing = re.search(r"\.param per=(\S+) trst=(\S+)", loop.GAIN_DECK.read_text())
    period = float(timing.group(1).rstrip("u")) * 1e-6
    t_int = period - float(timing.group(2).rstrip("n")) * 1e-9
    amplifier, reset = referred(white, flicker, f_cl, noise_gain, node, gain, c_f, temp, t_int, period)
    result = {"code": code, "gain": gain, "c_f": c_f, "node": node, "white": white, "flicker": flicker,
              "f_cl": f_cl, "noise_gain": noise_gain, "amplifier": amplifier, "reset": reset, "op": op,
              "state": state, "t_int": t_int, "period": period, "cmfb": loop.printed(log_state, "cmfb_mv") / 1e3}
    return result


def cross_check(header, netlist, folder, temp, seed, m):
    """The transient's density at 10 kHz, referred like the .noise figure, and its standard error."""
    cells = folder / "cells_tran.spice"
    cells.write_text(reset_probed(loop.probed(netlist.read_text(), pins=("inp", "inn"),
                                              names=("nz_ip", "nz_in"))[0]))
    loop.ngspice(tran_deck(header, cells, m["code"], m["cmfb"], m["white"], m["flicker"], m["node"], temp, seed),
                 folder, "tran")
    rows = [(r[0], r[1]) for r in read_columns(folder / "record", 2, first=None)]
    tpre = float(re.search(r"tpre=(\S+?)n\b", loop.GAIN_DECK.read_text()).group(1)) * 1e-9
    density, error = whittle(periodogram(samples(rows, tpre, m["period"]), m["period"]))
    arg = math.pi * FREQ * m["t_int"]
    gain = m["gain"] * math.sin(arg) / arg
    return math.sqrt(density) / gain, error / (2 * math.sqrt(density)) / gain


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, temp = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"])
        # odelta predict names its own points, gives their seeds, and runs the transient at one of them
        seed = int(os.environ["NOISE_SEED"]) if "NOISE_SEED" in os.environ else SEEDS[os.environ["SIGNOFF_CORNER"]]
        transient = os.environ.get("NOISE_TRANSIENT", "1") != "0"
    except (KeyError, ValueError) as missing:
        print(f"noise: {missing} is not set, not a number or not a corner with a seed", file=sys.stderr)
        return 2
    try:
        m = measure(header, netlist, folder, temp)
        tran, tran_error = cross_check(header, netlist, folder, temp, seed, m) if transient else (None, None)
    except (NoiseError, loop.LoopError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    fa = 1e15
    print(f"trim_code = {m['code']}")
    print(f"in_10k_fa = {math.sqrt(m['amplifier'] + m['reset']) * fa:.4f}")
    print(f"amplifier_fa = {math.sqrt(m['amplifier']) * fa:.4f}")
    print(f"reset_fa = {math.sqrt(m['reset']) * fa:.4f}")
    print(f"white_nv = {math.sqrt(m['white']) * 1e9:.3f}")
    print(f"flicker_10k_nv = {math.sqrt(m['flicker'] / FREQ) * 1e9:.3f}")
    print(f"f_cl_hz = {m['f_cl']:.5g}")
    print(f"noise_gain = {m['noise_gain']:.5f}")
    print(f"c_f_ff = {m['c_f'] * 1e15:.2f}")
    print(f"node_ff = {m['node'] * 1e15:.2f}")
    print(f"gain_db = {20 * math.log10(m['gain']):.4f}")
    total = math.sqrt(m["amplifier"] + m["reset"])
    if transient:
        print(f"in_10k_tran_fa = {tran * fa:.4f}")
        print(f"in_10k_tran_se_fa = {tran_error * fa:.4f}")
        print(f"seed = {seed}")
    error_mv = op_error_mv(m["op"], m["state"])
    print(f"op_error_mv = {error_mv:.3f}")
    failed = failures(error_mv, tran, tran_error, total)
    for reason in failed:
        print(f"noise: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

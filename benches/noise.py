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


# DECKS
def state_deck(header, cells):
    """The gain deck whole, with the nodes read at the end of its first period, which has no input."""
    title, rest = loop.GAIN_DECK.read_text().split("\n", 1)
    reads = "".join(f"meas tran st{k} find v({node}) at = $&ts1\n" for k, node in enumerate(loop.STATE))
    marker = "print trim_code gain_db"
    if marker not in rest:
        raise NoiseError(f"{loop.GAIN_DECK} prints no '{marker}'")
    rest = rest.replace(marker, reads + f"print {' '.join(f'st{k}' for k in range(len(loop.STATE)))}\n{marker}", 1)
    return f"* noise: trim code, gain and state\n.include {header}\n.include {cells}\n{rest}"


def bits(code, prefix="t"):
    return "".join(f"v{prefix}{b} {prefix}{b} 0 dc {1.8 * (code >> b & 1):g}\n" for b in range(5))


def cf_deck(header, cells, code):
    complement = " ".join(f"tc{b}" for b in range(5))
    true = " ".join(f"t{b}" for b in range(5))
    return f"""* noise: C_F of both sides at the trim code
.include {header}
.include {cells}
xcf ia oa {true} {complement} ib ob {true} {complement} cm 0 cf_bank
{bits(code)}{''.join(f"vtc{b} tc{b} 0 dc {1.8 * (1 - (code >> b & 1)):g}{chr(10)}" for b in range(5))}vcm cm 0 dc 0.35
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
    return f"""xdut vdd 0 inp inn outp outn vcmi vcmo ibias rst rst_b phi1 phi2 t4 t3 t2 t1 t0 tia
vdd vdd 0 {{vdd}}
vcmi vcmi 0 dc {levels['vcmi']}
vcmo vcmo 0 dc {levels['vcmo']}
ib 0 ibias dc 80n
cloadp outp 0 1p
cloadn outn 0 1p
{clocks}{bits(code)}
* DC-ONLY PATHS, as in the loop probe
bsv sv 0 v = {state['xdut.cmfb']:.6f} + {loop.SERVO_GAIN:g} * ((v(outp) + v(outn)) / 2 - {(state['outp'] + state['outn']) / 2:.6f})
lsv sv xdut.cmfb {loop.SERVO_INDUCTOR:g}
.nodeset {' '.join(f'v({node})={state[node]:.6f}' for node in loop.STATE)}
"""


def node_deck(header, cells, code, state, levels):
    clocks = "vrst rst 0 dc 1.8\nvrstb rst_b 0 dc 0\nvphi1 phi1 0 dc 1.8\nvphi2 phi2 0 dc 0\n"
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
    clocks = "vrst rst 0 dc 0\nvrstb rst_b 0 dc 1.8\nvphi1 phi1 0 dc 0\nvphi2 phi2 0 dc 1.8\n"
    return f"""* noise: the amplifier's input noise and the closed loop's bandwidth in the integration phase
.include {header}
.include {cells}
{common(code, state, levels, clocks)}vdfa outn dfa dc {levels['vcmo'] - levels['vcmi']:g}
ldfa dfa inp {loop.DC_INDUCTOR:g}
vdfb outp dfb dc {levels['vcmo'] - levels['vcmi']:g}
ldfb dfb inn {loop.DC_INDUCTOR:g}
* a source in series with one amplifier input: the noise referred to it is the differential input noise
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


# READING
def read_columns(path, count):
    """wrdata of count vectors: rows of (frequency, [values]); complex columns come as pairs."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a row of numbers") from None
        if len(words) != count:
            raise NoiseError(f"{path}:{number}: {len(words)} columns, not {count}")
        if not all(math.isfinite(word) for word in words) or words[0] <= 0:
            raise NoiseError(f"{path}:{number}: not a finite row at a positive frequency")
        rows.append(words)
    if len(rows) < 2 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise NoiseError(f"{path}: no rising frequency sweep")
    return rows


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


# REFERRAL
def aliasing(f_cl, period, freq):
    """Power gain with which sampling once a period folds a single-pole spectrum onto freq."""
    x = 2 * math.pi * f_cl * period
    if x > 700:
        return math.pi * f_cl * period
    return math.pi * f_cl * period * math.sinh(x) / (math.cosh(x) - math.cos(2 * math.pi * freq * period))


def referred(white, flicker, f_cl, node, gain, c_f, temp, t_int, period, freq=FREQ):
    """Input-referred A^2/Hz at freq: the amplifier (with its white part folded over the aliases) and
    the reset charge kT x node of each side, through the gain with the integration's sinc."""
    if min(node, gain, c_f, t_int, period, f_cl) <= 0 or white < 0 or flicker < 0:
        raise NoiseError("a capacitance, gain, time or bandwidth of zero or less")
    arg = math.pi * freq * t_int
    gain2 = (gain * math.sin(arg) / arg) ** 2
    noise_gain2 = (node / c_f) ** 2
    amplifier = (white * aliasing(f_cl, period, freq) + flicker / freq) * noise_gain2 / gain2
    reset = 2 * (2 * K_B * (temp + 273.15) * node / c_f ** 2) * period / gain2
    return amplifier, reset


# RUN
def measure(header, netlist, folder, temp):
    text = netlist.read_text()
    _, _, _, levels = loop.gain_parts()
    log = loop.ngspice(state_deck(header, netlist), folder, "state")
    code = round(loop.printed(log, "trim_code"))
    gain = 10 ** (loop.printed(log, "gain_db") / 20)
    state = {node: loop.printed(log, f"st{k}") for k, node in enumerate(loop.STATE)}

    log = loop.ngspice(cf_deck(header, netlist, code), folder, "cf")
    c_f = (loop.printed(log, "cfa") + loop.printed(log, "cfb")) / 2

    reset_cells = folder / "cells_reset.spice"
    reset_cells.write_text(reset_probed(text))
    log = loop.ngspice(node_deck(header, reset_cells, code, state, levels), folder, "node")
    node = (loop.printed(log, "cnp") + loop.printed(log, "cnn")) / 2

    amp_cells = folder / "cells_amp.spice"
    amp_cells.write_text(loop.probed(text, pins=("inp", "inn"), names=("nz_ip", "nz_in"))[0])
    log = loop.ngspice(amp_deck(header, amp_cells, code, state, levels), folder, "amp")
    op = {node_name: loop.printed(log, f"v({node_name})") for node_name in loop.STATE}
    spectrum = [(row[0], row[1]) for row in read_columns(folder / "input_noise", 2)]
    response = [(row[0], math.hypot(row[1], row[2])) for row in read_columns(folder / "closed_loop", 3)]
    white, flicker = fit([(f, s * s) for f, s in spectrum])
    f_cl = bandwidth(response)
    timing = re.search(r"\.param per=(\S+) trst=(\S+)", loop.GAIN_DECK.read_text())
    period = float(timing.group(1).rstrip("u")) * 1e-6
    t_int = period - float(timing.group(2).rstrip("n")) * 1e-9
    amplifier, reset = referred(white, flicker, f_cl, node, gain, c_f, temp, t_int, period)
    return {"code": code, "gain": gain, "c_f": c_f, "node": node, "white": white, "flicker": flicker,
            "f_cl": f_cl, "amplifier": amplifier, "reset": reset, "op": op, "state": state}


def main():
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, temp = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as missing:
        print(f"noise: {missing} is not set or not a number", file=sys.stderr)
        return 2
    try:
        m = measure(header, netlist, folder, temp)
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
    print(f"c_f_ff = {m['c_f'] * 1e15:.2f}")
    print(f"node_ff = {m['node'] * 1e15:.2f}")
    print(f"gain_db = {20 * math.log10(m['gain']):.4f}")
    error_mv = max(abs(m["op"][n] - m["state"][n]) for n in loop.STATE[:4]) * 1e3
    print(f"op_error_mv = {error_mv:.3f}")
    if error_mv > loop.OP_LIMIT_MV:
        print(f"noise: the operating point lies {error_mv:.1f} mV from the transient state", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys
from pathlib import Path

from . import cells, netlist
from .characterise import CharacteriseError
from .spice import SpiceError
from .tables import TableError
from .layout.tech import check_kit


def _selected(names, known):
    for name in names:
        if name not in known:
            raise SystemExit(f"odelta: no cell '{name}'; cells are {', '.join(known)}")
    return [(name, known[name]) for name in (names or known)]


def run_netlist(args):
    # every cell is described before the first file is written, so a missing or damaged design
    # leaves the folder as it was
    described = [(name, describe()) for name, describe in _selected(args.cell, cells.registry(args.design))]
    for (name, _), path in zip(described, netlist.write([cell for _, cell in described], args.out)):
        print(f"netlist {name}: {path}")


def run_layout(args):
    from .layout import draw
    for name, describe in _selected(args.cell, cells.drawn()):
        path = draw.write(describe(), Path(args.out) / f"{name}.gds")
        print(f"layout {name}: {path}")


def run_characterise(args):
    from . import characterise
    characterise.characterise(args.out, args.device, args.corner or None, args.temp or None, args.jobs)


def run_size(args):
    from . import sizing
    design, table = sizing.run(args.spec, args.out)
    point = design["point"]
    print(f"point: C_F {point['c_f'] * 1e15:g} fF, gain target {point['target_db']:.2f} dB, C_IN "
          f"{point['c_in'] * 1e15:g} fF, leakage {point['leakage'] * 1e12:g} pA, budget {point['budget_ua']:g} uA")
    print(table)
    split = design["split"]
    print(f"split: tail {split['tail'] * 1e6:.3f} uA, each branch {split['branch'] * 1e6:.3f} uA "
          f"({split['scale']:g} of the specification's, tail share moved {split['tail_share_moved']:+g}), "
          f"greatest current {split['current_ua']:.2f} uA")
    bank = design["capacitors"]
    extra = bank["extra_unit"]
    print(f"C_F bank: {bank['c_f_fixed_units']} fixed units of {bank['c_f_unit_side_um']:g} um, trim LSB "
          f"{bank['trim_lsb'] * 1e15:g} fF; one unit more reads {extra['gain_db']:.2f} dB at code 0 at "
          f"{extra['corner']}, {abs(extra['margin_db']):.2f} dB {'below' if extra['margin_db'] < 0 else 'above'} the "
          f"gain row's lower limit")
    cost = split.get("cost")
    if cost:
        noise, loop = cost["noise_fa"], cost["loop_gain_db"]
        print(f"budget cost: worst noise {noise['chosen'][1]:.2f} fA/rtHz at {noise['chosen'][0]} against "
              f"{noise['free'][1]:.2f} at {noise['free'][0]} at the specification's split; least loop gain "
              f"{loop['chosen'][1]:.2f} dB at {loop['chosen'][0]} against {loop['free'][1]:.2f} at {loop['free'][0]}")
    if design["gain_boosting"]["used"]:
        boost = design["gain_boosting"]["a_boost_db"]
        print(f"gain boosting: {min(boost.values()):.1f} to {max(boost.values()):.1f} dB")
    for miss in design["misses"]:
        print(f"miss: {miss}")
    print(f"design: {args.out}")


def run_predict(args):
    from . import predict
    results, (landed, failed) = predict.run(args.points, args.out, args.point or None, args.jobs,
                                            transient=not args.no_transient)
    print(predict.table(results))
    print(f"landed: {landed} of {len(results)} within {predict.LAND:.0%}")
    for reason in failed:
        print(f"predict: {reason}", file=sys.stderr)
    if failed:
        raise predict.PredictError(f"{len(failed)} reason(s) above; outputs in {args.out}")


NOISE_OPTIONS = (  # flag, default, allowed range, help
    ("--freq", 1e4, "positive", "frequency (Hz)"),
    ("--temp", 27.0, "above 0 K", "temperature (C)"),
    ("--rd", 3.98e6, "positive", "common gate: load resistor R_D (ohm)"),
    ("--s-bias", 0.0, "not negative", "common gate: drain noise of one bias device (A/rtHz)"),
    ("--rf", 3.98e6, "positive", "resistive: feedback resistor R_F (ohm)"),
    ("--cf", 0.5e-12, "positive", "capacitive: feedback capacitor C_F (F)"),
    ("--cin", 0.0, "not negative", "amplifier input capacitance per side (F)"),
    ("--cp", 0.0, "not negative", "capacitive: wiring and switch capacitance on each input node (F)"),
    ("--tint", 1.99e-6, "positive", "capacitive: integration time T (s)"),
    ("--period", 2e-6, "positive", "capacitive: period (s)"),
    ("--lag", 0.0, "not negative", "capacitive: lag tau of the output behind the ideal ramp (s)"),
    ("--fcl", 1e6, "positive", "capacitive: closed-loop bandwidth (Hz)"),
    ("--vn-white", 0.0, "not negative", "amplifier differential input noise, white part (V/rtHz)"),
    ("--vn-flicker", 0.0, "not negative", "amplifier differential input noise, flicker part at 1 Hz (V/rtHz)"))


def check_noise_options(args):
    for flag, _, allowed, _ in NOISE_OPTIONS:
        value = getattr(args, flag[2:].replace("-", "_"))
        if not math.isfinite(value):
            raise ValueError(f"{flag} must be a finite number, not {value:g}")
        if allowed == "positive" and not value > 0:
            raise ValueError(f"{flag} must be positive, not {value:g}")
        if allowed == "not negative" and not value >= 0:
            raise ValueError(f"{flag} must not be negative, not {value:g}")
        if allowed == "above 0 K" and not value > -273.15:
            raise ValueError(f"{flag} {value:g} C is not above absolute zero (-273.15 C)")
    if args.tint > args.period:
        raise ValueError(f"--tint {args.tint:g} s is longer than --period {args.period:g} s")
    if args.lag >= args.tint:
        raise ValueError(f"--lag {args.lag:g} s is not shorter than --tint {args.tint:g} s")


def run_noise(args):
    from . import noise
    check_noise_options(args)

    # every figure before the first line: a failure must print no partial table
    try:
        styles = {
            "common gate": noise.common_gate(args.rd, args.s_bias ** 2, args.temp),
            "resistive": noise.resistive(args.rf, args.cin, args.vn_white ** 2 + args.vn_flicker ** 2 / args.freq,
                                         args.freq, args.temp),
            "capacitive": noise.capacitive(args.cf, args.cin, args.cp, args.tint, args.period, args.temp,
                                           args.vn_white ** 2, args.vn_flicker ** 2 / args.freq, args.fcl,
                                           args.freq, args.lag),
        }
        gains = (2 * args.rd, 2 * args.rf, noise.integration_gain(args.cf, args.tint, args.lag, args.freq))
    except OverflowError:
        raise ValueError("the noise options give a figure beyond the floating-point range") from None
    figures = [value for terms in styles.values() for value in terms.values()] + list(gains)
    if not all(math.isfinite(value) for value in figures):
        raise ValueError("the noise options give a figure beyond the floating-point range")

    print(f"input-referred noise in fA/rtHz at {args.freq:g} Hz and {args.temp:g} C")
    print(f"{'term':<20}" + "".join(f"{name:>14}" for name in styles))
    rows = list(dict.fromkeys(term for terms in styles.values() for term in terms))
    for term in rows + ["total"]:
        cells = []
        for terms in styles.values():
            value = noise.total(terms) if term == "total" else terms.get(term)
            cells.append(f"{value ** 0.5 * 1e15:14.2f}" if value is not None else f"{'':>14}")
        print(f"{term:<20}" + "".join(cells))
    # magnitude, because the sinc turns negative above 1/T
    print(f"{'gain (dB ohm)':<20}" + "".join(f"{20 * math.log10(abs(g)):14.2f}" for g in gains))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odelta")
    parser.add_argument("--kit", default="sky130", help="process kit (sky130 only)")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write cells/*.spice")
    step.add_argument("cell", nargs="*")
    step.add_argument("--out", default="cells")
    step.add_argument("--design", default="build/tia/design.json", help="sized design for ota and tia")
    step.set_defaults(run=run_netlist)

    step = commands.add_parser("layout", help="write build/gds/*.gds")
    step.add_argument("cell", nargs="*")
    step.add_argument("--out", default="build/gds")
    step.set_defaults(run=run_layout)

    step = commands.add_parser("characterise", help="write build/tables/DEVICE.npz")
    step.add_argument("--out", default="build/tables")
    step.add_argument("--device", action="append", help="one device (repeat for more); all by default")
    step.add_argument("--corner", action="append", help="one corner (repeat for more); all by default")
    step.add_argument("--temp", action="append", type=int, help="one temperature in C (repeat for more)")
    step.add_argument("--jobs", type=int, help="parallel ngspice runs; the usable cores by default")
    step.set_defaults(run=run_characterise)

    step = commands.add_parser("size", help="size the TIA into build/tia/design.json")
    step.add_argument("spec")
    step.add_argument("--out", default="build/tia/design.json")
    step.set_defaults(run=run_size)

    step = commands.add_parser("predict", help="size points and compare with the benches")
    step.add_argument("points")
    step.add_argument("--out", default="build/predict")
    step.add_argument("--point", action="append", help="one point by name (repeat for more); all by default")
    step.add_argument("--jobs", type=int, help="points simulated at once; the usable cores by default")
    step.add_argument("--no-transient", action="store_true", help="leave out the 256-period transient")
    step.set_defaults(run=run_predict)

    step = commands.add_parser("noise", help="input-referred noise of the three TIA styles")
    for flag, default, _, text in NOISE_OPTIONS:
        step.add_argument(flag, type=float, default=default, help=f"{text}; {default:g} by default")
    step.set_defaults(run=run_noise)

    args = parser.parse_args(argv)
    try:
        check_kit(args.kit)
        args.run(args)
    except (ValueError, OSError, CharacteriseError, SpiceError, TableError) as error:
        print(f"odelta: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

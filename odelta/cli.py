import argparse
import sys
from pathlib import Path

from . import cells, netlist
from .characterise import CharacteriseError
from .spice import SpiceError
from .tables import TableError
from .layout.tech import check_kit


def _selected(names):
    known = cells.registry()
    for name in names:
        if name not in known:
            raise SystemExit(f"odelta: no cell '{name}'; cells are {', '.join(known)}")
    return [(name, known[name]) for name in (names or known)]


def run_netlist(args):
    for name, describe in _selected(args.cell):
        path = netlist.write(describe(), args.out)
        print(f"netlist {name}: {path}")


def run_layout(args):
    from .layout import draw
    for name, describe in _selected(args.cell):
        path = draw.write(describe(), Path(args.out) / f"{name}.gds")
        print(f"layout {name}: {path}")


def run_characterise(args):
    from . import characterise
    characterise.characterise(args.out, args.device, args.corner or None, args.temp or None, args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odelta")
    parser.add_argument("--kit", default="sky130", help="process kit (sky130 only)")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write cells/*.spice")
    step.add_argument("cell", nargs="*")
    step.add_argument("--out", default="cells")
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

import argparse
import sys
from pathlib import Path

from . import cells, netlist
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

    args = parser.parse_args(argv)
    try:
        check_kit(args.kit)
        args.run(args)
    except (ValueError, OSError) as error:
        print(f"odelta: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

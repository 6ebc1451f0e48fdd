import contextlib
import io
import os
from pathlib import Path

from odelta import devices


def tables_folder():
    return Path(os.environ.get("ODELTA_TABLES", Path(__file__).parents[1] / "build" / "tables"))


def kit_deck(title, body, corner="tt", temp=27):
    return f"* {title}\n.lib \"{devices.library()}\" {corner}\n.temp {temp}\n{body}\n.end\n"


def corner_header(process, temp, vdd, rescap):
    """A header with the kit's combined models at a process and res/cap setting, as sign-off writes one."""
    from odelta import predict
    res, cap = rescap
    return predict.header({"name": f"{process} {temp} C", "process": process, "temp": temp, "vdd": vdd,
                           "res": res, "cap": cap})


def run_bench_script(main, folder, design, corner="tt", temp=27, name=None, header=None):
    """Run a command bench's main() as sign-off would at a kit corner, on the sized tia; returns its
    exit code and what it printed."""
    from odelta import cells, netlist, spice
    cell = cells.registry(design)["tia"]()
    (folder / "cells.spice").write_text("".join(netlist.subcircuit(c) for c in cell.children) + netlist.subcircuit(cell))
    (folder / "header.spice").write_text(header or f"* {corner}\n.lib \"{spice.kit_library()}\" {corner}\n.temp {temp}\n.param vdd=1.8\n")
    (folder / ".spiceinit").write_text("\n".join(spice.KIT_INIT) + "\n")
    env = {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
           "SIGNOFF_DIR": folder, "SPICE_USERINIT_DIR": folder, "SIGNOFF_TEMP": temp, "SIGNOFF_CORNER": name or corner}
    saved = {name: os.environ.get(name) for name in env}
    os.environ.update({name: str(value) for name, value in env.items()})
    out = io.StringIO()
    try:
        with contextlib.redirect_stdout(out):
            code = main()
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return code, out.getvalue()

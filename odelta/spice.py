import math
import re
import shutil
import subprocess
from pathlib import Path

from . import devices


class SpiceError(RuntimeError):
    pass


def kit_library():
    try:
        return devices.library()
    except devices.KitError as error:
        raise SpiceError(str(error)) from None


# the kit's models want HSPICE compatibility, which also finds no bin for an L on a bin's top edge;
# numdgt keeps times that the benches' control sections substitute with $& exact
KIT_INIT = ("set ngbehavior=hsa", "set numdgt=10")


def run(deck, folder, name="run", timeout=600, init=()):
    """Run a deck with ngspice -b in folder, with init as its .spiceinit; returns the printed output."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if init:
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice timed out on {path}") from error
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|fatal", output, re.MULTILINE | re.IGNORECASE):
        raise SpiceError(f"ngspice failed on {path}; log in {folder / (name + '.log')}")
    return output


def printed(output, name):
    """The value of a 'name = value' line in ngspice output."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise SpiceError(f"ngspice printed no value for {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SpiceError(f"ngspice printed {match.group(1)!r} for {name}") from None
    if not math.isfinite(value):
        raise SpiceError(f"ngspice printed {match.group(1)!r} for {name}")
    return value

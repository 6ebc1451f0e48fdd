import os
from pathlib import Path

from odelta import devices


def tables_folder():
    return Path(os.environ.get("ODELTA_TABLES", Path(__file__).parents[1] / "build" / "tables"))


def kit_deck(title, body, corner="tt", temp=27):
    return f"* {title}\n.lib \"{devices.library()}\" {corner}\n.temp {temp}\n{body}\n.end\n"

from pathlib import Path

import klayout.db as kdb


def layout_of(cell):
    if cell.name == "cf_bank":
        from .cf_bank import draw
    elif cell.name == "input_pair":
        from .input_pair import draw
    else:
        raise ValueError(f"the tiler has no layout for cell '{cell.name}'")
    return draw(cell)


def write(cell, path):
    layout = layout_of(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".gds.part")
    # The temporary name hides the format from KLayout, so it is given here.
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(temporary), options)
    temporary.replace(path)
    return path

import math
import sys
from pathlib import Path

import numpy as np

from odelta import devices, tables

PLOT = Path(__file__).with_name("gm_id.svg")
LENGTHS = {"nfet_01v8_lvt": (0.15, 0.5, 1.0, 4.0), "pfet_01v8_lvt": (0.35, 1.0, 4.0),
           "nfet_03v3_nvt": (0.5, 0.9)}


# GM/GDS TABLE
def gm_gds_table(where):
    lvt = ("nfet_01v8_lvt", "pfet_01v8_lvt")
    loaded = {name: tables.load(name, where) for name in lvt}
    head = "| Corner | Temperature (C) | " + " | ".join(f"`{n}`" for n in lvt) + " |"
    lines = [head, "|---|---|" + "---|" * len(lvt)]
    for corner in devices.CORNERS:
        for temp in devices.TEMPS:
            cells = [f"{loaded[n].lookup('gm_gds', corner=corner, temp=temp, l=4, vds=0.25, gm_id=15):.1f}"
                     for n in lvt]
            lines.append(f"| {corner} | {temp} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# GM/ID PLOT
def plot(where):
    width, height, margin = 300, 240, 44
    panels = []
    for column, name in enumerate(LENGTHS):
        table = tables.load(name, where)
        x0 = column * (width + 20)
        shapes = [f'<rect x="{x0 + margin}" y="10" width="{width - margin - 6}" height="{height - margin - 10}" '
                  'fill="none" stroke="black"/>',
                  f'<text x="{x0 + width / 2}" y="{height - 6}" text-anchor="middle">I_D/W (A/um), '
                  f'{name}, L in um</text>',
                  f'<text x="{x0 + 10}" y="{10 + (height - margin - 10) / 2}" '
                  f'transform="rotate(-90 {x0 + 10} {10 + (height - margin - 10) / 2})" '
                  'text-anchor="middle">gm/ID (1/V)</text>']

        def to_x(value):
            return x0 + margin + (math.log10(value) + 12) / 9 * (width - margin - 6)

        def to_y(value):
            return 10 + (1 - value / 30) * (height - margin - 10)

        for decade in range(-12, -2, 3):
            shapes.append(f'<text x="{to_x(10.0 ** decade)}" y="{height - margin + 14}" '
                          f'text-anchor="middle">1e{decade}</text>')
        for tick in (0, 10, 20, 30):
            shapes.append(f'<text x="{x0 + margin - 4}" y="{to_y(tick) + 4}" text-anchor="end">{tick}</text>')
        for index, length in enumerate(LENGTHS[name]):
            point = {"corner": "tt", "temp": 27, "l": length, "vds": 0.6}
            vgs = table.axes["vgs"]
            density = table.output_curve("id_w", **point, vsb=0.0)
            ratio = table.output_curve("gm_id", **point, vsb=0.0)
            keep = (density > 1e-12) & (density < 1e-3)
            path = " ".join(f"{to_x(d):.1f},{to_y(min(r, 30)):.1f}" for d, r in zip(density[keep], ratio[keep]))
            grey = 40 + 50 * index
            shapes.append(f'<polyline points="{path}" fill="none" stroke-width="1.2" '
                          f'stroke="rgb({grey},{grey},{grey})"/>')
            mark = np.flatnonzero(keep & (ratio < 12))[0]
            shapes.append(f'<text x="{to_x(density[mark]) + 3:.1f}" y="{to_y(ratio[mark]) - 3:.1f}">'
                          f'{length:g}</text>')
        panels += shapes
    total = len(LENGTHS) * (width + 20)
    body = "\n".join(panels)
    PLOT.write_text(f'<svg xmlns="http://www.w3.org/2000/svg" width="{total}" height="{height}" '
                    f'font-family="sans-serif" font-size="10">\n'
                    f'<!-- written by doc/characterisation_figures.py; gm/ID against I_D/W at tt, 27 C, '
                    f'V_DS = 0.6 V, V_SB = 0 -->\n{body}\n</svg>\n')


if __name__ == "__main__":
    where = Path(sys.argv[1]) if len(sys.argv) > 1 else tables.folder()
    print(gm_gds_table(where))
    plot(where)

"""Bitcell layouts"""

from pathlib import Path

from .. import cells
from ..errors import InputError
from . import array, p10t, sram6t, sram8t
from .rules import SG13G2, SG13G2_LAYERS, SKY130A, SKY130A_LAYERS

KITS = {"sky130A": (SKY130A, SKY130A_LAYERS), "ihp-sg13g2": (SG13G2, SG13G2_LAYERS)}
GENERATORS = {"p10t": p10t, "sram6t": sram6t, "sram8t": sram8t}

# Cells each kit draws; the others are listed in signoff/pending
DRAWN = {"sky130A": set(GENERATORS), "ihp-sg13g2": {"p10t"}}
LATER = "{cell} is not drawn yet on {pdk}, which signoff/pending lists as scavolt:layout:{cell}:{pdk}"

# Arrays drawn with their bitcell: name, rows and columns
ARRAYS = {("p10t", "sky130A"): [("p10t_8x8", 8, 8)], ("p10t", "ihp-sg13g2"): [("p10t_8x8", 8, 8)]}


def drawable(cell, pdk):
    """Whether scavolt draws CELL on PDK."""
    return cell in DRAWN.get(pdk, ())


def draw(cell, pdk, root=cells.ROOT):
    """Draw CELL on PDK into build/PDK/gds/CELL.gds, with its arrays beside it: the cell's GDS path and area in um2."""
    return drawings(cell, pdk, root)[0]


def drawings(cell, pdk, root=cells.ROOT):
    """Draw CELL on PDK and every array tiled from it into build/PDK/gds: [(GDS path, area in um2)], the cell's first."""
    if pdk not in KITS:
        raise InputError(f"--pdk {pdk}: unknown kit for layout; scavolt draws on {', '.join(KITS)}")
    if cell not in GENERATORS:
        raise InputError(f"cell {cell!r}: no layout generator (scavolt draws {', '.join(GENERATORS)})")
    if not drawable(cell, pdk):
        raise InputError(f"--pdk {pdk}: {LATER.format(cell=cell, pdk=pdk)}")
    generator = GENERATORS[cell]
    ports = cells.description(cell, root)["ports"]
    if sorted(ports) != sorted(generator.PORTS):
        raise InputError(f"cells/{cell}.toml: ports {' '.join(ports)} differ from those the layout draws: {' '.join(generator.PORTS)}")
    sizes = cells.sizes(cell, pdk, generator.DEVICES, root)
    rules, layers = KITS[pdk]
    drawing, area = generator.draw(sizes, rules, layers)
    folder = Path(root) / "build" / pdk / "gds"
    drawn = [(drawing.write(folder / f"{cell}.gds"), area)]

    # Tile the arrays from the cell just drawn
    for name, rows, columns in ARRAYS.get((cell, pdk), []):
        tiled, tiled_area = array.draw(name, drawing, rows, columns)
        drawn.append((tiled.write(folder / f"{name}.gds"), tiled_area))
    return drawn

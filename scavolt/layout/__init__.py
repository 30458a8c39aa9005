"""Bitcell layouts"""

from pathlib import Path

from .. import cells
from ..errors import InputError
from . import p10t, sram6t, sram8t
from .rules import SKY130A, SKY130A_LAYERS

KITS = {"sky130A": (SKY130A, SKY130A_LAYERS)}
LATER = {"ihp-sg13g2": "layouts are not drawn yet on this kit, which signoff/pending lists as "
                       "scavolt:layout:{cell}:ihp-sg13g2; only sky130A has layout generators"}
GENERATORS = {"p10t": p10t, "sram6t": sram6t, "sram8t": sram8t}


def draw(cell, pdk, root=cells.ROOT):
    """Draw CELL on PDK into build/PDK/gds/CELL.gds: the GDS path and the cell's area in um2."""
    if pdk in LATER:
        raise InputError(f"--pdk {pdk}: {LATER[pdk].format(cell=cell)}")
    if pdk not in KITS:
        raise InputError(f"--pdk {pdk}: unknown kit for layout; scavolt draws on {', '.join(KITS)}")
    if cell not in GENERATORS:
        raise InputError(f"cell {cell!r}: no layout generator (scavolt draws {', '.join(GENERATORS)})")
    generator = GENERATORS[cell]
    ports = cells.description(cell, root)["ports"]
    if sorted(ports) != sorted(generator.PORTS):
        raise InputError(f"cells/{cell}.toml: ports {' '.join(ports)} differ from those the layout draws: {' '.join(generator.PORTS)}")
    sizes = cells.sizes(cell, pdk, generator.DEVICES, root)
    rules, layers = KITS[pdk]
    drawing, area = generator.draw(sizes, rules, layers)
    path = drawing.write(Path(root) / "build" / pdk / "gds" / f"{cell}.gds")
    return path, area

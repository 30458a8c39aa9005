"""Layout primitives"""

import math
import os
import tempfile
from pathlib import Path

import klayout.db as db

from ..errors import InputError


class Drawing:
    """One flat cell in integer nanometres, drawn on a kit's layers with its rules."""

    def __init__(self, name, rules, layers):
        self.rules = rules
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, name, left, bottom, right, top):
        """Draw an on-grid box on a named layer and return its edges."""
        edges = (left, bottom, right, top)
        if any(edge % self.rules.grid for edge in edges) or left >= right or bottom >= top:
            raise ValueError(f"{self.cell.name}: {name} box {edges} is empty or off the {self.rules.grid} nm grid")
        self.cell.shapes(self.layout.layer(*self.layers[name])).insert(db.Box(*edges))
        return edges

    def label(self, metal, text, box, pin=True):
        """Text at the middle of a shape, and a pin shape over all of it unless the text only names a net."""
        left, bottom, right, top = box
        where = db.Trans(self.snap((left + right) // 2), self.snap((bottom + top) // 2))
        self.cell.shapes(self.layout.layer(*self.layers[f"{metal}.label"])).insert(db.Text(text, where))
        if pin:
            self.cell.shapes(self.layout.layer(*self.layers[f"{metal}.pin"])).insert(db.Box(*box))

    def snap(self, value):
        return value - value % self.rules.grid

    def snap_up(self, value):
        return -(-value // self.rules.grid) * self.rules.grid

    def half(self, space):
        """Half a spacing on the grid, kept from an edge shared with a mirrored neighbour."""
        return self.snap_up(math.ceil(space / 2))

    def cuts(self, size, space, low, high):
        """Bottom and top (or left and right) of as many cuts as fit between low and high, centred."""
        count = max(1, (high - low + space) // (size + space))
        span = count * size + (count - 1) * space
        start = self.snap(low + (high - low - span) // 2)
        if start < low or start + span > high:
            raise ValueError(f"{self.cell.name}: no room for a {size} nm cut between {low} and {high} nm")
        return [(start + index * (size + space), start + index * (size + space) + size) for index in range(count)]

    def via_pad(self):
        """Width and height of a met1 pad under one via and its mcon, with the end enclosures and m1.6's area."""
        rules = self.rules
        width = rules.via_size + 2 * rules.m1_enclose_via
        height = max(rules.via_size + 2 * rules.m1_enclose_via_one, rules.mcon_size + 2 * rules.m1_enclose_mcon_one,
                     self.snap_up(math.ceil(rules.m1_area * 1e6 / width)))
        return width, height

    def write(self, path):
        """Write the GDS to a temporary file beside path and rename it, so that a reader never sees half a file."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        handle, spare = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".gds", dir=path.parent)
        os.close(handle)
        try:
            self.layout.write(spare, options)
            os.replace(spare, path)
        except BaseException:
            Path(spare).unlink(missing_ok=True)
            raise
        return path


def nanometres(value, what, grid):
    """A size in micrometres as nanometres, which must sit on the manufacturing grid."""
    exact = value * 1000
    rounded = round(exact)
    if abs(exact - rounded) > 1e-6 or rounded % grid:
        raise InputError(f"{what} = {value:g} um is off the kit's {grid / 1000:g} um manufacturing grid")
    return rounded

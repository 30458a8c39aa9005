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
        if self.layers[name] is not None:
            self.cell.shapes(self.layout.layer(*self.layers[name])).insert(db.Box(*edges))
        return edges

    def label(self, metal, text, box, pin=True, at=None):
        """Text at a point of a shape (its middle unless given), and a pin shape over all of it unless the text only names a net."""
        left, bottom, right, top = box
        x, y = at or ((left + right) // 2, (bottom + top) // 2)
        where = db.Trans(self.snap(x), self.snap(y))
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

    def tie(self, left, right, bottom, top, contact):
        """Draw a tap with a row of licons whose bottom is at contact, and return the licons' left and right."""
        rules = self.rules
        self.box("tap", left, bottom, right, top)
        cuts = self.cuts(rules.licon_size, rules.licon_space, left + rules.tap_enclose_licon_one,
                         right - rules.tap_enclose_licon_one)
        for start, end in cuts:
            self.box("licon", start, contact, end, contact + rules.licon_size)
        return cuts

    def strap(self, cuts, contact):
        """Draw li1 over a row of licons and as many mcons on it as fit, and return the li1 box."""
        rules = self.rules
        reach, side = rules.li_enclose_licon_one, overhang(rules, rules.licon_size, rules.li_enclose_mcon)
        strap = self.box("li", cuts[0][0] - reach, contact - side, cuts[-1][1] + reach, contact + rules.licon_size + side)
        end = rules.li_enclose_mcon_one
        for start, stop in self.cuts(rules.mcon_size, rules.mcon_space, strap[0] + end, strap[2] - end):
            self.mcon((start + stop) // 2, contact + rules.licon_size // 2, "x")
        return strap

    def mcon(self, x, y, along):
        """Draw an mcon centred at (x, y) on an li1 landing that reaches its end enclosure along x or y, and return the mcon box."""
        rules = self.rules
        half, side, end = rules.mcon_size // 2, rules.li_enclose_mcon, rules.li_enclose_mcon_one
        reach_x, reach_y = (end, side) if along == "x" else (side, end)
        self.box("li", x - half - reach_x, y - half - reach_y, x + half + reach_x, y + half + reach_y)
        return self.box("mcon", x - half, y - half, x + half, y + half)

    def cuts(self, size, space, low, high):
        """Bottom and top (or left and right) of as many cuts as fit between low and high, centred."""
        count = max(1, (high - low + space) // (size + space))
        span = count * size + (count - 1) * space
        start = self.snap(low + (high - low - span) // 2)
        if start < low or start + span > high:
            raise ValueError(f"{self.cell.name}: no room for a {size} nm cut between {low} and {high} nm")
        return [(start + index * (size + space), start + index * (size + space) + size) for index in range(count)]

    def via_pad(self):
        """Width and height of a met1 pad under one via and its mcon, with the end enclosures above and below, widened for m1.6's area."""
        rules = self.rules
        height = max(rules.via_size + 2 * rules.m1_enclose_via_one, rules.mcon_size + 2 * rules.m1_enclose_mcon_one)
        width = max(rules.via_size + 2 * rules.m1_enclose_via, rules.mcon_size + 2 * rules.m1_enclose_mcon,
                    2 * self.snap_up(math.ceil(rules.m1_area * 1e6 / height / 2)))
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


def device_sizes(sizes, devices, rules):
    """Widths and lengths in nm of each device, from (w, l) in um, refusing any the kit can't draw."""
    width, length = {}, {}
    for device in devices:
        w, l = sizes[device]
        width[device] = nanometres(w, f"{device} w", rules.grid)
        length[device] = nanometres(l, f"{device} l", rules.grid)
        if width[device] < rules.gate_width:
            raise InputError(f"{device} w = {w:g} um is below the kit's transistor width of {rules.gate_width / 1000:g} um ({rules.width_rule})")
        if length[device] < rules.poly_width:
            raise InputError(f"{device} l = {l:g} um is below the kit's poly width of {rules.poly_width / 1000:g} um ({rules.length_rule})")
    return width, length


class Strip:
    """Gates on one diffusion strip, growing up or down from its base."""

    def __init__(self, drawing, base, sign, left, right, gates):
        self.drawing, self.base, self.sign = drawing, base, sign
        self.left, self.right, self.gates = left, right, gates

    def span(self, width):
        return (self.base, self.base + width) if self.sign > 0 else (self.base - width, self.base)

    def narrowest(self, junction):
        """Width of the narrower gate beside a junction, counted from 0 at the left end."""
        return min(width for _, _, width in self.gates[max(junction - 1, 0):junction + 1])

    def width(self, junction):
        """Contact width of a junction, widened where a narrow gate can't hold a licon."""
        return max(self.narrowest(junction), contact_width(self.drawing.rules))

    def draw(self):
        """Draw the diffusion, stepping back by poly.4 where two widths meet."""
        box, setback = self.drawing.box, self.drawing.rules.poly_diff_space
        first, last = self.gates[0], self.gates[-1]
        box("diff", self.left, self.span(first[2])[0], first[0], self.span(first[2])[1])
        box("diff", last[1], self.span(last[2])[0], self.right, self.span(last[2])[1])
        for left, right, width in self.gates:
            box("diff", left, self.span(width)[0], right, self.span(width)[1])
        for (_, start, before), (end, _, after) in zip(self.gates, self.gates[1:]):
            box("diff", start, self.span(min(before, after))[0], end, self.span(min(before, after))[1])
            if before > after:
                box("diff", start, self.span(before)[0], end - setback, self.span(before)[1])
            elif after > before:
                box("diff", start + setback, self.span(after)[0], end, self.span(after)[1])

    def cuts(self, junction):
        """Bottom and top of each licon in a junction."""
        rules = self.drawing.rules
        low, high = self.span(self.width(junction))
        margin = rules.diff_enclose_licon_one
        return self.drawing.cuts(rules.licon_size, rules.licon_space, low + margin, high - margin)

    def reach(self, junction):
        """Bottom and top of the li1 over a junction's licons."""
        cuts, reach = self.cuts(junction), self.drawing.rules.li_enclose_licon_one
        return cuts[0][0] - reach, cuts[-1][1] + reach

    def contact(self, junction, left):
        """Draw a junction's licons, and the diffusion round them where the gates beside are narrower, and return the bottom and top of their li1."""
        rules = self.drawing.rules
        if self.narrowest(junction) < contact_width(rules):
            low, high = self.span(contact_width(rules))
            self.drawing.box("diff", left - rules.diff_enclose_licon, low, left + rules.licon_size + rules.diff_enclose_licon, high)
        for bottom, top in self.cuts(junction):
            self.drawing.box("licon", left, bottom, left + rules.licon_size, top)
        return self.reach(junction)


def overhang(rules, width, enclosure):
    """How far an mcon's li1 landing reaches past each side of li1 of the given width, with the given enclosure of the mcon."""
    return max(0, -(-(rules.mcon_size + 2 * enclosure - width) // 2))


def contact_width(rules):
    """Least diffusion width round a licon."""
    return rules.licon_size + 2 * rules.diff_enclose_licon_one


def contact_gate_space(rules, narrowest):
    """Space from a gate to a diffusion licon, with room for the widened diffusion beside a gate too narrow to hold one."""
    if narrowest >= contact_width(rules):
        return rules.licon_gate_space
    return max(rules.licon_gate_space, rules.poly_diff_space + rules.diff_enclose_licon)


def strip_height(rules, widths):
    """Height of a diffusion strip from its base, with its widened contacts."""
    return max(max(widths), contact_width(rules))


def poly_contact(drawing, left, bottom, column):
    """Draw a licon on a poly pad over its gate column and return the licon box."""
    rules, size = drawing.rules, drawing.rules.licon_size
    drawing.box("licon", left, bottom, left + size, bottom + size)
    drawing.box("poly", min(left - rules.poly_enclose_licon, column[0]), bottom - rules.poly_enclose_licon_one,
                max(left + size + rules.poly_enclose_licon, column[1]), bottom + size + rules.poly_enclose_licon_one)
    return (left, bottom, left + size, bottom + size)


def track_width(rules):
    """Height of a met1 row over an mcon, with m1.5 met along the row."""
    return rules.mcon_size + 2 * rules.m1_enclose_mcon


def bitline_half(rules):
    """Half the width of a met2 column over its via."""
    return rules.via_size // 2 + rules.m2_enclose_via


def lone_reach(drawing):
    """Reach of a lone li1 pad past its poly licon, for li.5 and li.6 plus one grid step."""
    rules = drawing.rules
    area = drawing.snap_up(math.ceil((rules.li_area * 1e6 / rules.licon_size - rules.licon_size) / 2))
    return max(rules.li_enclose_licon_one, area) + rules.grid

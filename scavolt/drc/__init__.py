"""The project's own rule checks on SG13G2"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 GDS layers, from the layer table of the SG13G2 Layout Rules
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


class CheckError(Exception):
    """A layout that the check can't read or measure."""


def read(path, top=None):
    """The layout of a GDS file and its top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a layout that KLayout can read ({str(error).splitlines()[0]})") from None
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path}: no cell {top}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells; name one with --top")
        cell = tops[0]
    return layout, cell


def region(layout, cell, name):
    """The merged shapes of a named layer over the whole hierarchy; None where the layout has no such layer."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return None
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(value):
    return f"{value / 1000:.3f}"


def main(check, program, description, label, words=None):
    """Run a check on the GDS that the command line names: its status, or 2 where the layout can't be measured."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to measure, where the file has more than one top cell")
    args = parser.parse_args(words)
    try:
        return check(args.gds, args.top)
    except CheckError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 2

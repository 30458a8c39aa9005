"""Bitcell arrays"""

import klayout.db as db

from .primitives import Drawing

# Lines that keep their name in every row
SUPPLIES = ("VDD", "VSS")


def draw(name, bitcell, rows, columns):
    """The drawing of a bitcell tiled rows by columns, and its area in um2."""
    array = Drawing(name, bitcell.rules, bitcell.layers)

    # Copy the bitcell without its port labels, under a name of its own so that a layout that reads both keeps them apart
    tile = array.layout.create_cell(f"{bitcell.cell.name}_tile")
    tile.copy_tree(bitcell.cell)
    lines = unlabel(array, tile)
    boundary = tile.bbox_per_layer(array.layout.layer(*array.layers["boundary"]))
    width, height = boundary.width(), boundary.height()

    # Mirror odd rows about the edge that they share with the row below, so that each pair of rows shares its
    # well and ties and each VSS rail serves two rows. Columns repeat by translation, as the cell keeps half of
    # every spacing from its sides and mirroring them would share nothing.
    for row in range(rows):
        for column in range(columns):
            place = db.Trans(db.Trans.M0, column * width, (row + 1) * height) if row % 2 else db.Trans(column * width, row * height)
            array.cell.insert(db.CellInstArray(tile.cell_index(), place))

    # Label row lines in the first column and column lines in the first row, so that no text sits on a seam
    for port, (metal, (left, bottom, right, top)) in lines.items():
        if (left, right) == (boundary.left, boundary.right):
            for row in range(rows):
                if row % 2:
                    low, high = (row + 1) * height - top, (row + 1) * height - bottom
                else:
                    low, high = row * height + bottom, row * height + top
                text = port if port in SUPPLIES else f"{port}{row}"
                array.label(metal, text, (0, low, columns * width, high), at=(width // 2, (low + high) // 2))
        elif (bottom, top) == (boundary.bottom, boundary.top):
            for column in range(columns):
                low, high = column * width + left, column * width + right
                array.label(metal, f"{port}{column}", (low, 0, high, rows * height), at=((low + high) // 2, height // 2))
        else:
            raise ValueError(f"{name}: the port {port} of {bitcell.cell.name} crosses the cell neither way, so no array can carry it")

    array.box("boundary", 0, 0, columns * width, rows * height)
    return array, columns * width * rows * height / 1e6


def unlabel(drawing, tile):
    """Take the port labels and pins out of a tile and return {port: (metal, pin box)}; texts without a pin stay."""
    layout, lines = drawing.layout, {}
    for key in drawing.layers:
        if not key.endswith(".pin"):
            continue
        metal = key.removesuffix(".pin")
        pins = tile.shapes(layout.layer(*drawing.layers[key]))
        texts = tile.shapes(layout.layer(*drawing.layers[f"{metal}.label"]))
        boxes, kept = [shape.box for shape in pins.each()], []
        for text in texts.each(db.Shapes.STexts):
            box = next((box for box in boxes if box.contains(text.text_pos)), None)
            if box:
                lines[text.text_string] = (metal, (box.left, box.bottom, box.right, box.top))
            else:
                kept.append(text.text)
        pins.clear()
        texts.clear()
        for text in kept:
            texts.insert(text)
    return lines

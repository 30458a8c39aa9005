"""Histograms of Monte Carlo samples as PNG images"""

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawing units in nm of the layout: one bar is WIDTH wide and the fullest bar TALLEST tall
BINS = 25
WIDTH = 1000
TALLEST = 14000
SIZE = 500
PIXELS = (900, 600)

LAYERS = {"bars": (1, 0x3060c0), "axes": (2, 0x000000), "limits": (3, 0xc03030), "text": (4, 0x000000)}


def draw(samples, stats, title, unit, path):
    """Draw the histogram of {number: value} with mean and mean less three and four sigma marked."""
    values = sorted(samples.values())
    if len(values) < 2:
        raise ValueError("a histogram needs at least 2 samples")
    low = min(values[0], stats["4sigma"])
    high = max(values[-1], stats["mean"])
    step = (high - low) / BINS or 1.0
    counts = [0] * BINS
    for value in values:
        counts[min(int((value - low) / step), BINS - 1)] += 1

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("histogram")
    shapes = {name: top.shapes(layout.layer(number, 0)) for name, (number, _) in LAYERS.items()}

    def x(value):
        return round((value - low) / step * WIDTH)

    # Bars and axes
    height = TALLEST // max(counts)
    for place, count in enumerate(counts):
        if count:
            shapes["bars"].insert(db.Box(place * WIDTH + 50, 0, place * WIDTH + WIDTH - 50, count * height))
    tallest = max(counts) * height
    shapes["axes"].insert(db.Box(-100, -100, BINS * WIDTH, 0))
    shapes["axes"].insert(db.Box(-100, 0, 0, tallest + 1000))

    # Mark the mean and the sigma limits, each named at its own height
    for rank, (name, value) in enumerate((("mean", stats["mean"]), ("mean - 3 sigma", stats["3sigma"]),
                                          ("mean - 4 sigma", stats["4sigma"]))):
        where = x(value)
        shapes["limits"].insert(db.Box(where - 40, 0, where + 40, tallest + 1000))
        label(shapes["text"], f"{name} {value:.1f}", db.Trans(where + 150, tallest + 400 - rank * 900))

    # Words
    label(shapes["text"], title, db.Trans(0, tallest + 2000))
    label(shapes["text"], f"{low:.1f} {unit}", db.Trans(0, -1000))
    label(shapes["text"], f"{high:.1f} {unit}", db.Trans(BINS * WIDTH - 4000, -1000))
    label(shapes["text"], f"{len(values)} samples, {max(counts)} in the fullest bin of {step:.2f} {unit}",
          db.Trans(0, -2000))

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    for name, (number, color) in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@1"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("apply-text-trans", "true"), ("text-font", "0"),
                       ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    margin = 2000
    view.zoom_box(db.DBox(-margin / 1000, -3 * margin / 1000, (BINS * WIDTH + margin) / 1000,
                          (tallest + 2000 + margin) / 1000))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.stem + ".new.png")
    view.save_image(str(spare), *PIXELS)
    if not spare.is_file() or spare.stat().st_size == 0:
        raise OSError(f"{spare}: KLayout wrote no image")
    spare.replace(path)
    return path


def label(shapes, words, where):
    text = db.Text(words, where)
    text.size = SIZE
    shapes.insert(text)

"""Bench decks rendered from the templates"""

from pathlib import Path

import jinja2

from . import cells
from .errors import InputError

BENCHES = ("hold", "read", "write", "standby")
ARRAY_BENCHES = ("pattern", "pattern_timing")


def context(name, root=cells.ROOT):
    """What the templates read of a cell: its description and the names derived from it."""
    table = cells.description(name, root)
    true, false = table["stored"]
    driven = [port for port in table["ports"] if port not in (table["supply"], table["ground"])]
    data = next(port for port in driven if table["control"]["write"][port] == "data")
    return dict(table, title=table.get("title", name), driven=driven, assist=table.get("assist", []),
                true_node=true.lower(), false_node=false.lower(), data_port=data,
                other_node=(false if table["read_node"] == true else true).lower())


def array_context(name, root=cells.ROOT):
    """What the pattern template reads of a cell's 8x8 array: its ports, sources, judged reads and flips."""
    from . import pattern

    table = cells.description(name, root)
    operations = pattern.schedule()
    slot = pattern.SLOT_NS
    ports = [f"{port}{index}" for port in table["columns"] for index in range(pattern.COLUMNS)]
    ports += [f"{port}{index}" for port in table["rows"] for index in range(pattern.ROWS)]
    ports += [table["supply"], table["ground"]]
    sources = {line: [(round(time * slot, 6), level) for time, level in points]
               for line, points in pattern.waveforms(table, operations).items()}
    reads = [(number, row, column, bit, round((slot_number + pattern.JUDGE) * slot, 6),
              round((slot_number + pattern.READ_ON) * slot, 6)) for number, row, column, bit, slot_number
             in pattern.reads(operations)]
    flips = [(number, row, column, bit, round((slot_number + pattern.GATE_ON) * slot, 6))
             for number, row, column, bit, slot_number in pattern.flips(operations)]
    return {"name": name, "title": table.get("title", name), "ports": ports, "ground": table["ground"],
            "supply": table["supply"], "read_bitline": table["read_bitline"], "read_node": table["read_node"],
            "sources": sources, "reads": reads, "flips": flips, "slot": slot,
            "stop": round(len(operations) * slot, 6), "step": pattern.STEP_NS, "timing_step": pattern.TIMING_STEP_NS,
            "columns": pattern.COLUMNS}


def render(name, bench, root=cells.ROOT):
    """The text of one bench deck for a cell."""
    folder = Path(root) / "benches"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        if bench in ARRAY_BENCHES:
            return environment.get_template(f"{bench}.sp.j2").render(array=array_context(name, root))
        return environment.get_template(f"{bench}.sp.j2").render(cell=context(name, root))
    except jinja2.TemplateNotFound:
        raise InputError(f"{folder / f'{bench}.sp.j2'}: bench template not found") from None
    except jinja2.TemplateError as error:
        raise InputError(f"{folder / f'{bench}.sp.j2'}:{getattr(error, 'lineno', 0) or 0}: {error}") from None


def build(name, root=cells.ROOT):
    """Write build/benches/NAME/BENCH.sp for every bench, and the pattern bench where the cell has an 8x8 array;
    nothing is replaced until all are rendered."""
    arrays = ARRAY_BENCHES if (Path(root) / "cells" / f"{name}_8x8.spice").is_file() else ()
    texts = {bench: render(name, bench, root) for bench in BENCHES + arrays}
    folder = Path(root) / "build" / "benches" / name
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench, text in texts.items():
        spare = folder / f"{bench}.sp.new"
        spare.write_text(text)
        written.append((spare, folder / f"{bench}.sp"))
    for spare, target in written:
        spare.replace(target)
    return [target for _, target in written]

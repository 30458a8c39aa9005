"""Bench decks rendered from the templates"""

from pathlib import Path

import jinja2

from . import cells
from .errors import InputError

BENCHES = ("hold", "read", "write", "standby")


def context(name, root=cells.ROOT):
    """What the templates read of a cell: its description and the names derived from it."""
    table = cells.description(name, root)
    true, false = table["stored"]
    driven = [port for port in table["ports"] if port not in (table["supply"], table["ground"])]
    data = next(port for port in driven if table["control"]["write"][port] == "data")
    return dict(table, title=table.get("title", name), driven=driven, assist=table.get("assist", []),
                true_node=true.lower(), false_node=false.lower(), data_port=data,
                other_node=(false if table["read_node"] == true else true).lower())


def render(name, bench, root=cells.ROOT):
    """The text of one bench deck for a cell."""
    folder = Path(root) / "benches"
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        return environment.get_template(f"{bench}.sp.j2").render(cell=context(name, root))
    except jinja2.TemplateNotFound:
        raise InputError(f"{folder / f'{bench}.sp.j2'}: bench template not found") from None
    except jinja2.TemplateError as error:
        raise InputError(f"{folder / f'{bench}.sp.j2'}:{getattr(error, 'lineno', 0) or 0}: {error}") from None


def build(name, root=cells.ROOT):
    """Write build/benches/NAME/BENCH.sp for every bench; nothing is replaced until all are rendered."""
    texts = {bench: render(name, bench, root) for bench in BENCHES}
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

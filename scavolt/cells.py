"""Cell descriptions and sizes"""

import re
import tomllib
from pathlib import Path

from .errors import InputError
from .kits import kit as find_kit

ROOT = Path(__file__).resolve().parent.parent
MODES = ("hold", "read", "write")

# Levels of a port in a mode: ground, supply, the bit being written, its inverse, and precharged to the
# supply and then floating
LEVELS = ("0", "vdd", "data", "notdata", "precharge")


# Cells that the command line spells as the specification does; a SPICE token can't start with a digit
SPELLED = {"6t": "sram6t", "8t": "sram8t", "4t": "sram4t"}


def named(word):
    """The cell's name in files from its name on the command line."""
    return SPELLED.get(word.lower(), word) if isinstance(word, str) else word


def spelled(name):
    """The cell's name on the command line from its name in files."""
    return {value: key for key, value in SPELLED.items()}.get(name, name)


def relative(path, root=ROOT):
    """A path as it is named from the project's root, or whole where it lies outside."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def configuration(cell, pdk, root=ROOT):
    """signoff/CELL_KIT.toml for a cell and a --pdk name."""
    path = Path(root) / "signoff" / f"{cell}_{find_kit(pdk).short}.toml"
    if not path.is_file():
        raise InputError(f"{path}: no sign-off configuration for cell {cell} on {pdk}")
    return path


def locked(cell, pdk, root=ROOT):
    """Path and contents of the locked limits of a cell on a kit, signoff/CELL_KIT.limits.toml."""
    path = Path(root) / "signoff" / f"{cell}_{find_kit(pdk).short}.limits.toml"
    return path, read_toml(path)


def line_of(text, section, key=None):
    """Line number of a [section] header, or of a key within it, in a TOML text; 0 where it is not found."""
    inside = section == ""
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("["):
            if inside and key is not None:
                return 0
            inside = stripped == f"[{section}]"
            if inside and key is None:
                return number
        elif inside and re.match(rf"{re.escape(key or '')}\s*=", stripped):
            return number
    return 0


def description(name, root=ROOT):
    """cells/NAME.toml: ports, stored nodes, read bitline and node, and control table."""
    path = Path(root) / "cells" / f"{name}.toml"
    if not re.fullmatch(r"\w+", name) or not path.is_file():
        known = sorted(p.stem for p in (Path(root) / "cells").glob("*.toml"))
        raise InputError(f"cell {name!r}: no cells/{name}.toml (known cells: {', '.join(known) or 'none'})")
    table = read_toml(path)
    text = path.read_text()
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and re.fullmatch(r"\w+", p) for p in ports):
        raise InputError(f"{path}: key 'ports' must be a list of net names")
    if len(set(ports)) != len(ports):
        raise InputError(f"{path}: key 'ports' names a port twice")
    stored = table.get("stored")
    if not isinstance(stored, list) or len(stored) != 2 or not all(isinstance(n, str) for n in stored):
        raise InputError(f"{path}: key 'stored' must name the two stored nodes, the true one first")
    for key, allowed in (("supply", ports), ("ground", ports), ("read_bitline", ports), ("read_node", stored)):
        if table.get(key) not in allowed:
            raise InputError(f"{path}:{line_of(text, '', key) or 1}: key '{key}' must be one of {', '.join(allowed)}")
    rows = table.get("rows")
    if not isinstance(rows, list) or set(rows) - set(ports):
        raise InputError(f"{path}:{line_of(text, '', 'rows') or 1}: key 'rows' must list ports of the cell")
    if table.get("wordline") not in rows:
        raise InputError(f"{path}:{line_of(text, '', 'wordline') or 1}: key 'wordline' must be one of the rows {', '.join(rows)}")
    assist = table.get("assist", [])
    if not isinstance(assist, list) or set(assist) - set(rows) or table["wordline"] in assist:
        raise InputError(f"{path}:{line_of(text, '', 'assist') or 1}: key 'assist' must list rows other than the wordline")
    control = table.get("control")
    if not isinstance(control, dict) or any(mode not in control for mode in MODES):
        raise InputError(f"{path}: table [control] needs the modes {', '.join(MODES)}")
    driven = [port for port in ports if port not in (table["supply"], table["ground"])]
    for mode, levels in control.items():
        header = line_of(text, f"control.{mode}")
        if not isinstance(levels, dict) or set(levels) - set(driven):
            raise InputError(f"{path}:{header}: [control.{mode}] may only name the driven ports {', '.join(driven)}")
        for port in driven:
            if port not in levels:
                raise InputError(f"{path}:{header}: [control.{mode}] gives no level of {port}")
            if levels[port] not in LEVELS:
                raise InputError(f"{path}:{line_of(text, f'control.{mode}', port)}: [control.{mode}] {port} = "
                                 f"{levels[port]!r} is no level; use one of {', '.join(LEVELS)}")
            if mode != "write" and levels[port] in ("data", "notdata"):
                raise InputError(f"{path}:{line_of(text, f'control.{mode}', port)}: [control.{mode}] {port}: "
                                 "only a write carries data")
    wordline = table["wordline"]
    if (control["hold"][wordline], control["write"][wordline]) != ("0", "vdd"):
        raise InputError(f"{path}:{line_of(text, 'control.write', wordline)}: the wordline {wordline} must be 0 in "
                         "hold and vdd in write")
    if "data" not in control["write"].values():
        raise InputError(f"{path}:{line_of(text, 'control.write')}: [control.write] drives no port with the data")
    return table


def sizes(name, pdk, devices, root=ROOT):
    """cells/sizes/PDK/NAME.toml: width and length in um of each device, with the reason."""
    path = Path(root) / "cells" / "sizes" / pdk / f"{name}.toml"
    table = read_toml(path)
    found = {}
    for device in devices:
        entry = table.get(device)
        if not isinstance(entry, dict):
            raise InputError(f"{path}: no table [{device}] (the schematic has device {device})")
        for key in ("w", "l"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.1 <= value <= 100:
                raise InputError(f"{path}: [{device}] {key} must be a number of micrometres between 0.1 and 100, not {value!r}")
        if not isinstance(entry.get("why"), str) or not entry["why"].strip():
            raise InputError(f"{path}: [{device}] needs 'why', the reason for its size")
        found[device] = (float(entry["w"]), float(entry["l"]))
    if extra := sorted(set(k for k, v in table.items() if isinstance(v, dict)) - set(devices)):
        raise InputError(f"{path}: [{extra[0]}] is no device of the schematic")
    return found

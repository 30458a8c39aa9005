"""Cell descriptions and sizes"""

import re
import tomllib
from pathlib import Path

from .errors import InputError
from .kits import kit as find_kit

ROOT = Path(__file__).resolve().parent.parent
MODES = ("hold", "read", "write")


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


def description(name, root=ROOT):
    """cells/NAME.toml: ports, stored nodes and control table."""
    path = Path(root) / "cells" / f"{name}.toml"
    if not re.fullmatch(r"\w+", name) or not path.is_file():
        known = sorted(p.stem for p in (Path(root) / "cells").glob("*.toml"))
        raise InputError(f"cell {name!r}: no cells/{name}.toml (known cells: {', '.join(known) or 'none'})")
    table = read_toml(path)
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and re.fullmatch(r"\w+", p) for p in ports):
        raise InputError(f"{path}: key 'ports' must be a list of net names")
    if len(set(ports)) != len(ports):
        raise InputError(f"{path}: key 'ports' names a port twice")
    control = table.get("control")
    if not isinstance(control, dict) or any(mode not in control for mode in MODES):
        raise InputError(f"{path}: table [control] needs the modes {', '.join(MODES)}")
    for mode, levels in control.items():
        if not isinstance(levels, dict) or set(levels) - set(ports):
            raise InputError(f"{path}: [control.{mode}] may only name ports of the cell")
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

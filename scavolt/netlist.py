"""Schematic netlists, rendered for a kit"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import cells
from .errors import InputError
from .kits import kit as find_kit

DEVICE = re.compile(r"^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nfet|pfet)$")


def xschem_netlist(name, root=cells.ROOT, out=None):
    """Netlist cells/NAME.sch with xschem and return the text."""
    schematic = Path(root) / "cells" / f"{name}.sch"
    if not schematic.is_file():
        raise InputError(f"{schematic}: schematic not found")
    out = Path(out or Path(root) / "build" / "netlists")
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{name}.xschem.spice"
    target.unlink(missing_ok=True)

    # Run xschem with a HOME of its own, because it wants a .xschem folder there
    with tempfile.TemporaryDirectory() as home:
        (Path(home) / ".xschem").mkdir()
        environment = dict(os.environ, HOME=home)
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(Path(root) / "cells" / "xschemrc"),
                   "--tcl", "set undo_type memory", "-o", str(out), "-N", target.name, str(schematic)]
        try:
            done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
        except FileNotFoundError:
            raise InputError("xschem is not on PATH") from None
    if done.returncode or not target.is_file():
        raise InputError(f"{schematic}: xschem gave no netlist (exit {done.returncode}): {done.stderr.strip()[-400:]}")
    return target.read_text()


def parse(text, where):
    """Ports and devices of an xschem netlist of one cell."""
    ports, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line in (".end",) or line.startswith("**"):
            continue
        if match := re.fullmatch(r"\*\.(?:iopin|ipin|opin)\s+(\w+)", line):
            ports.append(match[1])
        elif match := DEVICE.match(line):
            devices.append(match.groups())
        elif line.startswith("*"):
            if "IS MISSING" in line:
                raise InputError(f"{where}:{number}: xschem found no symbol: {line}")
        else:
            raise InputError(f"{where}:{number}: not a device of the project's nfet or pfet symbols: {line}")
    if not devices:
        raise InputError(f"{where}: no devices")
    return ports, devices


def render(name, pdk, text, root=cells.ROOT, sizes=None, source="the sizes given to it"):
    """The cell's subcircuit with the kit's devices, units and sizes (the committed ones unless given)."""
    kit = find_kit(pdk)
    table = cells.description(name, root)
    where = f"cells/{name}.sch"
    ports, devices = parse(text, where)
    if sorted(ports) != sorted(table["ports"]):
        raise InputError(f"{where}: pins {' '.join(ports)} differ from the ports of cells/{name}.toml: {' '.join(table['ports'])}")
    if sizes is None:
        sizes = cells.sizes(name, pdk, [device[0] for device in devices], root)
        source = f"cells/sizes/{pdk}/{name}.toml"
    else:
        if missing := sorted(set(device[0] for device in devices) - set(sizes)):
            raise InputError(f"{where}: no size given for device {missing[0]}")
    lines = [f"* {name} on {pdk}, written by scavolt.netlist from cells/{name}.sch and {source}",
             f".subckt {name} {' '.join(table['ports'])}"]
    for device, drain, gate, source, body, kind in devices:
        lines.append(kit.instance(f"X{device}", drain, gate, source, body, kind, *sizes[device]))
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def build(name, pdk, root=cells.ROOT):
    """Write build/PDK/netlist/NAME.spice; nothing is replaced until the new netlist is whole."""
    text = render(name, pdk, xschem_netlist(name, root), root)
    target = Path(root) / "build" / pdk / "netlist" / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    spare = target.with_suffix(".spice.new")
    spare.write_text(text)
    spare.replace(target)
    return target

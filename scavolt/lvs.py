"""LVS with the kit's KLayout deck"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import cells
from .drc import CheckError
from .kits import kit as find_kit

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"

# Cells the deck compares, with their schematic netlists: the bitcell's own, or the array's above it
SCHEMATICS = {"p10t": ["build/{pdk}/netlist/p10t.spice"],
              "p10t_8x8": ["build/{pdk}/netlist/p10t.spice", "cells/p10t_8x8.spice"]}


def cdl(text, pdk):
    """A SPICE netlist with the kit's transistors written as M elements, which the deck's reader takes as devices."""
    found = find_kit(pdk)
    models = "|".join(re.escape(model) for model in (found.nfet, found.pfet))
    pattern = re.compile(rf"(?im)^X(\S+)((?:\s+\S+){{4}})\s+({models})(\s.*)?$")
    written, count = pattern.subn(lambda match: f"M{match[1]}{match[2]} {match[3]}{match[4] or ''}", text)
    if not count:
        raise CheckError(f"no {found.nfet} or {found.pfet} instance in the schematic netlist")
    return written


def ports(text, cell):
    """The ports of a subcircuit, in order, from its .subckt line."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b([^\n]*)$", text)
    if not match:
        raise CheckError(f"no .subckt {cell} in the schematic netlist")
    return match[1].split()


def judge(report, cell, wanted, say=print):
    """Read the deck's report: 0 where every circuit, net, device and port matches, 1 where one does not."""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"the deck wrote no report {report}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise CheckError(f"{report}: not a report that KLayout can read ({str(error).splitlines()[0]})") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise CheckError(f"{report}: the report holds no comparison")
    match = db.NetlistCrossReference.Match
    faults, top = [], None
    for circuits in xref.each_circuit_pair():
        layout, schematic = circuits.first(), circuits.second()
        name = (layout or schematic).name
        if circuits.status() != match:
            faults.append(f"circuit {name}: {circuits.status()}")
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair), ("pin", xref.each_pin_pair)):
            for pair in each(circuits):
                if pair.status() != match:
                    sides = [side.expanded_name() if side else "none" for side in (pair.first(), pair.second())]
                    faults.append(f"{name} {kind} {sides[0]} (layout) against {sides[1]} (schematic): {pair.status()}")
        if layout and schematic and layout.name.lower() == cell.lower():
            top = (xref, circuits, layout, schematic)
    if top is None and not faults:
        raise CheckError(f"{report}: no comparison of the cell {cell}")
    if top:
        xref, circuits, layout, schematic = top
        named = {(pair.first().name() if pair.first() else None, pair.second().name() if pair.second() else None)
                 for pair in xref.each_pin_pair(circuits)}
        for port in wanted:
            if (port, port) not in {(first and first.upper(), second and second.upper()) for first, second in named}:
                faults.append(f"port {port} is not a pin of both netlists")
        # Count nets from the pairs, because iterating a circuit's own nets crashes KLayout's module at exit
        devices = sum(1 for _ in layout.each_device())
        nets = sum(1 for pair in xref.each_net_pair(circuits) if pair.first())
        say(f"{cell}: {devices} devices, {nets} nets and {len(wanted)} ports compared")
    for fault in faults:
        say(f"mismatch: {fault}")
    return 1 if faults else 0


def check(cell, pdk, gds, out, root=cells.ROOT, say=print):
    """Run the kit's KLayout LVS deck on a cell's GDS against its schematic: 0 on a match, 1 on a mismatch."""
    found = find_kit(pdk)
    deck = found.root / DECK
    if not deck.is_file():
        raise CheckError(f"the kit's KLayout LVS deck {deck} is missing")
    if cell not in SCHEMATICS:
        raise CheckError(f"cell {cell!r}: no schematic for KLayout LVS (scavolt compares {', '.join(SCHEMATICS)})")
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise CheckError(f"{gds}: no such layout")
    sources = [Path(root) / name.format(pdk=pdk) for name in SCHEMATICS[cell]]
    for source in sources:
        if not source.is_file():
            raise CheckError(f"{source}: no such schematic netlist")
    text = "\n".join(source.read_text() for source in sources)
    wanted = ports(text, cell)
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{cell}.cdl"
    netlist.write_text(cdl(text, pdk))
    run = out / "run"
    report = run / f"{gds.stem}.lvsdb"
    report.unlink(missing_ok=True)
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run}", f"--topcell={cell}"]
    say(f"KLayout LVS of {cell} on {pdk}: {' '.join(command)}")
    with (out / "deck.log").open("w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise CheckError(f"the deck stopped with exit status {done.returncode}; see {out / 'deck.log'}")
    status = judge(report, cell, wanted, say)
    say(f"KLayout LVS of {cell}: {'match' if status == 0 else 'MISMATCH'}")
    return status


def main(words=None):
    parser = argparse.ArgumentParser(prog="python3 -m scavolt.lvs", description="LVS with the kit's KLayout deck")
    parser.add_argument("cell")
    parser.add_argument("--pdk", default="ihp-sg13g2")
    parser.add_argument("--gds", help="default build/PDK/gds/CELL.gds")
    parser.add_argument("--out", help="default build/PDK/lvs/CELL")
    args = parser.parse_args(words)
    root = cells.ROOT
    gds = args.gds or root / "build" / args.pdk / "gds" / f"{args.cell}.gds"
    out = args.out or root / "build" / args.pdk / "lvs" / args.cell
    try:
        return check(args.cell, args.pdk, gds, out)
    except CheckError as error:
        print(f"KLayout LVS: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""scavolt command line"""

import argparse
import subprocess
import sys
from pathlib import Path

from . import benches, cells, netlist
from .errors import InputError
from .kits import kit as find_kit

LATER = {
    "views": "scavolt:views:lef",
}


def pdks(words):
    if words == "both":
        return ["sky130A", "ihp-sg13g2"]
    return [word.strip() for word in words.split(",") if word.strip()]


def command_netlist(args):
    for pdk in pdks(args.pdk):
        find_kit(pdk)
        path = netlist.build(args.cell, pdk)
        print(f"netlist {args.cell} on {pdk}: {path.relative_to(cells.ROOT)}")
    return 0


def command_benches(args):
    for path in benches.build(args.cell):
        print(f"bench {path.relative_to(cells.ROOT)}")
    return 0


def command_layout(args):
    from . import layout

    for pdk in pdks(args.pdk):
        find_kit(pdk)
        for path, area in layout.drawings(args.cell, pdk, cells.ROOT):
            print(f"layout {Path(path).stem} on {pdk}: {Path(path).relative_to(cells.ROOT)}, area {area:.3f} um2")
    return 0


def command_signoff(args):
    # Check every configuration first, so that no run starts on a bad request
    paths = [cells.configuration(args.cell, pdk) for pdk in pdks(args.pdk)]
    status = 0
    for path in paths:
        done = subprocess.run(["signoff", "run", str(path.relative_to(cells.ROOT))], cwd=cells.ROOT)
        status = status or done.returncode
    return status


def command_fit(args):
    from . import fit

    for pdk in pdks(args.pdk):
        find_kit(pdk)
    corners = [word.strip() for word in args.corners.split(",") if word.strip()]
    for pdk in pdks(args.pdk):
        fit.run(pdk, corners, out=args.out)
    return 0


def command_agree(args):
    from . import agree

    names = args.cell.split(",")
    kits = pdks(args.pdk)
    for pdk in kits:
        find_kit(pdk)
    if args.run and len(kits) != 1:
        raise InputError("--run names the run of one kit")
    if args.samples < 0:
        raise InputError("--samples must be 0 or more")
    if args.run and len(names) != 1:
        raise InputError("--run names the run of one cell")
    return agree.main(kits, args.run, args.samples, args.doc, names=names)


def command_size(args):
    from . import size

    if args.cores is not None and args.cores < 1:
        raise InputError("--cores must be 1 or more")
    return size.run(args.cell, args.pdk, args.vdd, args.spec, args.sizes, args.out, args.cores)


def command_margins(args):
    import os

    from . import margins

    kits = pdks(args.pdk)
    for pdk in kits:
        find_kit(pdk)
    if args.cores is not None and args.cores < 1:
        raise InputError("--cores must be 1 or more")
    if args.out and len(kits) != 1:
        raise InputError("--out names the file of one kit")
    cores = args.cores or len(os.sched_getaffinity(0))
    for pdk in kits:
        margins.run(args.cell, pdk, args.mc, args.seed, args.extracted, cores, plots=args.plots, out=args.out,
                    beside=args.beside_ci)
    return 0


def command_later(args):
    row = LATER[args.command]
    raise InputError(f"scavolt {args.command} is not built yet; signoff/pending lists it as {row}")


def parser():
    top = argparse.ArgumentParser(prog="scavolt", description="Size, measure, draw and sign off low-voltage SRAM bitcells.")
    commands = top.add_subparsers(dest="command", required=True)
    for name, action, text in (("netlist", command_netlist, "render the schematic netlist for a kit"),
                               ("layout", command_layout, "draw the cell's layout"),
                               ("signoff", command_signoff, "run signoff on the cell's configuration")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("cell")
        sub.add_argument("--pdk", required=True, help="sky130A, ihp-sg13g2, a list with commas, or both")
        sub.set_defaults(action=action)
    sub = commands.add_parser("benches", help="render the bench decks of a cell from the templates in benches/")
    sub.add_argument("cell")
    sub.set_defaults(action=command_benches)
    sub = commands.add_parser("fit", help="sweep the kit's devices and fit the compact current equations")
    sub.add_argument("--pdk", required=True, help="sky130A, ihp-sg13g2, a list with commas, or both")
    sub.add_argument("--corners", default=",".join(("tt", "ss", "ff", "sf", "fs")), help="corners with commas")
    sub.add_argument("--out", help="folder for the files, which go in OUT/PDK (default tests/cases/fit)")
    sub.set_defaults(action=command_fit)
    sub = commands.add_parser("agree", help="compare the equations' figures with the last schematic run")
    sub.add_argument("cell")
    sub.add_argument("--pdk", required=True, help="sky130A, ihp-sg13g2, a list with commas, or both")
    sub.add_argument("--run", help="spec folder of a signoff sim run (default: the one make schematic leaves)")
    sub.add_argument("--samples", type=int, default=1000, help="draws of the equations' Monte Carlo, 0 for none")
    sub.add_argument("--doc", help="write the table as reStructuredText to this file")
    sub.set_defaults(action=command_agree)
    sub = commands.add_parser("size", help="size the cell on the equations, with an Optuna search checked in ngspice")
    sub.add_argument("cell")
    sub.add_argument("--pdk", required=True, help="sky130A or ihp-sg13g2")
    sub.add_argument("--vdd", type=float, required=True, help="supply in V, as in spec/bitcell.toml")
    sub.add_argument("--spec", help="targets and search space (default spec/bitcell.toml)")
    sub.add_argument("--sizes", help="file for the sizes (default cells/sizes/PDK/CELL.toml)")
    sub.add_argument("--out", help="folder for the candidates' runs (default build/size/PDK/CELL)")
    sub.add_argument("--cores", type=int, help="workers and signoff sim cores (default: the cores that this process may use)")
    sub.set_defaults(action=command_size)
    sub = commands.add_parser("margins", help="every figure at tt and the two worst corners, then a Monte Carlo at tt")
    sub.add_argument("cell")
    sub.add_argument("--pdk", required=True, help="sky130A, ihp-sg13g2, a list with commas, or both")
    sub.add_argument("--mc", type=int, default=40, help="mismatch samples at tt, 0 for none (default 40)")
    sub.add_argument("--seed", type=int, default=1, help="seed of the samples (default 1)")
    sub.add_argument("--extracted", action="store_true", help="the netlist that signoff extracts from the layout")
    sub.add_argument("--cores", type=int, help="cores of signoff sim (default: the cores that this process may use)")
    sub.add_argument("--plots", action="store_true", help="also draw the histograms of the sampled figures as PNG")
    sub.add_argument("--beside-ci", action="store_true", help="print the 40 samples of make schematic beside the samples")
    sub.add_argument("--out", help="the JSON file (default build/PDK/margins/CELL.json)")
    sub.set_defaults(action=command_margins)
    for name in LATER:
        sub = commands.add_parser(name, help="not built yet")
        sub.add_argument("words", nargs="*")
        sub.add_argument("--pdk")
        sub.set_defaults(action=command_later)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if getattr(args, "cell", None) is not None:
            args.cell = ",".join(cells.named(word) for word in args.cell.split(","))
            for name in args.cell.split(","):
                cells.description(name)
        return args.action(args)
    except InputError as error:
        print(f"scavolt: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

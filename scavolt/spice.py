"""ngspice runs of the project's own decks"""

import dataclasses
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import cells
from .errors import InputError
from .kits import kit as find_kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"too many args|unable to open input file|too (?:few|many) parameters for subcircuit", re.I)


class RunError(InputError):
    """A simulation that failed, timed out or printed no figure that was asked for."""


@dataclasses.dataclass
class Run:
    figures: dict
    folder: Path


def deck_body(text, where):
    """The deck without its title line and its .end card."""
    lines = text.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise InputError(f"{where}:1: a deck begins with a title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    return "\n".join(body)


def startup(kit, deck):
    """The run's .spiceinit: one thread, then the kit's own lines."""
    lines = [f"* written by scavolt.spice for {deck}", "set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             *kit.startup()]
    return "\n".join(lines) + "\n"


def figures(text):
    """{name: last value} of the lines 'name = number'."""
    found = {}
    for line in text.split("\n"):
        if match := FIGURE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def errors(text):
    return [line.strip()[:200] for line in text.split("\n") if ERROR.search(line)]


def run(deck, pdk="sky130A", corner="tt", vdd=0.9, temp=27, cell="p10t", netlist=None, seed=None,
        params=None, expect=(), name=None, timeout=600, root=cells.ROOT):
    """Run one of the project's own decks on a cell's netlist in its own folder under build/runs/.

    The benches, their templates in benches/ and their decks in build/benches/, are refused, because signoff sim
    and signoff run serve them.
    A seed draws one mismatch sample at tt. With cell None no netlist is included."""
    deck = Path(deck)
    if not deck.is_file():
        raise InputError(f"{deck}: deck not found")
    place = deck.resolve()
    if place.parent == (Path(root) / "benches").resolve() or (Path(root) / "build" / "benches").resolve() in place.parents:
        raise InputError(f"{deck}: a bench deck runs through signoff sim or signoff run, not scavolt.spice")
    return run_text(deck.read_text(), name or deck.stem, deck, pdk, corner, vdd, temp, cell, netlist, seed, params,
                    expect, timeout, root)


def run_text(text, label, where, pdk="sky130A", corner="tt", vdd=0.9, temp=27, cell=None, netlist=None, seed=None,
             params=None, expect=(), timeout=600, root=cells.ROOT):
    """Run a deck given as text, named label and written from where, as run() does."""
    kit = find_kit(pdk)
    body = deck_body(text, where)
    if corner not in kit.sections:
        raise InputError(f"corner {corner!r}: {pdk} has the corners {', '.join(kit.sections)}")
    if seed is not None and corner != "tt":
        raise InputError(f"corner {corner}: mismatch samples are drawn at tt only")
    include = []
    if cell is not None:
        netlist = Path(netlist or Path(root) / "build" / pdk / "netlist" / f"{cell}.spice")
        if not netlist.is_file():
            raise InputError(f"{netlist}: no netlist; build it with scavolt netlist {cell} --pdk {pdk}")
        include = [f'.include "{netlist.resolve()}"']
    section = kit.mismatch if seed is not None else kit.sections[corner]

    # Write the deck in a folder of its own
    runs = Path(root) / "build" / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{label}-{pdk}-{corner}{'' if seed is None else f'-seed{seed}'}-", dir=runs))
    overrides = {"vdd": vdd, **(params or {})}
    lines = [f"* {label} at {pdk} {section}, {vdd:g} V, {temp:g} C, written by scavolt.spice from {where}",
             f'.lib "{kit.root / kit.library}" {section}',
             *include,
             f".option seed={seed if seed is not None else 1}",
             f".temp {temp}",
             *(f".param {key}={value}" for key, value in overrides.items()),
             body,
             # The last .param wins, so a deck may carry defaults of its own
             *(f".param {key}={value}" for key, value in overrides.items()),
             ".end", ""]
    written = folder / "run.sp"
    written.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(startup(kit, where))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")

    # Run ngspice and read its figures
    log = folder / "run.log"
    text = _call(["ngspice", "-b", str(written)], folder, environment, timeout, log)
    if found := errors(text):
        raise RunError(f"{where}: ngspice failed at {corner}: {'; '.join(found[:2])}; see {log}")
    result = figures(text)
    missing = [figure for figure in expect if not math.isfinite(result.get(figure.lower(), math.nan))]
    if missing:
        raise RunError(f"{where}: the run at {corner} printed no figure {', '.join(missing)}; see {log}")
    return Run(result, folder)


def _call(command, folder, environment, timeout, log):
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past its guard of {timeout:g} s in {log.parent}") from None
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise RunError(f"ngspice exited with {done.returncode}: {text.strip()[-300:]}; see {log}")
    return text

"""ngspice runs"""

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
    """The bench without its title line and its .end card."""
    lines = text.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith((".", "*")):
        raise InputError(f"{where}:1: a deck begins with a title line")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    for number, line in enumerate(body, 2):
        if re.match(r"\s*\.(lib|include|temp)\b", line, re.I):
            raise InputError(f"{where}:{number}: a bench leaves models, cells and temperature to the runner: {line.strip()}")
    return "\n".join(body)


def startup(kit):
    """Lines of the run's .spiceinit: one thread, then the kit's own."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *kit.startup()]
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


def run(bench, pdk="sky130A", corner="tt", vdd=0.9, temp=27, cell="p10t", netlist=None, seed=None,
        params=None, expect=(), post=None, name=None, timeout=600, root=cells.ROOT):
    """Run a bench on a cell's netlist in its own folder under build/runs/ and return its figures.

    bench is a deck's path. A seed draws one mismatch sample at tt. post is a command run in the
    folder after ngspice, with SIGNOFF_DIR set as signoff sets it, whose figures are added."""
    kit = find_kit(pdk)
    bench = Path(bench)
    if not bench.is_file():
        raise InputError(f"{bench}: bench not found")
    body = deck_body(bench.read_text(), bench)
    if corner not in kit.sections:
        raise InputError(f"corner {corner!r}: {pdk} has the corners {', '.join(kit.sections)}")
    if seed is not None and corner != "tt":
        raise InputError(f"corner {corner}: mismatch samples are drawn at tt only")
    netlist = Path(netlist or Path(root) / "build" / pdk / "netlist" / f"{cell}.spice")
    if not netlist.is_file():
        raise InputError(f"{netlist}: no netlist; build it with scavolt.netlist.build({cell!r}, {pdk!r})")
    section = kit.mismatch if seed is not None else kit.sections[corner]

    # Write the deck in a folder of its own
    runs = Path(root) / "build" / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    label = name or bench.stem
    folder = Path(tempfile.mkdtemp(prefix=f"{label}-{pdk}-{corner}{'' if seed is None else f'-seed{seed}'}-", dir=runs))
    overrides = {"vdd": vdd, **(params or {})}
    lines = [f"* {label} at {pdk} {section}, {vdd:g} V, {temp:g} C",
             f'.lib "{kit.root / kit.library}" {section}',
             f'.include "{netlist.resolve()}"',
             f".option seed={seed if seed is not None else 1}",
             f".temp {temp}",
             *(f".param {key}={value}" for key, value in overrides.items()),
             body,
             # The last .param wins, so a bench may carry defaults of its own
             *(f".param {key}={value}" for key, value in overrides.items()),
             ".end", ""]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(startup(kit))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")

    # Run ngspice, then the post script
    log = folder / "run.log"
    text = _call(["ngspice", "-b", str(deck)], folder, environment, timeout, log, "ngspice")
    if found := errors(text):
        raise RunError(f"{bench}: ngspice failed at {corner}: {'; '.join(found[:2])}; see {log}")
    result = figures(text)
    if post:
        text = _call(["bash", "-e", "-o", "pipefail", "-c", post], Path(root), environment, timeout, folder / "post.log", post)
        result |= figures(text)

    # Refuse a run that left out a figure it was asked for
    missing = [figure for figure in expect if not math.isfinite(result.get(figure.lower(), math.nan))]
    if missing:
        raise RunError(f"{bench}: the run at {corner} printed no figure {', '.join(missing)}; see {log}")
    return Run(result, folder)


def _call(command, folder, environment, timeout, log, what):
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{what} ran past its guard of {timeout:g} s in {log.parent}") from None
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise RunError(f"{what} exited with {done.returncode}: {text.strip()[-300:]}; see {log}")
    return text

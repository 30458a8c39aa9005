"""Candidates checked in ngspice through signoff sim"""

import dataclasses
import math
import subprocess
from pathlib import Path

from .. import agree, cells
from .search import Trial
from .spec import SizeError


@dataclasses.dataclass
class Check:
    """A candidate's signoff sim runs: the rows' status and values."""

    trial: Trial
    folder: Path
    status: dict
    values: dict
    sampled: dict = None
    sampled_status: dict = None


def benches(config):
    return [bench["name"] for bench in cells.read_toml(config).get("bench", [])]


def read_status(path, targets):
    """{row: status} of a signoff sim run's spec/table.md, found by each locked row's words."""
    return {targets[fields[0]]: fields[7] for _, fields in agree.table_rows(path, "signoff sim left no table", SizeError)
            if fields[0] in targets}


def simulate(check_folder, config, netlist_path, bench_names, samples, corner, cores, root, say):
    """One signoff sim run on a candidate's netlist; the folder of its spec tables."""
    out = check_folder
    command = ["signoff", "sim", str(Path(config).relative_to(root)), *bench_names, "--schematic",
               "--samples", str(samples), "-D", f"netlist={cells.relative(netlist_path, root)}",
               "--out", cells.relative(out, root), "-j", str(cores)]
    if corner:
        command += ["--corner", corner]
    say(" ".join(command))
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.txt").write_text(done.stdout + done.stderr)
    if not (Path(out) / "spec" / "table.md").is_file():
        raise SizeError(f"signoff sim on {netlist_path} wrote no table (exit {done.returncode}): "
                        f"{(done.stdout + done.stderr).strip()[-600:]}")
    return Path(out) / "spec"


def lock_words(cell, pdk, root):
    """{about: row} of the locked rows, the words by which signoff names them in its table."""
    return {about: name for name, (_, _, about) in agree.limits(pdk, root, cell).items()}


def binding_rows(spec):
    return [target.row for target in spec.targets if target.kind == "corner" and not target.stretch]


def rows_not_met(check, spec):
    """Rows that signoff did not report as met, of those that bind at the corners."""
    return [row for row in binding_rows(spec) if not check.status.get(row, "not reported").startswith("met")]


def seen_errors(check, spec):
    """{(row, corner): share} by which the equations were on the unsafe side of ngspice."""
    found = {}
    for target in spec.targets:
        if target.kind != "corner":
            continue
        for corner in target.corners:
            simulated = check.values.get(target.row, {}).get(corner)
            if simulated is None or not simulated:
                continue
            predicted = check.trial.figures[corner][target.name]
            share = (predicted - simulated) / abs(simulated)
            found[(target.row, corner)] = share if target.bound == "min" else -share
    return found


def retarget(guards, checks, spec):
    """Move each guard that an error seen in ngspice passed by that error; the (row, corner, error) of each move."""
    moved = []
    for check in checks:
        for place, share in seen_errors(check, spec).items():
            if share > guards[place]:
                guards[place] += share
                moved.append((*place, share))
    return moved


def sigma_step(check, target):
    """How far a sampled row's sigma target rises after its 40 samples fell short: the equations' excess over
    ngspice, and at least a quarter sigma, so that the next round asks for more."""
    stats = check.sampled.get(target.row)
    if not stats:
        return 1.0
    return max(ratio(check.trial.sampled[target.name]) - ratio(stats), 0.25)


def ratio(stats):
    return stats["3sigma"] / stats["sigma"] if stats["sigma"] > 0 else math.inf


def agreement_lines(spec, check):
    """Predicted against simulated figures of a candidate checked in ngspice."""
    lines = [f"{'row':<16} {'corner':<7} {'predicted':>10} {'simulated':>10} {'error':>7}"]
    for target in spec.targets:
        if target.kind != "corner":
            continue
        for corner in target.corners:
            if corner not in check.values.get(target.row, {}):
                continue
            guess, value = check.trial.figures[corner][target.name], check.values[target.row][corner]
            lines.append(f"{target.row:<16} {corner:<7} {guess:>10.3f} {value:>10.3f} "
                         f"{100 * agree.error(guess, value):>6.1f}%")
    if check.sampled and check.trial.sampled:
        lines += ["", f"{'row':<10} {'source':<10} {'mean':>9} {'sigma':>9} {'mean-3s':>9} {'sigmas':>7}"]
        for target in spec.targets:
            if target.kind != "statistic" or target.row not in check.sampled:
                continue
            for source, stats in (("equations", check.trial.sampled[target.name]), ("ngspice", check.sampled[target.row])):
                lines.append(f"{target.row:<10} {source:<10} {stats['mean']:>9.2f} {stats['sigma']:>9.2f} "
                             f"{stats['3sigma']:>9.2f} {ratio(stats):>7.2f}")
    return lines

"""Margins of a cell at the corners and over mismatch"""

import json
import math
import re
import subprocess
import threading
import time
from pathlib import Path

from . import agree, cells, spice
from .errors import InputError
from .kits import kit as find_kit

CORNERS = agree.CORNERS
BENCHES = ("hold", "read", "write", "standby")

# Figures of the margins table: bench, printed name, row of values.csv, bound, unit and words
FIGURES = {
    "hsnm": ("hold", "hsnm_mv", "hsnm", "min", "mV", "hold static noise margin"),
    "rsnm": ("read", "rsnm_mv", "rsnm", "min", "mV", "read static noise margin"),
    "wm": ("write", "wm_mv", "wm", "min", "mV", "write margin"),
    "power0": ("standby", "power0_pw", None, "max", "pW", "standby power holding 0"),
    "power1": ("standby", "power1_pw", None, "max", "pW", "standby power holding 1"),
    "iread": ("read", "iread_ua", "iread", "min", "uA", "read current"),
}

# Figures that the Monte Carlo samples give, from the benches that carry the sampled rows
SAMPLED = ("hsnm", "wm")
SAMPLE_FOLDER = re.compile(r"tt_sample_(\d+)")

# Agreement of the statistics with the 3-sigma band that signoff prints, in its unit
BAND = 0.01


class MarginsError(InputError):
    """A margins run that can't give every figure."""


def worst_two(values, bound):
    """The two worst (corner, value) pairs: the least for a figure bounded below, the greatest for one bounded
    above, ties in the order of the corners."""
    if bound not in ("min", "max"):
        raise MarginsError(f"bound {bound!r}: a figure is bounded by min or max")
    if len(values) < 2:
        raise MarginsError(f"two worst corners need two values, not {len(values)}")
    order = {corner: place for place, corner in enumerate(CORNERS)}
    sign = 1 if bound == "min" else -1
    ranked = sorted(values.items(), key=lambda item: (sign * item[1], order.get(item[0], len(order))))
    return ranked[:2]


def statistics(samples, bound="min"):
    """Mean, sigma, mean less three and four sigma, and the worst sample of {number: value}."""
    if len(samples) < 2:
        raise MarginsError(f"statistics need at least 2 samples, not {len(samples)}")
    values = list(samples.values())
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    pick = min if bound == "min" else max
    number = pick(sorted(samples), key=lambda key: samples[key])
    return {"samples": len(values), "mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma,
            "4sigma": mean - 4 * sigma, "worst": samples[number], "worst_sample": number}


def run_logs(folder):
    """Every 'name = number' of a run's ngspice and post-script logs; an error where the run left no log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MarginsError(f"{folder}: the run left no log")
    found = spice.figures(log.read_text(errors="replace"))
    post = Path(folder) / "post.log"
    if post.is_file():
        found |= spice.figures(post.read_text(errors="replace"))
    return found


def read_values(path):
    """{row: {corner: value}} and {row: (mean, sigma)} of a values.csv, or a MarginsError."""
    try:
        return agree.read_values(path)
    except agree.AgreementError as error:
        raise MarginsError(str(error)) from None


def corner_figures(spec, corners=CORNERS):
    """{figure: {corner: value}} of a signoff sim run of every bench at the corners, from its values.csv and,
    for the standby power, from the standby runs' logs."""
    values, _ = read_values(Path(spec) / "values.csv")
    found = {}
    for name, (bench, printed, row, *_) in FIGURES.items():
        found[name] = {}
        for corner in corners:
            if row is None:
                value = run_logs(Path(spec) / bench / corner).get(printed)
            else:
                value = values.get(row, {}).get(corner)
            if value is None:
                raise MarginsError(f"{spec}: no {printed} at {corner}; the {bench} run at {corner} failed or printed "
                                   "no such figure")
            found[name][corner] = value
    return found


def sample_figures(spec, count):
    """{figure: {sample number: value}} of the sampled figures of a signoff sim run with samples at tt."""
    found = {}
    for name in SAMPLED:
        bench, printed = FIGURES[name][:2]
        folders = sorted((int(match[1]), path) for path in (Path(spec) / bench).glob("tt_sample_*")
                         if (match := SAMPLE_FOLDER.fullmatch(path.name)))
        if len(folders) != count:
            raise MarginsError(f"{spec / bench}: {len(folders)} sample runs, where {count} were asked for")
        found[name] = {}
        for number, folder in folders:
            value = run_logs(folder).get(printed)
            if value is None:
                raise MarginsError(f"{folder}: sample {number} printed no {printed}; its run failed")
            found[name][number] = value
    return found


def check_band(stats, spec):
    """Hold the statistics to the 3-sigma band that signoff wrote in values.csv for the same samples."""
    _, bands = read_values(Path(spec) / "values.csv")
    for name in SAMPLED:
        row = f"{FIGURES[name][2]}_mc"
        if row not in bands:
            raise MarginsError(f"{spec / 'values.csv'}: no 3-sigma band of {row}")
        mean, sigma = bands[row]
        ours = stats[name]
        if abs(mean - ours["mean"]) > BAND or abs(sigma - ours["sigma"]) > BAND:
            raise MarginsError(f"{spec / 'values.csv'}: {row} gives mean {mean:.3f} and sigma {sigma:.3f}, the "
                               f"sample logs {ours['mean']:.3f} and {ours['sigma']:.3f}")


def simulate(config, benches, out, corners, samples, seed, extracted, cores, root, say):
    """One signoff sim run; its spec folder. Missed rows are no failure here, a run that printed nothing is."""
    command = ["signoff", "sim", str(Path(config).relative_to(root)), *benches, "--corner", ",".join(corners),
               "--samples", str(samples), "--out", str(out), "-j", str(cores)]
    if samples:
        command += ["--seed", str(seed)]
    if not extracted:
        command.append("--schematic")
    say(" ".join(command))
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise MarginsError("signoff is not on PATH") from None

    # Count the finished sample runs while signoff sim works, since it prints them only at its end
    lines, done = [], threading.Event()
    if samples:
        watcher = threading.Thread(target=_count, args=(Path(out) / "spec", benches, samples, done, say), daemon=True)
        watcher.start()
    for line in process.stdout:
        lines.append(line.rstrip("\n"))
        if re.match(r"^(hold|read|write|standby) ", line):
            say(f"  {line.rstrip()}")
    status = process.wait()
    done.set()
    spec = Path(out) / "spec"
    if status not in (0, 1) or not (spec / "values.csv").is_file():
        raise MarginsError(f"signoff sim failed (exit {status}): " + " ".join(lines[-5:])[-600:])
    return spec


def _count(spec, benches, samples, done, say):
    """Say how many sample runs have finished, each time another tenth of them has."""
    total, said = samples * len(benches), 0
    while not done.wait(2.0):
        finished = sum(1 for bench in benches for log in (spec / bench).glob("tt_sample_*/run.log"))
        if finished * 10 // total > said * 10 // total:
            say(f"  {finished} of {total} sample runs finished")
            said = finished


def run(cell, pdk, draws=40, seed=1, extracted=False, cores=None, root=cells.ROOT, say=None, plots=False,
        out=None, beside=False):
    """Every figure at the corners and over the samples; the path of the JSON file, written whole."""
    say = say or (lambda text: print(text, flush=True))
    kit = find_kit(pdk)
    cells.description(cell, root)
    if draws < 0 or draws == 1:
        raise MarginsError(f"--mc {draws}: give 0 for no samples, or 2 or more")
    if seed < 1:
        raise MarginsError(f"--seed {seed}: a seed is a whole number from 1")
    config = cells.configuration(cell, pdk, root)
    layouts = [entry.get("layout", "") for entry in cells.read_toml(config).get("cell", []) if entry.get("name") == cell]
    if extracted and not any(layouts):
        raise MarginsError(f"--extracted: {config.relative_to(root)} names no layout of {cell}, so nothing can be "
                           "extracted on this kit")
    cores = cores or 1
    ci = {}
    if beside:
        if extracted or not draws:
            raise MarginsError("--beside-ci compares the samples of the schematic with those of CI, so it needs --mc "
                               "and no --extracted")
        ci = ci_statistics(cell, pdk, root)
    began = time.monotonic()
    view = "extracted" if extracted else "schematic"
    folder = Path(root) / "build" / pdk / "margins" / f"{cell}_{view}"
    say(f"scavolt margins {cell} on {pdk}, {view}: every bench at the five corners"
        + (f", then {draws} samples at tt (seed {seed})" if draws else ""))

    # Every bench at every corner
    spec = simulate(config, BENCHES, folder / "corners", CORNERS, 0, seed, extracted, cores, root, say)
    corners = corner_figures(spec)

    # The samples at tt
    sampled, stats = {}, {}
    if draws:
        spec = simulate(config, ("hold", "write"), folder / "samples", ("tt",), draws, seed, extracted, cores, root, say)
        sampled = sample_figures(spec, draws)
        stats = {name: statistics(values, FIGURES[name][3]) for name, values in sampled.items()}
        check_band(stats, spec)

    result = {"cell": cell, "pdk": pdk, "kit": kit.signoff, "netlist": view, "vdd": 0.9, "temp": 27,
              "command": f"scavolt margins {cells.spelled(cell)} --pdk {pdk} --mc {draws} --seed {seed}"
                         + (" --extracted" if extracted else "") + (" --plots" if plots else "")
                         + (" --beside-ci" if beside else "") + (f" --out {out}" if out else ""),
              "figures": {name: {"unit": FIGURES[name][4], "bound": FIGURES[name][3], "about": FIGURES[name][5],
                                 "corners": corners[name],
                                 "worst": [list(pair) for pair in worst_two(corners[name], FIGURES[name][3])]}
                          for name in FIGURES},
              "samples": {"count": draws, "seed": seed,
                          "statistics": stats,
                          "values": {name: {str(number): value for number, value in values.items()}
                                     for name, values in sampled.items()}},
              "ci": ci}
    for line in table(result):
        say(line)
    target = Path(out) if out else Path(root) / "build" / pdk / "margins" / (
        f"{cell}.json" if not extracted else f"{cell}_extracted.json")
    written = write(target, result)
    if plots and stats:
        from . import histogram

        for name in SAMPLED:
            path = target.with_name(f"{target.stem}_{name}.png")
            histogram.draw(sampled[name], stats[name], f"{cells.description(cell, root)['title']} on {pdk}, "
                           f"{FIGURES[name][5]}, {draws} samples at tt", FIGURES[name][4], path)
            say(f"wrote {cells.relative(path, root)}")
    say(f"wrote {cells.relative(written, root)} in {time.monotonic() - began:.0f} s")
    return written


def ci_statistics(cell, pdk, root=cells.ROOT):
    """Mean and sigma of the sampled rows in the last schematic run of make schematic, as CI makes it."""
    path = agree.default_run(pdk, root, cell) / "values.csv"
    _, bands = read_values(path)
    found = {}
    for name in SAMPLED:
        row = f"{FIGURES[name][2]}_mc"
        if row not in bands:
            raise MarginsError(f"{path}: no samples of {row}; CI's schematic run of this cell has none")
        mean, sigma = bands[row]
        found[name] = {"mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma, "4sigma": mean - 4 * sigma}
    return found


def table(result):
    """The margins table as text lines."""
    lines = ["", f"{'figure':<8} {'unit':<4} {'tt':>10}   {'worst':<18} {'second':<18}"]
    for name, entry in result["figures"].items():
        worst = [f"{value:.4g} ({corner})" for corner, value in entry["worst"]]
        lines.append(f"{name:<8} {entry['unit']:<4} {entry['corners']['tt']:>10.4g}   {worst[0]:<18} {worst[1]:<18}")
    stats = result["samples"]["statistics"]
    if stats:
        lines += ["", f"{result['samples']['count']} samples at tt, seed {result['samples']['seed']}",
                  f"{'figure':<8} {'unit':<4} {'mean':>9} {'sigma':>8} {'mean-3s':>9} {'mean-4s':>9} {'worst':>9}  sample"]
        for name, entry in stats.items():
            lines.append(f"{name:<8} {FIGURES[name][4]:<4} {entry['mean']:>9.2f} {entry['sigma']:>8.2f} "
                         f"{entry['3sigma']:>9.2f} {entry['4sigma']:>9.2f} {entry['worst']:>9.2f}  {entry['worst_sample']}")
            if name in result.get("ci", {}):
                ci = result["ci"][name]
                lines.append(f"{'  CI, 40':<13} {ci['mean']:>9.2f} {ci['sigma']:>8.2f} {ci['3sigma']:>9.2f} "
                             f"{ci['4sigma']:>9.2f}")
    return lines


def write(path, result):
    """The JSON file, whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".new")
    spare.write_text(json.dumps(result, indent=1) + "\n")
    json.loads(spare.read_text())
    spare.replace(path)
    return path

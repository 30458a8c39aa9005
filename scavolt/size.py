"""Bitcell sizing: equations first, an Optuna search, ngspice last"""

import concurrent.futures
import dataclasses
import math
import os
import subprocess
import time
import warnings
from pathlib import Path

from . import agree, cells, evaluate, fit, netlist
from .errors import InputError
from .kits import KITS, kit as find_kit

SPEC = Path("spec") / "bitcell.toml"
CELLS = ("p10t",)
CORNERS = agree.CORNERS
UNMEASURED = 0.15
PREDICTED = ("hsnm_mv", "rsnm_mv", "wm_mv", "leak0_pa", "leak1_pa", "iread_ua")
SAMPLED = ("hsnm_mv", "wm_mv")
SEARCH = {"seed": int, "trials": int, "batch": int, "startup": int, "draws": int, "draw_seed": int, "candidates": int,
          "retries": int, "start_step": float, "start_steps": int}
TARGET_KEYS = ("row", "figure", "min", "max", "corners", "stretch", "samples", "statistic", "sigmas")
MOST_RETRIES = 3


class SizeError(InputError):
    """A sizing request or a run that can't go on."""


@dataclasses.dataclass(frozen=True)
class Target:
    """One row of the sizer's specification."""

    row: str
    figure: str
    bound: str
    limit: float
    corners: tuple
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    sigmas: float = 0.0
    listed_corners: tuple = None

    @property
    def name(self):
        return self.figure.split(".", 1)[1]

    @property
    def kind(self):
        if self.statistic:
            return "statistic"
        if self.name == "area_um2":
            return "area"
        return "corner" if self.name in PREDICTED else "unpredicted"


@dataclasses.dataclass
class Spec:
    """spec/bitcell.toml for one cell and kit."""

    path: Path
    vdd: float
    temp: float
    search: dict
    targets: list
    errors: dict
    space: dict
    grid: float

    def guarded(self):
        """Guard of each (row, corner) and sigmas of each sampled row, as the first round starts."""
        guards = {}
        for target in self.targets:
            for corner in target.corners or ("",):
                guards[(target.row, corner)] = self.errors.get((target.row, corner), UNMEASURED)
        sigmas = {target.row: target.sigmas for target in self.targets if target.kind == "statistic"}
        return guards, sigmas


def on_grid(spec, value):
    """A length in um rounded to the kit's grid."""
    return round(round(value / spec.grid) * spec.grid, 6)


def goal(target, guard):
    """The limit moved by its guard band in the strict direction."""
    scale = abs(target.limit)
    return target.limit + scale * guard if target.bound == "min" else target.limit - scale * guard


def _fail(path, where, text):
    raise SizeError(f"{path}: {where}: {text}")


def _number(path, where, value, low=None, high=None, whole=False):
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value):
        _fail(path, where, f"expected {'a whole number' if whole else 'a number'}, not {value!r}")
    if (low is not None and value < low) or (high is not None and value > high):
        _fail(path, where, f"{value!r} is outside {low} to {high}")
    return value


def _range(path, where, value, low, high, grid):
    """A fixed value or a [least, greatest] pair in um, on the grid and within low to high."""
    pair = value if isinstance(value, list) else [value, value]
    if len(pair) != 2:
        _fail(path, where, f"expected a number or a pair [least, greatest], not {value!r}")
    least, greatest = (_number(path, where, item) for item in pair)
    if least > greatest:
        _fail(path, where, f"least {least:g} is above greatest {greatest:g}")
    if least < low - 1e-9 or greatest > high + 1e-9:
        _fail(path, where, f"{value!r} must lie within {low:g} to {high:g} um")
    for item in (least, greatest):
        if abs(item / grid - round(item / grid)) > 1e-6:
            _fail(path, where, f"{item:g} um is off the kit's {grid * 1000:g} nm grid")
    return float(least), float(greatest)


def load(cell, pdk, path=None, root=cells.ROOT):
    """Read and check spec/bitcell.toml for a cell and kit, against the locked limits."""
    from .layout import KITS as DRAWN

    path = Path(path or Path(root) / SPEC)
    table = cells.read_toml(path)
    known = {"vdd", "temp", "search", "target", "error", "space"}
    if extra := sorted(set(table) - known):
        _fail(path, extra[0], f"unknown key; expected {', '.join(sorted(known))}")
    for key in known:
        if key not in table:
            _fail(path, key, "missing")
    vdd = _number(path, "vdd", table["vdd"], 0.1, 5)
    temp = _number(path, "temp", table["temp"], -55, 150)

    # Search counts
    search = table["search"]
    if not isinstance(search, dict):
        _fail(path, "search", "expected a table")
    if extra := sorted(set(search) - set(SEARCH)):
        _fail(path, f"search.{extra[0]}", "unknown key")
    for key, kind in SEARCH.items():
        if key not in search:
            _fail(path, f"search.{key}", "missing")
        low = {"trials": 1, "batch": 1, "startup": 1, "draws": 2, "candidates": 1, "retries": 0, "start_steps": 0}.get(key)
        high = MOST_RETRIES if key == "retries" else None
        _number(path, f"search.{key}", search[key], low, high, whole=kind is int)
    if not search["start_step"] > 0:
        _fail(path, "search.start_step", "must be above 0")

    # Targets
    entries = table["target"]
    if not isinstance(entries, list) or not entries:
        _fail(path, "target", "expected [[target]] tables")
    targets, seen = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"target {number}"
        if not isinstance(entry, dict):
            _fail(path, where, "expected a table")
        if extra := sorted(set(entry) - set(TARGET_KEYS)):
            _fail(path, f"{where}.{extra[0]}", "unknown key")
        row = entry.get("row")
        if not isinstance(row, str) or not row:
            _fail(path, f"{where}.row", "missing or not a name")
        where = f"target {row}"
        if row in seen:
            _fail(path, where, "given twice")
        seen.add(row)
        figure = entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            _fail(path, f"{where}.figure", f"expected BENCH.FIGURE, not {figure!r}")
        if ("min" in entry) == ("max" in entry):
            _fail(path, where, "needs exactly one of min and max")
        bound = "min" if "min" in entry else "max"
        limit = float(_number(path, f"{where}.{bound}", entry[bound]))
        listed = entry.get("corners")
        if listed is not None and (not isinstance(listed, list) or not listed
                                   or any(corner not in CORNERS for corner in listed)):
            _fail(path, f"{where}.corners", f"expected a list of {', '.join(CORNERS)}, not {listed!r}")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            _fail(path, f"{where}.stretch", f"expected true or false, not {stretch!r}")
        statistic = entry.get("statistic", "")
        if statistic not in ("", "3sigma"):
            _fail(path, f"{where}.statistic", f"expected 3sigma, not {statistic!r}")
        samples = _number(path, f"{where}.samples", entry.get("samples", 0), 0, None, whole=True)
        sigmas = float(_number(path, f"{where}.sigmas", entry.get("sigmas", 0.0), 0, None))
        if statistic and ("sigmas" not in entry or not samples):
            _fail(path, where, "a 3sigma target needs samples and sigmas")
        if not statistic and ("sigmas" in entry or samples):
            _fail(path, where, "samples and sigmas belong to a 3sigma target only")
        corners = tuple(listed) if listed else (() if figure.endswith(".area_um2") else CORNERS)
        targets.append(Target(row, figure, bound, limit, corners, stretch, samples, statistic, sigmas,
                              tuple(listed) if listed else None))
    check_lock(path, targets, vdd, temp, cell, pdk, root)

    # Measured errors of the equations
    errors = table["error"]
    if not isinstance(errors, dict):
        _fail(path, "error", "expected tables of kits")
    rows = {target.row: target for target in targets}
    found = {}
    for kit_name, kit_table in errors.items():
        if kit_name not in KITS:
            _fail(path, f"error.{kit_name}", f"unknown kit; expected one of {', '.join(KITS)}")
        if not isinstance(kit_table, dict):
            _fail(path, f"error.{kit_name}", "expected a table of rows")
        for row, value in kit_table.items():
            where = f"error.{kit_name}.{row}"
            if row not in rows:
                _fail(path, where, "no target of that row")
            places = value if isinstance(value, dict) else {corner: value for corner in rows[row].corners or ("",)}
            for corner, share in places.items():
                if rows[row].corners and corner not in rows[row].corners:
                    _fail(path, f"{where}.{corner}", f"row {row} is not judged at {corner}")
                share = float(_number(path, f"{where}.{corner}", share, 0, 0.99))
                if kit_name == pdk:
                    found[(row, corner if rows[row].corners else "")] = share

    # Search space
    if pdk not in DRAWN:
        raise SizeError(f"{path}: no layout generator for {pdk}, so the sizer can't compute the area there")
    grid = DRAWN[pdk][0].grid / 1000
    space = table["space"]
    entry = space.get(cell, {}).get(pdk) if isinstance(space, dict) and isinstance(space.get(cell), dict) else None
    if not isinstance(entry, dict):
        _fail(path, f"space.{cell}.{pdk}", "missing; the search space of the cell on the kit")
    kit = find_kit(pdk)
    fits = fit.load(fit.committed(pdk, "tt", root))
    devices = {}
    kinds = {device.name: device.kind for device in evaluate.devices(cell, pdk, root)}
    if sorted(entry) != sorted(kinds):
        _fail(path, f"space.{cell}.{pdk}", f"expected the devices {', '.join(kinds)}, found {', '.join(entry)}")
    for device, sizes in entry.items():
        where = f"space.{cell}.{pdk}.{device}"
        if not isinstance(sizes, dict) or sorted(sizes) != ["l", "w"]:
            _fail(path, where, "expected w and l")
        table_ = fits["devices"][kinds[device]]["parameters"]
        devices[device] = (_range(path, f"{where}.w", sizes["w"], kit.min_width_um, max(table_["widths"]), grid),
                           _range(path, f"{where}.l", sizes["l"], kit.min_length_um, max(table_["lengths"]), grid))
    return Spec(path, float(vdd), float(temp), dict(search), targets, found, devices, grid)


def check_lock(path, targets, vdd, temp, cell, pdk, root):
    """Hold every target to a locked row, with its corners and flags, and at least as strict as its limit."""
    where, lock = cells.locked(cell, pdk, root)
    rows = {target.row: target for target in targets}
    for corner in lock.get("corner", []):
        if corner.get("vdd") != vdd or corner.get("temp") != temp:
            _fail(path, "vdd", f"{vdd:g} V and {temp:g} C differ from corner {corner.get('name')} of {where}: "
                  f"{corner.get('vdd')} V and {corner.get('temp')} C")
    locked = {row["name"]: row for row in lock.get("spec", [])}
    for name, row in locked.items():
        if name not in rows:
            _fail(path, "target", f"no target for the locked row {name} of {where}")
        target = rows[name]
        bound = "min" if "min" in row else "max"
        checks = (("figure", target.figure, row.get("figure")), ("bound", target.bound, bound),
                  ("corners", target.listed_corners, tuple(row["corners"]) if "corners" in row else None),
                  ("stretch", target.stretch, bool(row.get("stretch", False))),
                  ("samples", target.samples, row.get("samples", 0)),
                  ("statistic", target.statistic, row.get("statistic", "")))
        for key, mine, theirs in checks:
            if mine != theirs:
                _fail(path, f"target {name}.{key}", f"{mine!r} differs from the locked row's {theirs!r} in {where}")
        if (target.limit < row[bound]) if bound == "min" else (target.limit > row[bound]):
            _fail(path, f"target {name}.{bound}", f"{target.limit:g} is looser than the locked limit, "
                  f"{'at least' if bound == 'min' else 'at most'} {row[bound]:g}, of {where}")
    if extra := sorted(set(rows) - set(locked)):
        _fail(path, f"target {extra[0]}", f"no such row in {where}")


# Trials

@dataclasses.dataclass
class Trial:
    """One size and what the equations say of it."""

    number: int
    sizes: dict
    area: float
    figures: dict
    sampled: dict
    violation: float = 0.0
    shortfall: float = 0.0
    margin: float = 0.0
    misses: list = dataclasses.field(default_factory=list)
    stretch_misses: list = dataclasses.field(default_factory=list)
    worst: dict = dataclasses.field(default_factory=dict)
    note: str = ""

    @property
    def met(self):
        return self.violation == 0 and not self.note

    def rank(self):
        """Trials that meet every binding target first, by area, and at equal area by the least margin."""
        return (not self.met, round(self.violation, 9), round(self.area, 6), -round(self.margin, 9), self.number)


def key(sizes):
    return tuple(sorted((device, round(w, 6), round(l, 6)) for device, (w, l) in sizes.items()))


def _discounted(bound, value, guard):
    """A value as the equations' error could leave it, so that its limit holds where the guarded target does."""
    return value / (1 + guard) if bound == "min" else value / (1 - guard)


def _short(bound, value, limit, scale):
    gap = (limit - value) if bound == "min" else (value - limit)
    return max(gap, 0.0) / scale


def assess(spec, trial, guards, sigmas):
    """Judge a trial against the guarded targets: binding misses, stretch misses and their sums."""
    trial.violation, trial.shortfall, trial.misses, trial.stretch_misses, trial.worst = 0.0, 0.0, [], [], {}
    margins = []
    for target in spec.targets:
        scale = abs(target.limit) or 1.0
        if target.kind == "corner":
            if any(corner not in trial.figures for corner in target.corners):
                continue
            values = {corner: trial.figures[corner][target.name] for corner in target.corners}
            guarded = {corner: _discounted(target.bound, value, guards[(target.row, corner)])
                       for corner, value in values.items()}
            corner, seen = agree.worst(guarded, target.bound)
            raw, need = values[corner], goal(target, guards[(target.row, corner)])
            gap = _short(target.bound, seen, target.limit, scale)
            margins.append((seen - target.limit) / scale if target.bound == "min" else (target.limit - seen) / scale)
        elif target.kind == "statistic":
            if trial.sampled is None:
                continue
            stats = trial.sampled[target.name]
            corner, raw = "tt", stats["3sigma"]
            need = target.limit + sigmas[target.row] * stats["sigma"]
            gap = _short(target.bound, raw, need, max(stats["sigma"], 1e-9))
        elif target.kind == "area":
            corner, raw, need = "", trial.area, goal(target, guards[(target.row, "")])
            gap = _short(target.bound, raw, need, scale)
        else:
            continue
        trial.worst[target.row] = (corner, raw, need)
        if gap > 0:
            (trial.stretch_misses if target.stretch else trial.misses).append((target.row, corner, raw, need))
            if target.stretch:
                trial.shortfall += gap
            else:
                trial.violation += gap
    if trial.note:
        trial.violation += 1.0
    trial.margin = min(margins) if margins else 0.0
    return trial


def corner_goals(spec, guards):
    """(figure, bound, corner, limit, guard) of each binding corner target, for a worker to judge before its draws."""
    return [(target.name, target.bound, corner, target.limit, guards[(target.row, corner)])
            for target in spec.targets if target.kind == "corner" and not target.stretch for corner in target.corners]


def _work(pdk, sizes, figures, goals, draws, seed, sample, root, cell="p10t"):
    """Figures at each corner and, where every binding corner goal holds as assess() judges it, the equations'
    Monte Carlo."""
    if figures is None:
        figures = {corner: {name: float(value) for name, value in evaluate.figures(pdk, corner, sizes, root, cell).items()}
                   for corner in CORNERS}
    holds = all(not _short(bound, _discounted(bound, figures[corner][name], guard), limit, 1.0)
                for name, bound, corner, limit, guard in goals)
    sampled = None
    if sample and holds:
        draw = evaluate.monte_carlo(pdk, draws=draws, seed=seed, sizes=sizes, root=root, cell=cell)
        sampled = {name: evaluate.statistics(draw[name]) for name in SAMPLED}
    return figures, sampled


class Evaluator:
    """Trials on the equations, shared over a pool of workers, each size evaluated once."""

    def __init__(self, spec, pdk, cell, pool, root, say):
        from . import layout

        self.spec, self.pdk, self.cell, self.pool, self.root, self.say = spec, pdk, cell, pool, root, say
        self.rules, self.layers = layout.KITS[pdk]
        self.generator = layout.GENERATORS[cell]
        self.cache, self.count = {}, 0
        self.sample = any(target.kind == "statistic" for target in spec.targets)

    def area(self, sizes):
        try:
            return self.generator.draw(sizes, self.rules, self.layers)[1], ""
        except (ValueError, InputError) as error:
            return math.inf, f"the layout generator refuses these sizes: {error}"

    def run(self, batch, guards, sigmas, numbers=None):
        """Trials of a list of sizes, in order, numbered as given or 0."""
        goals = corner_goals(self.spec, guards)
        search = self.spec.search
        jobs = []
        for sizes in batch:
            known = self.cache.get(key(sizes))
            if known and (known[1] is not None or not self.sample):
                jobs.append(None)
                continue
            jobs.append(self.pool.submit(_work, self.pdk, sizes, known[0] if known else None, goals,
                                         search["draws"], search["draw_seed"], self.sample, self.root, self.cell))
        trials = []
        for sizes, job, number in zip(batch, jobs, numbers or [0] * len(batch)):
            if job is not None:
                figures, sampled = job.result()
                previous = self.cache.get(key(sizes))
                if sampled is None and previous:
                    sampled = previous[1]
                self.cache[key(sizes)] = (figures, sampled)
            figures, sampled = self.cache[key(sizes)]
            area, note = self.area(sizes)
            self.count += 1
            trials.append(assess(self.spec, Trial(number, dict(sizes), area, figures, sampled, note=note),
                                 guards, sigmas))
        return trials


def describe(trial):
    """One line on a trial's area and misses."""
    area = f"{trial.area:.3f} um2" if math.isfinite(trial.area) else "no area"
    if trial.note:
        return f"{area}, {trial.note}"
    if trial.misses:
        words = ", ".join(f"{row}{' at ' + corner if corner else ''} {value:.4g} against {need:.4g}"
                          for row, corner, value, need in trial.misses)
        return f"{area}, misses {words}"
    stretch = f", stretch missed: {', '.join(row for row, *_ in trial.stretch_misses)}" if trial.stretch_misses else ""
    return f"{area}, meets every binding target, least margin {100 * trial.margin:+.1f} %{stretch}"


def start(evaluator, guards, sigmas):
    """Starting size: every device at its least size, widened one step at a time where the equations ask.

    Once every binding target holds, a device is still widened where that costs no area and raises the least
    margin, because the layout often leaves room in a strip that another row sets."""
    spec = evaluator.spec
    sizes = {device: (w[0], l[0]) for device, (w, l) in spec.space.items()}
    current = evaluator.run([sizes], guards, sigmas)[0]
    evaluator.say(f"start: {describe(current)}")
    for step in range(1, spec.search["start_steps"] + 1):
        options = []
        for device, ((_, widest), _) in spec.space.items():
            w, l = sizes[device]
            if w < widest:
                wider = on_grid(spec, min(w + spec.search["start_step"], widest))
                options.append((device, dict(sizes, **{device: (wider, l)})))
        found = evaluator.run([option for _, option in options], guards, sigmas)

        # Buy the most missing margin for the area, or the most margin for no area
        def worth(pair):
            _, trial = pair
            if not current.met:
                gain = current.violation - trial.violation
                return gain / max(trial.area - current.area, 0.01) if gain > 0 else -math.inf
            free = trial.met and round(trial.area, 6) <= round(current.area, 6)
            return trial.margin - current.margin if free and trial.margin > current.margin else -math.inf

        if not options or max(worth(pair) for pair in zip(options, found)) == -math.inf:
            if not current.met:
                evaluator.say("start: no single device narrows the misses; the search takes over")
            break
        (device, sizes), current = max(zip(options, found), key=worth)
        evaluator.say(f"start, step {step}: {device} to {sizes[device][0]:g} um, {describe(current)}")
    return sizes


def search(evaluator, guards, sigmas, queued, round_number):
    """Optuna's TPE search of the space, the queued sizes first; every trial, ranked."""
    import optuna

    spec, counts = evaluator.spec, evaluator.spec.search
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    sampler = optuna.samplers.TPESampler(seed=counts["seed"], n_startup_trials=counts["startup"], multivariate=True,
                                         constant_liar=True)
    study = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    for sizes in queued:
        study.enqueue_trial(parameters(spec, sizes))
    trials, done = [], 0
    while done < counts["trials"]:
        asked = [study.ask() for _ in range(min(counts["batch"], counts["trials"] - done))]
        batch = [suggest(spec, trial) for trial in asked]
        numbers = range(done + 1, done + len(batch) + 1)
        for trial, result in zip(asked, evaluator.run(batch, guards, sigmas, numbers)):
            done += 1
            area = result.area if math.isfinite(result.area) else 1e3
            trial.set_constraint("violation", result.violation)
            study.tell(trial, [area, -result.margin])
            trials.append(result)
            evaluator.say(f"round {round_number}, trial {done}/{counts['trials']}: {describe(result)}")
    return sorted(trials, key=Trial.rank)


def parameters(spec, sizes):
    """Optuna parameters of a size, for the sizes that the space lets vary."""
    found = {}
    for device, ((w_low, w_high), (l_low, l_high)) in spec.space.items():
        if w_high > w_low:
            found[f"{device}.w"] = sizes[device][0]
        if l_high > l_low:
            found[f"{device}.l"] = sizes[device][1]
    return found


def suggest(spec, trial):
    """A size from an Optuna trial, on the kit's grid."""
    sizes = {}
    for device, ranges in spec.space.items():
        chosen = []
        for side, (low, high) in zip("wl", ranges):
            value = trial.suggest_float(f"{device}.{side}", low, high, step=spec.grid) if high > low else low
            chosen.append(on_grid(spec, value))
        sizes[device] = tuple(chosen)
    return sizes


# Verification in ngspice through signoff sim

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
               "--samples", str(samples), "-D", f"netlist={_relative(netlist_path, root)}",
               "--out", _relative(out, root), "-j", str(cores)]
    if corner:
        command += ["--corner", corner]
    say(" ".join(command))
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(out).parent / f"{Path(out).name}.txt").write_text(done.stdout + done.stderr)
    if not (Path(out) / "spec" / "table.md").is_file():
        raise SizeError(f"signoff sim on {netlist_path} wrote no table (exit {done.returncode}): "
                        f"{(done.stdout + done.stderr).strip()[-600:]}")
    return Path(out) / "spec"


def _relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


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


# Writing the sizes

def reasons(evaluator, trial, guards, sigmas):
    """A reason for each device's size, from the equations one step either side of the chosen size."""
    spec, least = evaluator.spec, find_kit(evaluator.pdk).min_width_um
    probes, names = [], []
    for device, ((w_low, w_high), _) in spec.space.items():
        w, l = trial.sizes[device]
        if w > w_low:
            probes.append(dict(trial.sizes, **{device: (w_low, l)}))
            names.append((device, "narrower"))
        elif w < w_high:
            wider = on_grid(spec, min(w + spec.search["start_step"], w_high))
            probes.append(dict(trial.sizes, **{device: (wider, l)}))
            names.append((device, "wider"))
    results = dict(zip(names, evaluator.run(probes, guards, sigmas))) if probes else {}
    found = {}
    for device, ((w_low, w_high), _) in spec.space.items():
        w = trial.sizes[device][0]
        floor = f"the kit's minimum width of {w_low:g} um" if abs(w_low - least) < 1e-9 else f"{w_low:g} um"
        if (device, "narrower") in results:
            other = results[(device, "narrower")]
            if other.misses:
                row, corner, value, need = other.misses[0]
                found[device] = (f"widened to {w:g} um by the search, because at {floor} the equations give {row}"
                                 f"{' at ' + corner if corner else ''} {value:.4g} against its guarded target {need:.4g}")
            elif round(other.area, 6) >= round(trial.area, 6):
                row, change = biggest_change(spec, other, trial)
                found[device] = (f"widened to {w:g} um at no cost in area, since the strip's height is set elsewhere"
                                 + (f"; against {floor} this raises the worst {row} by {change:+.1f} %" if row else ""))
            else:
                found[device] = (f"{w:g} um, where the search left it; {floor} would save "
                                 f"{trial.area - other.area:.3f} um2 with every binding target still met")
        elif (device, "wider") in results:
            other = results[(device, "wider")]
            row, change = biggest_change(spec, trial, other)
            found[device] = (f"at {floor}, where every binding target holds; {other.sizes[device][0]:g} um would add "
                             f"{other.area - trial.area:.3f} um2" + (f" and change the worst {row} by {change:+.1f} %" if row else ""))
        else:
            found[device] = f"fixed at {w:g} um by the search space"
    return found


def biggest_change(spec, trial, other):
    """The predicted row whose worst value moves most, in per cent, from one trial to another."""
    best, change = "", 0.0
    for target in spec.targets:
        if target.kind != "corner" or target.row not in trial.worst or target.row not in other.worst:
            continue
        value = trial.worst[target.row][1]
        moved = 100 * (other.worst[target.row][1] - value) / abs(value) if value else 0.0
        if abs(moved) > abs(change):
            best, change = target.row, moved
    return best, change


def write_sizes(path, cell, pdk, spec, trial, why, command, source):
    """The sizes file, whole or not at all."""
    title = {"p10t": "P10T"}.get(cell, cell)
    lines = [f"# {title} sizes on {pdk} at {spec.vdd:g} V, in um",
             f"# Written by {command} from {source} (seed {spec.search['seed']}, {spec.search['trials']} trials),"
             f" area {trial.area:.3f} um2", ""]
    for device in spec.space:
        w, l = trial.sizes[device]
        text = why[device].replace("\\", "\\\\").replace('"', '\\"')
        lines += [f"[{device}]", f"w = {w:g}", f"l = {l:g}", f'why = "{text}"', ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".new")
    spare.write_text("\n".join(lines[:-1]) + "\n")
    try:
        _reread(spare, spec)
    except InputError:
        spare.unlink()
        raise
    spare.replace(path)
    return path


def _reread(path, spec):
    table = cells.read_toml(path)
    for device in spec.space:
        if not isinstance(table.get(device), dict) or not {"w", "l", "why"} <= set(table[device]):
            raise SizeError(f"{path}: [{device}] was not written whole")


# Tables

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


# The sizer

def run(cell, pdk, vdd, spec_path=None, sizes_path=None, out=None, cores=None, root=cells.ROOT, say=None):
    """Size a cell; 0 when a size that passed its ngspice checks was written, 1 when none was found."""
    from . import layout

    say = say or (lambda text: print(text, flush=True))
    began = time.monotonic()
    find_kit(pdk)
    if cell not in CELLS:
        raise SizeError(f"cell {cell!r}: the equations cover {', '.join(CELLS)} only")
    if pdk in layout.LATER or pdk not in layout.KITS:
        raise SizeError(f"--pdk {pdk}: the sizer minimises the area that the kit's layout generator computes, "
                        f"and {pdk} has none yet; signoff/pending lists scavolt:size:{cell}:{pdk}")
    spec = load(cell, pdk, spec_path, root)
    if abs(vdd - spec.vdd) > 1e-9:
        raise SizeError(f"--vdd {vdd:g}: the targets of {spec.path} are at {spec.vdd:g} V")
    config = cells.configuration(cell, pdk, root)
    bench_names = benches(config)
    sizes_path = Path(sizes_path or Path(root) / "cells" / "sizes" / pdk / f"{cell}.toml")
    out = Path(out or Path(root) / "build" / "size" / pdk / cell)
    out.mkdir(parents=True, exist_ok=True)
    cores = cores or len(os.sched_getaffinity(0))
    command = f"scavolt size {cell} --pdk {pdk} --vdd {vdd:g}"
    words = lock_words(cell, pdk, root)
    text = netlist.xschem_netlist(cell, root, out)
    search_counts = spec.search
    say(f"{command}: {search_counts['trials']} trials in batches of {search_counts['batch']}, seed "
        f"{search_counts['seed']}, {search_counts['draws']} draws of the equations, on {cores} cores")
    for target in spec.targets:
        if target.kind == "unpredicted":
            say(f"target {target.row} ({target.figure}) is judged by signoff only; the equations do not predict it")

    guards, sigmas = spec.guarded()
    best_seen, last_checks = None, []
    with concurrent.futures.ProcessPoolExecutor(max_workers=cores) as pool:
        evaluator = Evaluator(spec, pdk, cell, pool, root, say)
        queued = [start(evaluator, guards, sigmas)]
        for round_number in range(1, spec.search["retries"] + 2):
            ranked = search(evaluator, guards, sigmas, queued, round_number)
            best_seen = ranked[0]
            candidates, keys = [], set()
            for trial in ranked:
                if trial.met and key(trial.sizes) not in keys:
                    candidates.append(trial)
                    keys.add(key(trial.sizes))
                if len(candidates) == spec.search["candidates"]:
                    break
            if not candidates:
                say(f"round {round_number}: no trial meets every guarded target on the equations, so ngspice can't help")
                break

            # Check each candidate at the corners
            checks = []
            for number, trial in enumerate(candidates, 1):
                folder = out / f"round{round_number}" / f"candidate{number}"
                folder.mkdir(parents=True, exist_ok=True)
                path = folder / f"{cell}.spice"
                path.write_text(netlist.render(cell, pdk, text, root, sizes=trial.sizes,
                                               source=f"the sizes of scavolt size, round {round_number} trial {trial.number}"))
                say(f"round {round_number}, candidate {number} (trial {trial.number}, {trial.area:.3f} um2): "
                    "signoff sim at the corners")
                where = simulate(folder / "corners", config, path, bench_names, 0, None, cores, root, say)
                values, _ = agree.read_values(where / "values.csv")
                check = Check(trial, folder, read_status(where / "table.md", words), values)
                missed = rows_not_met(check, spec)
                say(f"round {round_number}, candidate {number}: " +
                    ("every corner row met" if not missed else f"missed {', '.join(missed)}"))
                checks.append((check, missed))
            last_checks = [check for check, _ in checks]

            # Draw the samples of the best candidate that meets every corner row
            passing = [check for check, missed in checks if not missed]
            if passing:
                check = passing[0]
                say(f"round {round_number}: signoff sim of {check.folder.name} with the samples at tt")
                where = simulate(check.folder / "samples", config, check.folder / f"{cell}.spice",
                                 [name for name in bench_names if name in ("hold", "write")],
                                 max(target.samples for target in spec.targets), "tt", cores, root, say)
                _, sampled = agree.read_values(where / "values.csv")
                check.sampled = {row: {"mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma}
                                 for row, (mean, sigma) in sampled.items()}
                check.sampled_status = read_status(where / "table.md", words)
                short = []
                for target in spec.targets:
                    if target.kind != "statistic":
                        continue
                    stats = check.sampled.get(target.row)
                    status = check.sampled_status.get(target.row, "not reported")
                    if stats is None or not status.startswith("met") or ratio(stats) < sigmas[target.row]:
                        short.append(target)
                        seen = ratio(stats) if stats else math.nan
                        say(f"round {round_number}: {target.row} is {status}, mean less 3 sigma at {seen:.2f} sigma "
                            f"against {sigmas[target.row]:g}")
                if not short:
                    why = reasons(evaluator, check.trial, guards, sigmas)
                    written = write_sizes(sizes_path, cell, pdk, spec, check.trial, why, command,
                                          _relative(spec.path, root))
                    report(say, spec, check, why, written, round_number, evaluator.count, time.monotonic() - began,
                           out, command)
                    return 0
                for target in short:
                    sigmas[target.row] += sigma_step(check, target)
            else:
                moved = retarget(guards, [check for check, _ in checks], spec)
                if not moved:
                    say(f"round {round_number}: no candidate passed, and every error seen lies within its guard band, "
                        "so another search would find the same candidates")
                    break
                say(f"round {round_number}: the guards move by the errors just seen: " +
                    ", ".join(f"{row} at {corner} by {100 * share:.1f} %" for row, corner, share in moved))
            say(f"round {round_number}: no candidate passed, so the search runs again")
            queued = [trial.sizes for trial in candidates]

    # Report the best candidate and its misses
    say(f"scavolt size: no size of {cell} on {pdk} met every row; nothing was written")
    if best_seen is not None:
        say(f"best candidate, trial {best_seen.number}: " +
            ", ".join(f"{device} {w:g}/{l:g}" for device, (w, l) in best_seen.sizes.items()))
        say(f"  on the equations: {describe(best_seen)}")
    for check in last_checks:
        missed = rows_not_met(check, spec)
        if missed:
            say(f"  trial {check.trial.number} in ngspice: missed " +
                ", ".join(f"{row} ({check.status.get(row, 'not reported')})" for row in missed))
    say(f"scavolt size: {evaluator.count} evaluations in {time.monotonic() - began:.0f} s")
    return 1


def report(say, spec, check, why, written, round_number, count, seconds, out, command):
    """Print the chosen size with its agreement table, and keep the same text beside the runs."""
    trial = check.trial
    lines = [f"{command}: round {round_number}, trial {trial.number}, area {trial.area:.3f} um2", ""]
    lines += [f"{device:<4} w {w:<6g} l {l:<6g} {why[device]}" for device, (w, l) in trial.sizes.items()]
    lines += ["", *agreement_lines(spec, check), "",
              f"wrote {written} after {count} evaluations of the equations in {seconds:.0f} s"]
    for line in lines:
        say(line)
    (Path(out) / "report.txt").write_text("\n".join(lines) + "\n")

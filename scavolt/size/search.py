"""Trials on the equations and the Optuna search"""

import dataclasses
import math
import warnings

from .. import agree, evaluate
from ..errors import InputError
from .spec import CORNERS, SAMPLED, on_grid, goal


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
        from .. import layout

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
    """Starting size: every device at its least size, widened or lengthened one step at a time where the
    equations ask.

    Once every binding target holds, a device is still widened where that costs no area and raises the least
    margin, because the layout often leaves room in a strip that another row sets. A device tied to a partner
    moves with it."""
    spec = evaluator.spec
    sizes = {device: (w[0], l[0]) for device, (w, l) in spec.space.items()}
    current = evaluator.run([sizes], guards, sigmas)[0]
    evaluator.say(f"start: {describe(current)}")
    for step in range(1, spec.search["start_steps"] + 1):
        options = []
        for device in spec.free:
            (_, widest), (_, longest) = spec.space[device]
            w, l = sizes[device]
            if w < widest:
                wider = on_grid(spec, min(w + spec.search["start_step"], widest))
                options.append((device, "w", spec.sized(dict(sizes, **{device: (wider, l)}))))
            if l < longest:
                longer = on_grid(spec, min(l + spec.search["start_step"], longest))
                options.append((device, "l", spec.sized(dict(sizes, **{device: (w, longer)}))))
        found = evaluator.run([option for *_, option in options], guards, sigmas)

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
        (device, side, sizes), current = max(zip(options, found), key=worth)
        evaluator.say(f"start, step {step}: {device} {'w' if side == 'w' else 'l'} to "
                      f"{sizes[device][0 if side == 'w' else 1]:g} um, {describe(current)}")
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
    for device in spec.free:
        (w_low, w_high), (l_low, l_high) = spec.space[device]
        if w_high > w_low:
            found[f"{device}.w"] = sizes[device][0]
        if l_high > l_low:
            found[f"{device}.l"] = sizes[device][1]
    return found


def suggest(spec, trial):
    """A size from an Optuna trial, on the kit's grid."""
    sizes = {}
    for device in spec.free:
        chosen = []
        for side, (low, high) in zip("wl", spec.space[device]):
            value = trial.suggest_float(f"{device}.{side}", low, high, step=spec.grid) if high > low else low
            chosen.append(on_grid(spec, value))
        sizes[device] = tuple(chosen)
    return spec.sized(sizes)

"""Bitcell sizing: equations first, an Optuna search, ngspice last"""

import concurrent.futures
import math
import os
import time
from pathlib import Path

from .. import agree, cells, evaluate, netlist
from ..kits import kit as find_kit
from . import check as checking, search as search_module
from .check import (Check, benches, lock_words, rows_not_met, read_status, retarget, seen_errors,
                    sigma_step, ratio, simulate)
from .search import Evaluator, Trial, _work, assess, corner_goals, describe, key, search, start
from .spec import (CORNERS, PREDICTED, SAMPLED, SPEC, SizeError, Spec, Target, goal, load)
from .write import reasons, report, write_sizes


def run(cell, pdk, vdd, spec_path=None, sizes_path=None, out=None, cores=None, root=cells.ROOT, say=None):
    """Size a cell; 0 when a size that passed its ngspice checks was written, 1 when none was found."""
    from .. import layout

    say = say or (lambda text: print(text, flush=True))
    began = time.monotonic()
    find_kit(pdk)
    cells.description(cell, root)
    if not layout.drawable(cell, pdk):
        raise SizeError(f"--pdk {pdk}: the sizer minimises the area that the kit's layout generator computes, "
                        f"and it draws no {cell} on {pdk} yet; signoff/pending lists scavolt:size:{cells.spelled(cell)}:{pdk}")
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
                where = checking.simulate(folder / "corners", config, path, bench_names, 0, None, cores, root, say)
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
                where = checking.simulate(check.folder / "samples", config, check.folder / f"{cell}.spice",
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
                                          cells.relative(spec.path, root), root)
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

"""Agreement of the equations with ngspice"""

import csv
import dataclasses
import math
import sys
from pathlib import Path

from . import cells, evaluate
from .errors import InputError
from .kits import kit as find_kit

LIMIT = 0.15
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Standard errors within which a predicted sigma must lie of the simulated one
SIGMA_ERRORS = 2

# Rows that agreement judges, and rows shown as information, with the figure of the equations
JUDGED = {"hsnm": "hsnm_mv", "rsnm": "rsnm_mv", "wm": "wm_mv"}
INFORMATION = {"leak_hold0": "leak0_pa", "leak_hold1": "leak1_pa", "iread": "iread_ua", "iread_ss": "iread_ua",
               "leak_hold0_ff": "leak0_pa", "leak_hold1_ff": "leak1_pa"}
SAMPLED = {"hsnm_mc": "hsnm_mv", "wm_mc": "wm_mv"}


class AgreementError(InputError):
    """A run's figures that can't be read."""


@dataclasses.dataclass(frozen=True)
class Judgement:
    """One figure of the equations against ngspice, judged once here; the table, the page and the exit status
    all print this verdict.

    A figure without a limit is shown as information. A missed figure names its pending item."""

    row: str
    place: str
    predicted: float
    simulated: float
    limit: float | None = None
    item: str = ""
    error: float = dataclasses.field(init=False)
    missed: bool = dataclasses.field(init=False)

    def __post_init__(self):
        gap = error(self.predicted, self.simulated)
        object.__setattr__(self, "error", gap)
        object.__setattr__(self, "missed", self.limit is not None and gap > self.limit)

    @property
    def verdict(self):
        if self.limit is None:
            return "information"
        return "miss" if self.missed else f"within {100 * self.limit:.3g} %"

    @property
    def text(self):
        bound = "" if self.limit is None else f" against {100 * self.limit:.3g} %"
        return (f"{self.row} at {self.place}: {self.predicted:.2f} predicted, {self.simulated:.2f} simulated, "
                f"{100 * self.error:.1f} % apart{bound}")


def worst(values, bound):
    """(corner, value) of a row's worst value over its corners: the least for a row bounded below, the greatest for
    a row bounded above."""
    if not values:
        raise AgreementError("no value to take the worst of")
    if bound == "min":
        return min(values.items(), key=lambda item: item[1])
    if bound == "max":
        return max(values.items(), key=lambda item: item[1])
    raise AgreementError(f"bound {bound!r}: a row is bounded by min or max")


def limits(pdk, root=cells.ROOT, cell="p10t"):
    """{row name: (bound kind, corners, about)} of the locked specification of a cell."""
    _, lock = cells.locked(cell, pdk, root)
    found = {}
    for row in lock.get("spec", []):
        bound = "min" if "min" in row else "max"
        found[row["name"]] = (bound, tuple(row.get("corners", CORNERS)), row.get("about", ""))
    return found


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AgreementError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise AgreementError(f"{where}: not a finite number: {text!r}")
    return value


def read_values(path):
    """{row: {corner: value}} and {row: (mean, sigma)} from the spec/values.csv of a signoff sim run."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no values of a schematic run; run make schematic first")
    corners, sampled = {}, {}
    with path.open() as table:
        reader = csv.reader(table)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise AgreementError(f"{path}:1: expected the columns row, where, value, unit, netlist")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise AgreementError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
            row, where, value = fields[0], fields[1], _number(fields[2], f"{path}:{number}")
            if where in CORNERS:
                corners.setdefault(row, {})[where] = value
            elif where.startswith("tt, 3sigma of "):
                sampled.setdefault(row, []).append(value)
            else:
                raise AgreementError(f"{path}:{number}: unknown place {where!r}")
    statistics = {}
    for row, pair in sampled.items():
        if len(pair) != 2:
            raise AgreementError(f"{path}: row {row} gives {len(pair)} values of its 3-sigma band, not 2")
        low, high = sorted(pair)
        statistics[row] = ((low + high) / 2, (high - low) / 6)
    return corners, statistics


def table_rows(path, missing, error=None):
    """(line number, eight fields) of each row of a signoff spec/table.md, below its two header lines."""
    error = error or AgreementError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if number <= 2:
            continue
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if len(fields) != 8:
            raise error(f"{path}:{number}: expected 8 columns, found {len(fields)}")
        yield number, fields


def read_worst(path, rows):
    """{row: (corner, value)} of the worst value that signoff reports in spec/table.md, by the rows' words."""
    by_words = {about: name for name, (_, _, about) in rows.items()}
    found = {}
    for number, fields in table_rows(path, "no table of a schematic run; run make schematic first"):
        if fields[0] in by_words:
            found[by_words[fields[0]]] = (fields[4], _number(fields[2], f"{path}:{number}"))
    return found


def default_run(pdk, root=cells.ROOT, cell="p10t"):
    """Folder where make schematic leaves the values and table of a cell's run.

    They are copied out of signoff's run folder, because a copy of the project for a fault keeps only
    the report of such a folder."""
    return Path(root) / "build" / "figures" / cell / pdk


def error(predicted, simulated):
    return abs(predicted - simulated) / abs(simulated) if simulated else math.inf


def sigma_limit(samples, draws):
    """Relative bound on the error of a predicted sigma, SIGMA_ERRORS of the two estimates' combined standard error.

    The sigma of n normal values has a relative standard error of 1 / sqrt(2 (n - 1)), which is 11.3 % for the
    40 samples of ngspice and 2.2 % for 1000 draws of the equations."""
    if samples < 2 or draws < 2:
        raise AgreementError(f"a sigma needs at least 2 values, not {samples} samples and {draws} draws")
    return SIGMA_ERRORS * math.sqrt(1 / (2 * (samples - 1)) + 1 / (2 * (draws - 1)))


def sample_counts(pdk, root=cells.ROOT, cell="p10t"):
    """{row name: samples} of the locked Monte Carlo rows of a cell."""
    _, lock = cells.locked(cell, pdk, root)
    return {row["name"]: row["samples"] for row in lock.get("spec", []) if "samples" in row}


def agreement(pdk, run=None, draws=1000, seed=1, root=cells.ROOT, cell="p10t"):
    """The judgements of the corner and worst rows, the Monte Carlo statistics with their judgements, and the
    misses, each a (pending item, text)."""
    find_kit(pdk)
    rows = limits(pdk, root, cell)
    run = Path(run or default_run(pdk, root, cell))
    simulated, sampled = read_values(run / "values.csv")
    reported = read_worst(run / "table.md", rows)
    predicted = {corner: evaluate.figures(pdk, corner, root=root, cell=cell) for corner in CORNERS}
    stem = f"{cell}_{find_kit(pdk).short}"
    table = []

    # Each corner of the judged rows, then the information rows
    for name, figure in {**JUDGED, **INFORMATION}.items():
        for corner, value in sorted(simulated.get(name, {}).items(), key=lambda item: CORNERS.index(item[0])):
            guess = predicted[corner][figure]
            table.append(Judgement(name, corner, guess, value, LIMIT if name in JUDGED else None,
                                   f"scavolt:agreement:{stem}_{corner}_{name}"))

    # Worst case of each judged row, by worst() on the equations and by signoff on the run
    for name, figure in JUDGED.items():
        bound, corners, _ = rows[name]
        where, guess = worst({corner: predicted[corner][figure] for corner in corners}, bound)
        if name not in reported:
            raise AgreementError(f"{run / 'table.md'}: signoff reports no worst value of row {name}")
        place, value = reported[name]
        table.append(Judgement(f"{name} worst", f"{where} / {place}", guess, value, LIMIT,
                               f"scavolt:agreement:{stem}_worst_{name}"))

    # Mismatch statistics at tt
    statistics = []
    if draws:
        draw = evaluate.monte_carlo(pdk, draws=draws, seed=seed, root=root, cell=cell)
        counts = sample_counts(pdk, root, cell)
        for name, figure in SAMPLED.items():
            if name not in sampled:
                raise AgreementError(f"{run / 'values.csv'}: no {counts[name]}-sample statistic of row {name}")
            guess = evaluate.statistics(draw[figure])
            mean, sigma = sampled[name]
            simulated_stats = {"mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma}
            bound = sigma_limit(counts[name], draws)
            judged = [
                Judgement(name, "mean-3s", guess["3sigma"], simulated_stats["3sigma"], LIMIT,
                          f"scavolt:agreement:{stem}_mc_{name}"),
                Judgement(name, "sigma", guess["sigma"], sigma, bound, f"scavolt:agreement:{stem}_{name}_sigma")]
            statistics.append((name, guess, simulated_stats, bound, judged))
    misses = [(judged.item, judged.text) for judged in table + [one for entry in statistics for one in entry[4]]
              if judged.missed]
    return table, statistics, misses


def listed(root=cells.ROOT):
    """Items of scavolt:agreement that signoff/pending lists."""
    path = Path(root) / "signoff" / "pending"
    return {line.split()[0] for line in path.read_text().splitlines() if line.startswith("scavolt:agreement:")}


def render(cell, pdk, table, statistics, draws):
    """The table as text lines for the terminal."""
    lines = [f"agreement of {cell} on {pdk}, equations against the schematic run", "",
             f"{'row':<18} {'corner':<10} {'predicted':>10} {'simulated':>10} {'error':>8}  verdict"]
    for judged in table:
        lines.append(f"{judged.row:<18} {judged.place:<10} {judged.predicted:>10.2f} {judged.simulated:>10.2f} "
                     f"{100 * judged.error:>7.1f}%  {judged.verdict}")
    if statistics:
        lines += ["", f"{draws} draws of the equations against the samples of ngspice at tt",
                  f"{'row':<10} {'':<10} {'mean':>9} {'sigma':>9} {'mean-3s':>9}"]
        for name, guess, simulated, *_ in statistics:
            for side, values in (("predicted", guess), ("simulated", simulated)):
                lines.append(f"{name:<10} {side:<10} {values['mean']:>9.2f} {values['sigma']:>9.2f} {values['3sigma']:>9.2f}")
        lines.append("")
        for *_, judgements in statistics:
            for judged in judgements:
                lines.append(f"{judged.row:<10} {judged.place:<10} error {100 * judged.error:>5.1f}%  {judged.verdict}")
    return lines


def rst(results, command, notes, root=cells.ROOT):
    """doc/agreement.rst from the results of each cell and kit, ending with the hand-written notes."""
    lines = ["Agreement of the equations", "==========================", "",
             f"This page is generated by ``make agreement-page``, which runs ``{command}`` on the schematic runs "
             "of ``signoff sim`` at the five corners and 40 samples at tt. ``make schematic`` makes those of the "
             "P10T cell, and the target itself those of the peers, whose CI runs have no samples. It compares the "
             "figures of the compact equations with ngspice for each cell at its committed sizes. A row is judged within "
             f"{100 * LIMIT:.0f} % of ngspice, and leakage and read current are shown as information. The last "
             f"section is copied from ``{notes.name}``, which is written by hand.", ""]
    for (cell, pdk), (table, statistics, misses, draws) in results.items():
        title = f"{cells.description(cell, root).get('title', cell)} on {pdk}"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Corner", "     - Predicted", "     - Simulated", "     - Error", "     - Verdict"]
        for judged in table:
            lines += [f"   * - {judged.row}", f"     - {judged.place}", f"     - {judged.predicted:.2f}",
                      f"     - {judged.simulated:.2f}", f"     - {100 * judged.error:.1f} %", f"     - {judged.verdict}"]
        lines.append("")
        if statistics:
            lines += [f"{draws} draws of the equations against the 40 samples of ngspice at tt. Mean less three "
                      f"sigma is judged within {100 * LIMIT:.0f} %, and sigma within two standard errors of the "
                      f"two estimates together ({100 * statistics[0][3]:.1f} %).", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - Row", "     - Source", "     - Mean", "     - Sigma", "     - Mean less 3 sigma"]
            for name, guess, simulated, _, judgements in statistics:
                for side, values in (("equations", guess), ("ngspice", simulated)):
                    lines += [f"   * - {name}", f"     - {side}", f"     - {values['mean']:.2f}",
                              f"     - {values['sigma']:.2f}", f"     - {values['3sigma']:.2f}"]
                judged = {one.place: one for one in judgements}
                lines += [f"   * - {name}", "     - error", "     - ", f"     - {100 * judged['sigma'].error:.1f} %",
                          f"     - {100 * judged['mean-3s'].error:.1f} %",
                          f"   * - {name}", "     - verdict", "     - ", f"     - {judged['sigma'].verdict}",
                          f"     - {judged['mean-3s'].verdict}"]
            lines.append("")
        lines += ["Misses: " + (", ".join(f"``{item}``" for item, _ in misses) if misses else "none") + ".", ""]
    if not notes.is_file():
        raise AgreementError(f"{notes}: the hand-written notes of the agreement page are missing")
    return "\n".join(lines) + "\n" + notes.read_text()


def main(pdks, run=None, draws=1000, document=None, root=cells.ROOT, names=("p10t",)):
    results, unlisted = {}, []
    known = listed(root)
    for cell in names:
        for pdk in pdks:
            table, statistics, misses = agreement(pdk, run, draws, root=root, cell=cell)
            print("\n".join(render(cell, pdk, table, statistics, draws)))
            for item, text in misses:
                state = "listed" if item in known else "NOT LISTED"
                print(f"miss {item}: {text} ({state} in signoff/pending)")
                if item not in known:
                    unlisted.append(item)
            results[cell, pdk] = (table, statistics, misses, draws)
    if document:
        command = f"scavolt agree {','.join(names)} --pdk {','.join(pdks)} --samples {draws} --doc {document}"
        target = Path(document)
        spare = target.with_suffix(".rst.new")
        spare.write_text(rst(results, command, Path(root) / "doc" / "agreement_notes.rst", root))
        spare.replace(target)
    if unlisted:
        print(f"scavolt agree: {len(unlisted)} miss not listed in signoff/pending: {', '.join(unlisted)}", file=sys.stderr)
        return 1
    print("scavolt agree: every miss is listed" if any(r[2] for r in results.values()) else "scavolt agree: no miss")
    return 0

"""Device sweeps and compact current fits"""

import concurrent.futures
import dataclasses
import json
import math
import os
from pathlib import Path

import numpy as np
from scipy import optimize

from . import cells, compact, spice
from .errors import InputError
from .kits import kit as find_kit

VDD = 0.9
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KINDS = ("nfet", "pfet")
REGIONS = ("off", "weak", "moderate", "strong")
COLUMNS = ["w_um", "l_um", "vgs", "vds", "vbs", "id_sim", "id_fit"]
FOLDER = Path("tests") / "cases" / "fit"

# Geometries swept on each kit and device type, in um. The sky130A models are binned at widths of 0.42, 0.55,
# 1.0 and 3.0 um and lengths of 0.15, 0.18, 0.25, 0.5 and 1.0 um, and the bins' parameters do not join up (the
# ff nfet steps by 15 % at 0.55 um). A width between two grid widths must therefore not cross an edge, so 0.545
# and 0.995 um, the last widths of their bins on the kit's 5 nm grid, are swept as well. The lengths between
# 0.15 and 0.25 um still cross the edges at 0.18 and 0.25 um. The pfet is also swept to 1.0 um, because the
# peers' pull-ups are lengthened that far, and its longer lengths come last so that the shorter ones are
# fitted as before.
SKY130A_WIDTHS = (0.42, 0.545, 0.55, 0.64, 0.84, 0.995, 1.0, 1.26, 1.68, 2.0)
SG13G2_GRID = {"widths": (0.15, 0.22, 0.3, 0.45, 0.6, 1.0, 1.5, 2.0), "lengths": (0.13, 0.2, 0.39)}
GRID = {
    "sky130A": {"nfet": {"widths": SKY130A_WIDTHS, "lengths": (0.15, 0.18, 0.25, 0.45)},
                "pfet": {"widths": SKY130A_WIDTHS, "lengths": (0.15, 0.18, 0.25, 0.45, 0.5, 0.995, 1.0)}},
    "ihp-sg13g2": {"nfet": SG13G2_GRID, "pfet": SG13G2_GRID},
}

# Worst relative residual allowed in each region
BOUNDS = {"off": 0.5, "weak": 0.3, "moderate": 0.2, "strong": 0.15}

# Threshold by constant current, and the overdrive that splits the regions
THRESHOLD_CURRENT = 100e-9
MISMATCH_CURRENT = 10e-9
MODERATE = 0.1

# Mismatch draws at each geometry, and their fixed seed
SAMPLES = 40
SEED = 11

GATE_STEP = 0.05
DRAIN_STEP = 0.05
GATE_SWEEP_DRAINS = (0.05, 0.45, 0.9)
DRAIN_SWEEP_GATES = (0.0, 0.3, 0.45, 0.6, 0.75, 0.9)
BODY_SOURCES = (0.15, 0.3, 0.45)
BODY_SWEEP_DRAINS = (0.05, 0.9)
MISMATCH_DRAIN = 0.05

# The current factor is read at full gate drive along the local slope, so the draws are swept finely
MISMATCH_STEP = 0.01

# The main device's threshold stays within this band of the constant-current threshold that the sweep shows.
# Without it the main and edge devices can swap roles, which gives two fits of nearly equal cost, and scipy
# 1.17 and 1.18 landed on different ones (12.5 % apart on the sky130A pfet at ss).
THRESHOLD_BAND = 0.25

# Weight of the pull of every parameter towards its start, in units of its range. It fixes the parameters
# that the sweeps leave free, and it adds well under 1 % to the cost of a fit.
PRIOR_WEIGHT = 1e-3

# Relative change of cost, step and gradient at which a fit stops
TOLERANCE = 1e-10


class FitError(InputError):
    """A sweep or fit that failed, or a fit file that can't be read."""


@dataclasses.dataclass(frozen=True)
class Sweep:
    """One DC sweep of every instance: the swept terminal and the fixed magnitudes."""

    swept: str
    gate: float = 0.0
    drain: float = 0.0
    body: float = 0.0
    step: float = 0.0

    def values(self):
        step = self.step or (GATE_STEP if self.swept == "gate" else DRAIN_STEP)
        start = 0.0 if self.swept == "gate" else DRAIN_STEP
        return np.round(np.arange(start, VDD + step / 2, step), 6)


def sweeps():
    """The sweeps of the nominal runs."""
    found = [Sweep("gate", drain=drain) for drain in GATE_SWEEP_DRAINS]
    found += [Sweep("drain", gate=gate) for gate in DRAIN_SWEEP_GATES]
    found += [Sweep("gate", drain=drain, body=body) for body in BODY_SOURCES for drain in BODY_SWEEP_DRAINS]
    return found


def geometries(pdk, kind):
    grid = GRID[pdk][kind]
    return [(w, l) for l in grid["lengths"] for w in grid["widths"]]


def deck(pdk, kind, devices, plan, title):
    """An ngspice deck with every device in parallel, each behind its own ammeter."""
    kit = find_kit(pdk)
    sign = 1 if kind == "nfet" else -1
    lines = [title, "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, (w, l) in enumerate(devices):
        lines.append(f"va{index} d d{index} 0")
        lines.append(kit.instance(f"xm{index}", f"d{index}", "g", "0", "b", kind, w, l))
    currents = " ".join(f"i(va{index})" for index in range(len(devices)))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for number, sweep in enumerate(plan):
        values = sweep.values()
        step = values[1] - values[0]
        lines.append(f"alter vb dc = {-sign * sweep.body:g}")
        if sweep.swept == "gate":
            lines.append(f"alter vd dc = {sign * sweep.drain:g}")
            lines.append(f"dc vg {sign * values[0]:g} {sign * values[-1]:g} {sign * step:g}")
        else:
            lines.append(f"alter vg dc = {sign * sweep.gate:g}")
            lines.append(f"dc vd {sign * values[0]:g} {sign * values[-1]:g} {sign * step:g}")
        lines.append(f"wrdata sweep{number}.txt {currents}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path, count, points):
    """Currents of one sweep file, one column per device, as magnitudes."""
    if not path.is_file():
        raise FitError(f"{path}: the sweep wrote no data")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: not a table of numbers ({error})") from None
    if table.shape != (points, count + 1) or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: expected {points} rows of {count + 1} finite numbers, found {table.shape}")
    return np.abs(table[:, 1:])


def simulate(pdk, corner, kind, devices, plan, seed=None, root=cells.ROOT, timeout=900):
    """Run one process for one device type at one corner and return {sweep index: currents}."""
    label = f"fit-{kind}" if seed is None else f"mismatch-{kind}"
    title = f"scavolt fit {kind} sweeps on {pdk}"
    text = deck(pdk, kind, devices, plan, title)
    try:
        run = spice.run_text(text, label, "scavolt.fit", pdk=pdk, corner=corner, vdd=VDD, seed=seed, timeout=timeout,
                             root=root)
    except spice.RunError as error:
        raise FitError(f"{kind} sweeps at {corner}: {error}") from None
    return {number: read_sweep(run.folder / f"sweep{number}.txt", len(devices), len(sweep.values()))
            for number, sweep in enumerate(plan)}, run.folder


def points(pdk, kind, data, plan):
    """Columns w, l, vgs, vds, vsb and id of every swept point, as magnitudes."""
    rows = []
    for number, sweep in enumerate(plan):
        values = sweep.values()
        for index, (w, l) in enumerate(geometries(pdk, kind)):
            current = data[number][:, index]
            gate = values if sweep.swept == "gate" else np.full_like(values, sweep.gate)
            drain = values if sweep.swept == "drain" else np.full_like(values, sweep.drain)
            rows.append(np.column_stack([np.full_like(values, w), np.full_like(values, l), gate, drain,
                                         np.full_like(values, sweep.body), current]))
    return np.vstack(rows)


def thresholds(table):
    """Constant-current threshold of each point's geometry, drain and body, from the gate sweeps."""
    w, l, vgs, vds, vsb, current = table.T
    found = np.full(len(table), np.nan)
    curves = {}
    for key in sorted(set(zip(w, l, vds, vsb))):
        rows = (w == key[0]) & (l == key[1]) & (vds == key[2]) & (vsb == key[3])
        if rows.sum() < 10:
            continue
        order = np.argsort(vgs[rows])
        gates, currents = vgs[rows][order], current[rows][order]
        target = THRESHOLD_CURRENT * key[0] / key[1]
        logs = np.log(np.maximum(currents, 1e-30))
        # A curve that never reaches the current has its threshold above the sweep, and the reverse
        if logs[-1] <= math.log(target):
            curves[key] = math.inf
        elif logs[0] >= math.log(target):
            curves[key] = -math.inf
        else:
            curves[key] = float(np.interp(math.log(target), np.maximum.accumulate(logs), gates))

    # Interpolate over the drain voltage between the gate sweeps, or take the nearer one past an infinite end
    for index in range(len(table)):
        candidates = [(drain, value) for (cw, cl, drain, body), value in curves.items()
                      if cw == w[index] and cl == l[index] and body == vsb[index]]
        if candidates:
            candidates.sort()
            drains = [c[0] for c in candidates]
            place = int(np.searchsorted(drains, vds[index]))
            below = candidates[max(place - 1, 0)]
            above = candidates[min(place, len(candidates) - 1)]
            if place < len(candidates) and drains[place] == vds[index]:
                found[index] = above[1]
            elif math.isfinite(below[1]) and math.isfinite(above[1]) and above[0] > below[0]:
                share = (vds[index] - below[0]) / (above[0] - below[0])
                found[index] = below[1] + share * (above[1] - below[1])
            else:
                found[index] = below[1] if vds[index] - below[0] <= above[0] - vds[index] else above[1]
    return found


def regions(table, threshold):
    """Region name of each point: off at zero gate voltage, then weak, moderate and strong by overdrive."""
    vgs = table[:, 2]
    if np.isnan(threshold[vgs != 0]).any():
        raise FitError("a swept point has no gate sweep at its drain and body voltages to read its threshold from")
    overdrive = vgs - threshold
    names = np.where(overdrive < -MODERATE, "weak", np.where(overdrive > MODERATE, "strong", "moderate"))
    return np.where(vgs == 0, "off", names)


def _residuals(values, data, strong, centre, span):
    fitted = compact.core(compact.unpack(values), *data[:, :5].T)
    simulated = data[:, 5]
    error = np.where(strong, fitted / simulated - 1, np.log(np.maximum(fitted, 1e-30) / simulated))
    return np.concatenate([error, math.sqrt(PRIOR_WEIGHT) * (values - centre) / span])


def bounds(anchor):
    """Bounds of the fit variables, with the threshold held near the swept one."""
    low, high = compact.limits()
    place = compact.NAMES.index("vt0")
    low[place] = max(low[place], anchor - THRESHOLD_BAND)
    high[place] = min(high[place], anchor + THRESHOLD_BAND)
    return low, high


def fit_geometry(data, starts, anchor):
    """Parameters of one geometry, fitted on the logarithm below threshold and on the current above it.

    The first start is also the centre of the pull on every parameter. Each start is tried and the one
    with the least cost is kept."""
    level = regions(data, thresholds(data))
    strong = np.isin(level, ("moderate", "strong"))
    low, high = bounds(anchor)
    span = high - low
    centre = np.clip(compact.pack(starts[0]), low, high)
    best = None
    for start in starts:
        first = np.clip(compact.pack(start), low + 1e-9, high - 1e-9)
        solution = optimize.least_squares(_residuals, first, bounds=(low, high), args=(data, strong, centre, span),
                                          x_scale=span, max_nfev=3000, xtol=TOLERANCE, ftol=TOLERANCE,
                                          gtol=TOLERANCE)
        if best is None or solution.cost < best.cost:
            best = solution
    return compact.unpack(best.x)


def swept_threshold(data):
    """Threshold of one geometry without body bias, at the lowest drain voltage whose gate sweep reaches it.

    Where no gate sweep reaches the threshold current, the threshold lies above the sweep, and its end is taken."""
    found = thresholds(data)
    for drain in GATE_SWEEP_DRAINS:
        rows = (data[:, 3] == drain) & (data[:, 4] == 0) & np.isfinite(found)
        if rows.any():
            return float(np.median(found[rows]))
    return VDD


def fit(pdk, kind, table):
    """Fitted parameter tables of one device type at one corner, and the fitted currents."""
    grid = GRID[pdk][kind]
    shape = (len(grid["lengths"]), len(grid["widths"]))
    parameters = {"widths": list(grid["widths"]), "lengths": list(grid["lengths"])}
    parameters |= {name: np.zeros(shape) for name in compact.NAMES}
    start = None
    for row, l in enumerate(grid["lengths"]):
        for column, w in enumerate(grid["widths"]):
            rows = (table[:, 0] == w) & (table[:, 1] == l) & (table[:, 5] > 1e-16)
            if rows.sum() < 50:
                raise FitError(f"{pdk}: only {rows.sum()} usable swept points at {w} um by {l} um")
            data = table[rows]

            # Start from the threshold that the sweep shows
            default = {name: value for name, (value, _, _) in compact.PARAMETERS.items()}
            anchor = default["vt0"] = swept_threshold(data)
            solution = fit_geometry(data, [default, start] if start else [default], anchor)
            for name in compact.NAMES:
                parameters[name][row, column] = solution[name]
            start = solution
    parameters = {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in parameters.items()}
    fitted = compact.current(parameters, *table[:, :5].T)
    return parameters, fitted


def worst_residuals(table, fitted):
    """Worst relative residual of each region, over the points with a measurable current."""
    level = regions(table, thresholds(table))
    simulated = table[:, 5]
    error = np.abs(fitted / np.maximum(simulated, 1e-30) - 1)
    usable = simulated > 1e-16
    found = {}
    for region in REGIONS:
        rows = usable & (level == region)
        if not rows.any():
            raise FitError(f"no swept point falls in the {region} region")
        found[region] = float(np.max(error[rows]))
    return found


def misses(residuals):
    """Regions whose worst residual passes its bound."""
    missing = [region for region in REGIONS if not isinstance(residuals.get(region), (int, float))]
    if missing:
        raise FitError(f"residuals give no figure for {', '.join(missing)}")
    return [region for region in REGIONS if residuals[region] > BOUNDS[region]]


def on_current(pdk, table):
    """Simulated current at |Vgs| = |Vds| = 0.9 V of a 1 um by minimum-length device."""
    kit = find_kit(pdk)
    rows = ((table[:, 0] == 1.0) & (table[:, 1] == kit.min_length_um) & np.isclose(table[:, 2], VDD)
            & np.isclose(table[:, 3], VDD) & (table[:, 4] == 0))
    if not rows.any():
        raise FitError(f"{pdk}: no swept point at 1 um by {kit.min_length_um} um with both voltages at {VDD} V")
    return float(table[rows, 5][0])


def nominal(pdk, corner, kind, root=cells.ROOT):
    """Sweep and fit one device type at one corner; the work of one pool task."""
    plan = sweeps()
    data, folder = simulate(pdk, corner, kind, geometries(pdk, kind), plan, root=root)
    table = points(pdk, kind, data, plan)
    parameters, fitted = fit(pdk, kind, table)
    return {"table": table, "parameters": parameters, "fitted": fitted, "folder": str(folder)}


def mismatch_sweep(pdk, kind, root=cells.ROOT):
    """Currents of SAMPLES mismatch draws at every geometry, at tt, from one process."""
    devices = [geometry for geometry in geometries(pdk, kind) for _ in range(SAMPLES)]
    plan = [Sweep("gate", drain=MISMATCH_DRAIN, step=MISMATCH_STEP)]
    data, folder = simulate(pdk, "tt", kind, devices, plan, seed=SEED, root=root)
    return {"data": data, "devices": devices, "plan": plan, "folder": str(folder)}


def draw_shifts(w, l, gates, currents):
    """Threshold shift in V and relative current-factor shift of each draw, from its own curve.

    currents has one column per draw. The threshold is taken at constant current, and the current factor
    from the current at full gate drive once the threshold shift is taken out along the mean curve."""
    logs = np.log(np.maximum(currents, 1e-30))
    target = math.log(MISMATCH_CURRENT * w / l)
    if not np.all((logs[0] < target) & (logs[-1] > target)):
        raise FitError(f"mismatch draws at {w} um by {l} um do not all cross {MISMATCH_CURRENT * w / l:.3g} A")
    threshold = np.array([np.interp(target, np.maximum.accumulate(column), gates) for column in logs.T])
    mean = logs.mean(axis=1)
    slope = (mean[-1] - mean[-2]) / (gates[-1] - gates[-2])
    shift = threshold - threshold.mean()
    factor = logs[-1] - mean[-1] + slope * shift
    return shift, factor


def mismatch_table(pdk, kind, sweep):
    """Threshold sigma in mV and current-factor sigma at each geometry of the grid."""
    grid = GRID[pdk][kind]
    gates = sweep["plan"][0].values()
    sigma_vt = np.zeros((len(grid["lengths"]), len(grid["widths"])))
    sigma_beta = np.zeros_like(sigma_vt)
    for row, l in enumerate(grid["lengths"]):
        for column, w in enumerate(grid["widths"]):
            first = sweep["devices"].index((w, l))
            shift, factor = draw_shifts(w, l, gates, sweep["data"][0][:, first:first + SAMPLES])
            sigma_vt[row, column] = np.std(shift, ddof=1) * 1e3
            sigma_beta[row, column] = np.std(factor, ddof=1)
    return {"widths": list(grid["widths"]), "lengths": list(grid["lengths"]), "samples": SAMPLES, "seed": SEED,
            "drain": MISMATCH_DRAIN, "sigma_vt_mv": np.round(sigma_vt, 3).tolist(),
            "sigma_beta": np.round(sigma_beta, 5).tolist()}


def mismatch_sigma(table, w, l):
    """Threshold sigma in mV and current-factor sigma at any geometry, scaled by the root of the area."""
    widths, lengths = np.log(table["widths"]), np.log(table["lengths"])
    x = np.clip(math.log(w), widths[0], widths[-1])
    y = np.clip(math.log(l), lengths[0], lengths[-1])
    found = []
    for key in ("sigma_vt_mv", "sigma_beta"):
        grid = np.array(table[key]) * np.sqrt(np.outer(table["lengths"], table["widths"]))
        along = np.array([np.interp(x, widths, row) for row in grid])
        found.append(float(np.interp(y, lengths, along)) / math.sqrt(w * l))
    return tuple(found)


def significant(value):
    return float(f"{value:.4g}")


def rounded(parameters):
    """Parameter tables at eight significant digits."""
    return {name: [[float(f"{value:.8g}") for value in row] for row in grid] if name in compact.NAMES else grid
            for name, grid in parameters.items()}


def device_entry(pdk, corner, kind, result, skew, mismatch):
    kit = find_kit(pdk)
    table, fitted = result["table"], result["fitted"]
    sign = 1 if kind == "nfet" else -1
    rows = [[row[0], row[1], significant(sign * row[2]), significant(sign * row[3]), significant(-sign * row[4]),
             significant(row[5]), significant(value)] for row, value in zip(table.tolist(), fitted.tolist())]
    entry = {"model": kit.nfet if kind == "nfet" else kit.pfet,
             "parameters": rounded(result["parameters"]),
             "residuals": {name: round(value, 5) for name, value in worst_residuals(table, fitted).items()},
             "bounds": dict(BOUNDS),
             "skew": round(skew, 5),
             "points": {"columns": COLUMNS, "rows": rows}}
    if mismatch is not None:
        entry["mismatch"] = mismatch
    return entry


def say(text):
    print(f"scavolt fit: {text}", flush=True)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run(pdk, corners, out=None, root=cells.ROOT, executor=None):
    """Fit every device type at every corner named and write one file per corner, all or none."""
    kit = find_kit(pdk)
    if pdk not in GRID:
        raise InputError(f"--pdk {pdk}: no sweep grid for this kit")
    corners = list(dict.fromkeys(corners))
    if not corners:
        raise InputError("--corners: name at least one corner")
    for corner in corners:
        if corner not in kit.sections:
            raise InputError(f"--corners: unknown corner {corner!r}; {pdk} has {', '.join(kit.sections)}")
    out = Path(out or Path(root) / FOLDER) / pdk

    # Sweep and fit on a pool, tt too for the skew
    simulated = list(dict.fromkeys(["tt", *corners]))
    own = executor is None
    pool = executor or concurrent.futures.ProcessPoolExecutor(max_workers=workers())
    try:
        jobs = {pool.submit(nominal, pdk, corner, kind, root): (corner, kind) for corner in simulated for kind in KINDS}
        if "tt" in corners:
            jobs |= {pool.submit(mismatch_sweep, pdk, kind, root): ("mismatch", kind) for kind in KINDS}
        results = {}
        for job in concurrent.futures.as_completed(jobs):
            corner, kind = jobs[job]
            try:
                results[corner, kind] = job.result()
            except InputError as error:
                for other in jobs:
                    other.cancel()
                raise FitError(f"{pdk} {kind} at {corner}: {error}; nothing was written") from None
            if corner == "mismatch":
                say(f"{pdk} {kind} mismatch draws swept")
            else:
                residuals = worst_residuals(results[corner, kind]["table"], results[corner, kind]["fitted"])
                say(f"{pdk} {corner} {kind} fitted, worst residuals "
                    + ", ".join(f"{region} {100 * value:.1f} %" for region, value in residuals.items()))
    finally:
        if own:
            pool.shutdown(cancel_futures=True)

    # Put the files together, then write them
    files = {}
    for corner in corners:
        devices = {}
        for kind in KINDS:
            reference = on_current(pdk, results["tt", kind]["table"])
            skew = on_current(pdk, results[corner, kind]["table"]) / reference
            mismatch = None
            if corner == "tt":
                mismatch = mismatch_table(pdk, kind, results["mismatch", kind])
                say(f"{pdk} {kind} mismatch table measured")
            devices[kind] = device_entry(pdk, corner, kind, results[corner, kind], skew, mismatch)
        files[corner] = {"kit": pdk, "corner": corner, "section": kit.sections[corner],
                         "written_by": f"scavolt fit --pdk {pdk} --corners {','.join(corners)}",
                         "vdd": VDD, "temp": 27, "devices": devices}
    written = []
    out.mkdir(parents=True, exist_ok=True)
    for corner, content in files.items():
        target = out / f"{corner}.json"
        spare = target.with_suffix(".json.new")
        spare.write_text(json.dumps(content, separators=(",", ":")) + "\n")
        written.append((spare, target))
    for spare, target in written:
        spare.replace(target)
        say(f"wrote {target}")
    return [target for _, target in written]


def _table(value, shape, where):
    """A table of finite numbers of the given shape, or a FitError that names where."""
    try:
        table = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{where} is not a table of numbers") from None
    if table.shape != shape or not np.all(np.isfinite(table)):
        raise FitError(f"{where} must be {shape[0]} rows of {shape[1]} finite numbers")
    return table


def committed(pdk, corner, root=cells.ROOT):
    """The committed fit file of a kit at a corner, tests/cases/fit/PDK/CORNER.json."""
    return Path(root) / FOLDER / pdk / f"{corner}.json"


def load(path):
    """Read a fit file back, refusing one that is garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: fit file not found")
    try:
        content = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: not a whole JSON file ({error})") from None
    if not isinstance(content, dict):
        raise FitError(f"{path}: not a fit file")
    for key in ("kit", "corner", "written_by", "devices"):
        if key not in content:
            raise FitError(f"{path}: no key '{key}'")
    if not isinstance(content["devices"], dict):
        raise FitError(f"{path}: key 'devices' is not a table")
    for kind in KINDS:
        entry = content["devices"].get(kind)
        where = f"{path}: devices.{kind}"
        if not isinstance(entry, dict):
            raise FitError(f"{path}: devices has no entry '{kind}'")
        for key in ("model", "parameters", "residuals", "bounds", "skew", "points"):
            if key not in entry:
                raise FitError(f"{where} has no key '{key}'")
        parameters = entry["parameters"]
        if not isinstance(parameters, dict) or not all(key in parameters for key in ("widths", "lengths")):
            raise FitError(f"{where}.parameters needs widths and lengths")
        shape = (len(parameters["lengths"]), len(parameters["widths"]))
        for name in compact.NAMES:
            if name not in parameters:
                raise FitError(f"{where}.parameters lacks {name}")
            _table(parameters[name], shape, f"{where}.parameters.{name}")
        if set(entry["residuals"]) != set(REGIONS) or set(entry["bounds"]) != set(REGIONS):
            raise FitError(f"{where} must give residuals and bounds for {', '.join(REGIONS)}")
        points = entry["points"]
        if not isinstance(points, dict) or points.get("columns") != COLUMNS or not points.get("rows"):
            raise FitError(f"{where}.points must have the columns {COLUMNS} and rows")
        _table(points["rows"], (len(points["rows"]), len(COLUMNS)), f"{where}.points.rows")
        if content["corner"] == "tt":
            table = entry.get("mismatch")
            if not isinstance(table, dict):
                raise FitError(f"{where} has no mismatch table")
            shape = (len(table.get("lengths", [])), len(table.get("widths", [])))
            for key in ("sigma_vt_mv", "sigma_beta"):
                _table(table.get(key), shape, f"{where}.mismatch.{key}")
    return content

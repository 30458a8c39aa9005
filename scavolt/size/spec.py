"""Sizing targets and search space"""

import dataclasses
import math
from pathlib import Path

from .. import agree, cells, evaluate, fit
from ..errors import InputError
from ..kits import KITS, kit as find_kit

SPEC = Path("spec") / "bitcell.toml"
CORNERS = agree.CORNERS
UNMEASURED = 0.15
PREDICTED = ("hsnm_mv", "rsnm_mv", "wm_mv", "leak0_pa", "leak1_pa", "iread_ua")
SAMPLED = ("hsnm_mv", "wm_mv")
SEARCH = {"seed": int, "trials": int, "batch": int, "startup": int, "draws": int, "draw_seed": int, "candidates": int,
          "retries": int, "start_step": float, "start_steps": int}
TARGET_KEYS = ("row", "figure", "min", "max", "corners", "stretch", "samples", "statistic", "sigmas", "cells")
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
    same: dict = dataclasses.field(default_factory=dict)

    def sized(self, chosen):
        """Sizes of every device from the chosen ones, each tied device taking the size of its partner."""
        return {device: chosen[self.same.get(device, device)] for device in self.space}

    @property
    def free(self):
        """Devices whose sizes the search chooses, tied ones left out."""
        return [device for device in self.space if device not in self.same]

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
    from ..layout import KITS as DRAWN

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
        only = entry.get("cells")
        if only is not None and (not isinstance(only, list) or not only or not all(isinstance(name, str) for name in only)):
            _fail(path, f"{where}.cells", f"expected a list of cell names, not {only!r}")
        if only is not None and cell not in only:
            continue
        figure = entry.get("figure")
        if not isinstance(figure, str) or figure.count(".") != 1:
            _fail(path, f"{where}.figure", f"expected BENCH.FIGURE, not {figure!r}")

        # The cell's own area is written cell.area_um2
        if figure == "cell.area_um2":
            figure = f"{cell}.area_um2"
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

    # Measured errors of the equations, for each cell and kit
    errors = table["error"]
    if not isinstance(errors, dict):
        _fail(path, "error", "expected tables of cells")
    rows = {target.row: target for target in targets}
    found = {}
    for cell_name, cell_table in errors.items():
        if not isinstance(cell_table, dict):
            _fail(path, f"error.{cell_name}", "expected tables of kits")
        for kit_name, kit_table in cell_table.items():
            where = f"error.{cell_name}.{kit_name}"
            if kit_name not in KITS:
                _fail(path, where, f"unknown kit; expected one of {', '.join(KITS)}")
            if not isinstance(kit_table, dict):
                _fail(path, where, "expected a table of rows")
            if (cell_name, kit_name) != (cell, pdk):
                continue
            for row, value in kit_table.items():
                where = f"error.{cell_name}.{kit_name}.{row}"
                if row not in rows:
                    _fail(path, where, "no target of that row")
                places = value if isinstance(value, dict) else {corner: value for corner in rows[row].corners or ("",)}
                for corner, share in places.items():
                    if rows[row].corners and corner not in rows[row].corners:
                        _fail(path, f"{where}.{corner}", f"row {row} is not judged at {corner}")
                    share = float(_number(path, f"{where}.{corner}", share, 0, 0.99))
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
    devices, same = {}, {}
    kinds = {device.name: device.kind for device in evaluate.devices(cell, pdk, root)}
    if sorted(entry) != sorted(kinds):
        _fail(path, f"space.{cell}.{pdk}", f"expected the devices {', '.join(kinds)}, found {', '.join(entry)}")
    for device, sizes in entry.items():
        where = f"space.{cell}.{pdk}.{device}"

        # A device may take the size of its partner in the other half of the cell
        if isinstance(sizes, dict) and sorted(sizes) == ["same"]:
            partner = sizes["same"]
            if partner not in entry or partner == device or "same" in entry[partner] or kinds[partner] != kinds[device]:
                _fail(path, f"{where}.same", f"{partner!r} must be another {kinds[device]} of the cell with a size of its own")
            same[device] = partner
            continue
        if not isinstance(sizes, dict) or sorted(sizes) != ["l", "w"]:
            _fail(path, where, "expected w and l, or same")
        table_ = fits["devices"][kinds[device]]["parameters"]
        devices[device] = (_range(path, f"{where}.w", sizes["w"], kit.min_width_um, max(table_["widths"]), grid),
                           _range(path, f"{where}.l", sizes["l"], kit.min_length_um, max(table_["lengths"]), grid))
    for device, partner in same.items():
        devices[device] = devices[partner]
    devices = {device: devices[device] for device in entry}
    return Spec(path, float(vdd), float(temp), dict(search), targets, found, devices, grid, same)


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

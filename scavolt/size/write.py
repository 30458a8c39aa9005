"""The sizes file and the report"""

from pathlib import Path

from .. import cells
from ..errors import InputError
from ..kits import kit as find_kit
from .check import agreement_lines
from .spec import SizeError, on_grid


def reasons(evaluator, trial, guards, sigmas):
    """A reason for each device's size, from the equations one step either side of the chosen size."""
    spec, kit = evaluator.spec, find_kit(evaluator.pdk)
    probes, names = [], []
    for device in spec.free:
        for side, index in (("w", 0), ("l", 1)):
            low, high = spec.space[device][index]
            value = trial.sizes[device][index]
            if value > low:
                moved, name = low, "less"
            elif value < high:
                moved, name = on_grid(spec, min(value + spec.search["start_step"], high)), "more"
            else:
                continue
            size = list(trial.sizes[device])
            size[index] = moved
            probes.append(spec.sized(dict(trial.sizes, **{device: tuple(size)})))
            names.append((device, side, name))
    results = dict(zip(names, evaluator.run(probes, guards, sigmas))) if probes else {}
    found = {}
    for device in spec.free:
        parts = []
        for side, index, least, grown, shrunk in (("w", 0, kit.min_width_um, "widened", "narrower"),
                                                  ("l", 1, kit.min_length_um, "lengthened", "shorter")):
            low, high = spec.space[device][index]
            value = trial.sizes[device][index]
            what = "width" if side == "w" else "length"
            floor = f"the kit's minimum {what} of {low:g} um" if abs(low - least) < 1e-9 else f"{low:g} um"
            if (device, side, "less") in results:
                other = results[(device, side, "less")]
                if other.misses:
                    row, corner, seen, need = other.misses[0]
                    parts.append(f"{grown} to {value:g} um by the search, because at {floor} the equations give {row}"
                                 f"{' at ' + corner if corner else ''} {seen:.4g} against its guarded target {need:.4g}")
                elif round(other.area, 6) >= round(trial.area, 6):
                    row, change = biggest_change(spec, other, trial)
                    effect = f"raises the worst {row} by {change:+.1f} %" if change >= 0 else f"lowers the worst {row} by {-change:.1f} %"
                    parts.append(f"{grown} to {value:g} um at no cost in area, since the strip's height is set elsewhere"
                                 + (f"; against {floor} this {effect}" if row else ""))
                else:
                    parts.append(f"{what} {value:g} um, where the search left it; {floor} would save "
                                 f"{trial.area - other.area:.3f} um2 with every binding target still met")
            elif (device, side, "more") in results:
                other = results[(device, side, "more")]
                row, change = biggest_change(spec, trial, other)
                moved = other.sizes[device][index]
                parts.append(f"at {floor}, where every binding target holds; {moved:g} um would add "
                             f"{other.area - trial.area:.3f} um2" + (f" and change the worst {row} by {change:+.1f} %" if row else ""))
            elif side == "w" or high > low:
                parts.append(f"{what} fixed at {value:g} um by the search space")
        found[device] = "; ".join(parts)
    for device, partner in spec.same.items():
        found[device] = f"the same size as {partner}, its mirror in the other half of the cell"
    return {device: found[device] for device in spec.space}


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


def write_sizes(path, cell, pdk, spec, trial, why, command, source, root=cells.ROOT):
    """The sizes file, whole or not at all."""
    title = cells.description(cell, root).get("title", cell)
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

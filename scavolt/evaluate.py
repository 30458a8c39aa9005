"""Bitcell figures from the compact equations"""

import dataclasses
import functools
import importlib.util
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy as np

from . import cells, compact, fit, netlist
from .errors import InputError
from .kits import kit as find_kit

VDD = 0.9
CURVE_POINTS = 181
WRITE_POINTS = 181
WRITE_STEPS = 11

# Coarser curves for Monte Carlo draws, taken in chunks to bound the memory
DRAW_POINTS = 91
DRAW_CHUNK = 200

# Newton iteration cap, difference step, tolerances of margins and leakage, step limit (V)
ITERATIONS = 100
STEP = 1e-7
TOLERANCE = 1e-5
POLISH = 1e-11
LIMIT = 0.1

# Newton iterations on nets that depend on each other before they are relaxed one at a time
RELAX = 12

# Newton steps in V short enough to be kept without a check that they lower the currents
TRUST = 1e-4

# Solved blocks kept by each cell
MEMORY = 32

# Least current of a balance (A) and trial distances from either rail (V)
TINY = 1e-30
SCAN = (1e-7, 1e-4, 0.01, 0.15)

SUFFIXES = {"f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3", "k": "1e3", "meg": "1e6",
            "g": "1e9", "t": "1e12"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class SolveError(InputError):
    """A bias point that Newton's method did not reach within its iterations."""


def _snm():
    """The square finder of benches/snm.py, so that benches and equations share one geometry."""
    path = cells.ROOT / "benches" / "snm.py"
    found = importlib.util.spec_from_file_location("snm", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


SNM = _snm()


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float


def _micrometres(text, kit):
    """A width or length of the netlist in um, or None where the text is no positive number."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    try:
        value = Decimal(match[1]) * Decimal(SUFFIXES.get((match[2] or "").lower(), "1")) / Decimal(repr(kit.scale))
    except InvalidOperation:
        return None
    return float(value) if value > 0 else None


def parse_netlist(text, where, kit):
    """Ports and devices of a rendered cell netlist."""
    models = {kit.nfet: "nfet", kit.pfet: "pfet"}
    ports, devices = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
            continue
        if head in (".ends", ".end"):
            continue
        place = f"{where}:{number}"
        if head[0] != "x" or len(head) < 2:
            raise InputError(f"{place}: not a device instance: {line.strip()}")
        if len(words) < 6 or words[5] not in models:
            known = [word for word in words[1:] if word in models]
            if known:
                raise InputError(f"{place}: {words[0]} needs drain, gate, source and body before its model {known[0]}")
            raise InputError(f"{place}: {words[0]} names no model of {kit.name}; expected {kit.nfet} or {kit.pfet}")
        nets = words[1:5]
        if not all(re.fullmatch(r"\w+", net) for net in nets):
            raise InputError(f"{place}: {words[0]} has a terminal that is no net name: {' '.join(nets)}")
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise InputError(f"{place}: {words[0]}: {word!r} is no parameter")
            values[key.lower()] = value
        size = []
        for key in ("w", "l"):
            if key not in values:
                raise InputError(f"{place}: {words[0]} gives no {key.upper()}")
            micrometres = _micrometres(values[key], kit)
            if micrometres is None:
                raise InputError(f"{place}: {words[0]}: {key.upper()}={values[key]} is no length")
            size.append(micrometres)
        devices.append(Device(words[0][1:], models[words[5]], *nets, *size))
    if ports is None:
        raise InputError(f"{where}: no .subckt line")
    if not devices:
        raise InputError(f"{where}: no devices")
    names = [device.name for device in devices]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise InputError(f"{where}: device {twice[0]} is named twice")
    return ports, devices


@functools.lru_cache(maxsize=32)
def _parsed(stamp, pdk):
    return parse_netlist(Path(stamp[0]).read_text(), stamp[0], find_kit(pdk))


def read_netlist(cell, pdk, root=cells.ROOT):
    """Ports and devices of build/PDK/netlist/CELL.spice, rendered first where it is missing."""
    find_kit(pdk)
    path = Path(root) / "build" / pdk / "netlist" / f"{cell}.spice"
    if not path.is_file():
        netlist.build(cell, pdk, root)
    return _parsed(_stamp(path), pdk)


def devices(cell, pdk, root=cells.ROOT):
    """The devices of a cell's netlist on a kit, with their netlist sizes."""
    return list(read_netlist(cell, pdk, root)[1])


def _stamp(path):
    """A file's path with its time and size, so that a cache sees when the file changes."""
    status = Path(path).stat()
    return str(path), status.st_mtime_ns, status.st_size


@functools.lru_cache(maxsize=16)
def _fit(stamp):
    return fit.load(stamp[0])


@functools.lru_cache(maxsize=1024)
def _geometries(stamp, kind, w, l):
    """(weight, parameters) of the grid geometries around a device, as plain floats, because numpy's 0-d
    arrays cost more in each of the many small evaluations."""
    table = _fit(stamp)["devices"][kind]["parameters"]
    return tuple((float(weight), {key: float(value) for key, value in p.items()})
                 for weight, p in compact.neighbours(table, w, l) if weight > 1e-12)


def _fit_stamp(pdk, corner, root):
    path = fit.committed(pdk, corner, root)
    if not path.is_file():
        fit.load(path)
    return _stamp(path)


@functools.lru_cache(maxsize=16)
def _description(cell, stamp, root):
    return cells.description(cell, root)


@functools.lru_cache(maxsize=256)
def _plan(topology, nets, fixed, wanted):
    """Levels of blocks in the order of solution, for the nets that the wanted nets need.

    Nets joined by a channel form one block, and blocks that drive each other's gates are merged, so a
    block is solved once every block that it depends on is known. Each block is (nets, devices, inputs),
    where inputs are the fixed nets that reach it."""
    unknown = [net for net in range(nets) if net not in fixed]
    parent = {net: net for net in unknown}

    def top(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for drain, _, source, _ in topology:
        if drain in parent and source in parent:
            parent[top(drain)] = top(source)

    # Group nets joined by channels
    groups = {}
    for net in unknown:
        groups.setdefault(top(net), set()).add(net)
    owner = {net: top(net) for net in unknown}
    members = {group: set() for group in groups}
    for index, (drain, _, source, _) in enumerate(topology):
        for net in (drain, source):
            if net in owner:
                members[owner[net]].add(index)
    needs = {group: {owner[net] for index in members[group] for net in topology[index] if net in owner} - {group}
             for group in groups}

    # Merge groups that drive each other
    reach = {group: set(needs[group]) for group in groups}
    for _ in range(len(groups)):
        for group in groups:
            for other in list(reach[group]):
                reach[group] |= reach[other]
    merged = {}
    for group in groups:
        merged[group] = min([group] + [other for other in reach[group] if group in reach[other]])
    blocks = {}
    for group in groups:
        entry = blocks.setdefault(merged[group], [set(), set(), set()])
        entry[0] |= groups[group]
        entry[1] |= members[group]
        entry[2] |= {merged[other] for other in needs[group]}
    for head, entry in blocks.items():
        entry[2].discard(head)

    # Keep the blocks the wanted nets need
    chosen, queue = set(), [merged[owner[net]] for net in wanted if net in owner]
    while queue:
        head = queue.pop()
        if head not in chosen:
            chosen.add(head)
            queue.extend(blocks[head][2])
    inputs, depth = {}, {}

    def settle(head):
        if head not in depth:
            below = [settle(other) for other in blocks[head][2]]
            depth[head] = 1 + max(below, default=-1)
            found = {net for index in blocks[head][1] for net in topology[index] if net in fixed}
            inputs[head] = found.union(*(inputs[other] for other in blocks[head][2]))
        return depth[head]

    for head in chosen:
        settle(head)
    levels = [[] for _ in range(1 + max(depth.values(), default=-1))]
    for head in sorted(chosen):
        nets_, devices_, _ = blocks[head]
        levels[depth[head]].append((tuple(sorted(nets_)), tuple(sorted(devices_)), frozenset(inputs[head])))
    return tuple(tuple(level) for level in levels)


@functools.lru_cache(maxsize=512)
def _layout(owners, weights, terminals, polarity, chosen):
    """Rows of the grid geometries of a set of devices, their blend, terminals and polarity."""
    owners, weights = np.frombuffer(owners, dtype=int), np.frombuffer(weights)
    terminals, polarity = np.frombuffer(terminals, dtype=int).reshape(-1, 4), np.frombuffer(polarity)[:, None, None]
    members = np.array(chosen)
    rows = np.flatnonzero(np.isin(owners, members))
    local = np.searchsorted(members, owners[rows])
    counts = np.bincount(local, minlength=len(members))
    blend = np.zeros((len(members), len(rows)))
    blend[local, np.arange(len(rows))] = weights[rows]
    shared = np.isin(local, np.flatnonzero(counts > 1))
    return dict(members=members, rows=rows, local=local, single=np.flatnonzero(counts == 1),
                single_rows=np.array([np.flatnonzero(local == device)[0] for device in range(len(members))
                                      if counts[device] == 1], dtype=int),
                first_rows=np.array([np.flatnonzero(local == device)[0] for device in range(len(members))]),
                several=np.flatnonzero(counts > 1), simple=bool(np.all(counts == 1)), shared=shared,
                blend=blend[counts > 1][:, shared], terminals=terminals[members][local],
                polarity=polarity[members][local], nfet=polarity[members][local] > 0)


class Cell:
    """A cell's devices at one corner, with the weighted parameters of the grid geometries around each device,
    one row per mismatch draw.

    The topology lists each device's channel, then the junctions from its drain and source to its body, each a
    branch of its own that starts at the junction's diffusion and ends at the body."""

    def __init__(self, name, table, ports, devices, parameters, draws=1, iterations=ITERATIONS):
        self.name, self.table, self.ports, self.devices = name, table, list(ports), list(devices)
        self.parameters, self.draws, self.iterations = parameters, draws, iterations
        nets = list(ports)
        for device in devices:
            nets += [net for net in (device.drain, device.gate, device.source, device.body) if net not in nets]
        self.nets = nets
        self.index = {net: place for place, net in enumerate(nets)}
        channels = tuple((self.index[d.drain], self.index[d.gate], self.index[d.source], self.index[d.body])
                         for d in devices)
        self.terminals = np.array(channels)
        self.polarity = np.array([1.0 if d.kind == "nfet" else -1.0 for d in devices])[:, None, None]

        # Junctions of each diffusion that is not tied to its body, with the blended conductance of the device
        junctions, conductance = [], []
        for place, device in enumerate(devices):
            blended = compact.blend([(weight, values["gleak"]) for weight, values in parameters[device.name]])
            for end in (channels[place][0], channels[place][2]):
                if end != channels[place][3]:
                    body = channels[place][3]
                    junctions.append((end, body, body, body))
                    conductance.append(float(blended))
        self.topology = channels + tuple(junctions)
        self.conductance = np.array(conductance)[:, None, None]

        # Stack parameters, one row per grid geometry
        owners, weights, rows = [], [], []
        for place, device in enumerate(devices):
            for weight, values in parameters[device.name]:
                owners.append(place)
                weights.append(weight)
                rows.append(values)
        self.owners, self.weights = np.array(owners), np.array(weights)
        if draws == 1:
            self.stacked = {key: np.array([row[key] for row in rows], dtype=float).reshape(-1, 1, 1)
                            for key in compact.NAMES}
        else:
            self.stacked = {key: np.stack([np.broadcast_to(np.asarray(row[key], dtype=float), (draws, 1))
                                           for row in rows]) for key in compact.NAMES}
        self.widths = np.array([devices[owner].w for owner in owners])[:, None, None]
        self.lengths = np.array([devices[owner].l for owner in owners])[:, None, None]
        self._groups, self._solved = {}, {}

    @property
    def kinds(self):
        return {device.name: device.kind for device in self.devices}

    @property
    def sizes(self):
        return {device.name: (device.w, device.l) for device in self.devices}

    def subset(self, start, stop):
        """The same cell with the draws from start to stop only."""
        other = object.__new__(Cell)
        other.__dict__.update(self.__dict__)
        other.stacked = {key: value[:, start:stop] for key, value in self.stacked.items()}
        other.draws = min(stop, self.draws) - start
        other._groups, other._solved = {}, {}
        return other

    def _group(self, chosen):
        """Rows, weights and parameters of a set of devices, kept for the next call."""
        found = self._groups.get(chosen)
        if found is None:
            found = dict(_layout(self.owners.tobytes(), self.weights.tobytes(), self.terminals.tobytes(),
                                 self.polarity.tobytes(), chosen))
            rows = found["rows"]
            found.update(parameters={key: value[rows] for key, value in self.stacked.items()},
                         widths=self.widths[rows], lengths=self.lengths[rows])
            self._groups[chosen] = found
        return found

    def currents(self, chosen, voltages, moved=None, step=STEP):
        """Current from drain to source of the chosen branches, channels and junctions, at the voltages of every
        net, shape (1 + raised, branches, draws, points).

        moved, shape (raised, branches), names for each further copy the net that is raised by step on
        each branch. The copies keep the orientation of the first, so a device whose drain and source
        meet is not turned round by the step."""
        count = len(self.devices)
        if max(chosen) < count:
            return self._channels(chosen, voltages, moved, step)
        split = self._groups.get(("split", chosen))
        if split is None:
            order = np.array(chosen)
            split = (np.flatnonzero(order < count), tuple(int(place) for place in order[order < count]),
                     np.flatnonzero(order >= count), np.array([self.topology[place][:3:2] for place in order[order >= count]]),
                     self.conductance[order[order >= count] - count])
            self._groups[("split", chosen)] = split
        places, devices, joins, ends, conductance = split
        raised = 0 if moved is None else len(moved)
        found = np.empty((1 + raised, len(chosen)) + voltages.shape[1:])
        if devices:
            found[:, places] = self._channels(devices, voltages, None if moved is None else np.asarray(moved)[:, places],
                                              step)

        # A junction's current is linear in its voltage, so it keeps its sign where that turns
        junction = {"gleak": conductance}
        found[0, joins] = compact.junction(junction, voltages[ends[:, 0]] - voltages[ends[:, 1]])
        if raised:
            shift = np.asarray(moved)[:, joins]
            found[1:, joins] = found[0, joins] + compact.junction(junction, step * (
                (shift == ends[:, 0]).astype(float) - (shift == ends[:, 1]))[..., None, None])
        return found

    def _channels(self, chosen, voltages, moved=None, step=STEP):
        """Current from drain to source of the chosen channels, as currents() gives it."""
        group = self._group(chosen)
        terminals = voltages[group["terminals"]]
        drain, source = terminals[:, 0], terminals[:, 2]
        polarity = group["polarity"]
        turned = (drain < source) == group["nfet"]
        if moved is not None:
            raised = step * (group["terminals"][None] == np.asarray(moved)[:, group["local"], None])
            terminals = np.concatenate([terminals[None], terminals[None] + raised[..., None, None]])
        else:
            terminals = terminals[None]
        drain, gate, source, body = (terminals[:, :, place] for place in range(4))
        drain_end = np.where(turned, source, drain)
        source_end = np.where(turned, drain, source)
        parts = compact.channel(group["parameters"], group["widths"], group["lengths"], polarity * (gate - source_end),
                                polarity * (drain_end - source_end), polarity * (source_end - body))
        sign = np.where(turned, -polarity, polarity)
        if group["simple"]:
            return sign * parts

        # Blend geometries as compact.blend does
        magnitude = np.empty(parts.shape[:-3] + (len(group["members"]),) + parts.shape[-2:])
        magnitude[..., group["single"], :, :] = parts[..., group["single_rows"], :, :]
        logs = np.log(np.maximum(parts[..., group["shared"], :, :], 1e-300))
        magnitude[..., group["several"], :, :] = np.exp(np.einsum("dr,...rxy->...dxy", group["blend"], logs))
        return sign[group["first_rows"]] * magnitude


def load_cell(pdk, corner, sizes=None, draws=0, seed=1, root=cells.ROOT, cell="p10t"):
    """A cell at a corner from its netlist and the committed fit, with mismatch draws from the tt table.

    Sizes, {device: (w, l)} in um, replace the netlist's own."""
    find_kit(pdk)
    path = Path(root) / "cells" / f"{cell}.toml"
    table = _description(cell, _stamp(path), str(root)) if path.is_file() else cells.description(cell, root)
    ports, found = read_netlist(cell, pdk, root)
    where = Path(root) / "build" / pdk / "netlist" / f"{cell}.spice"
    if sorted(ports) != sorted(table["ports"]):
        raise InputError(f"{where}: ports {' '.join(ports)} differ from those of cells/{cell}.toml: "
                         f"{' '.join(table['ports'])}")
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.body)}
    for node in table["stored"]:
        if node not in nets or node in ports:
            raise InputError(f"{where}: stored node {node} of cells/{cell}.toml is no inner net of the cell")
    if sizes:
        names = {device.name for device in found}
        if extra := sorted(set(sizes) - names):
            raise InputError(f"size given for {extra[0]}, which is no device of {where}")
        found = [dataclasses.replace(device, w=float(sizes[device.name][0]), l=float(sizes[device.name][1]))
                 if device.name in sizes else device for device in found]

    stamp = _fit_stamp(pdk, corner, root)
    parameters = {}
    if draws:
        tables = _fit(_fit_stamp(pdk, "tt", root))
        generator = np.random.default_rng(seed)
    for device in found:
        parts = _geometries(stamp, device.kind, device.w, device.l)
        if draws:
            sigma_vt, sigma_beta = fit.mismatch_sigma(tables["devices"][device.kind]["mismatch"], device.w, device.l)
            shift = generator.normal(0.0, sigma_vt * 1e-3, draws)[:, None]
            factor = np.exp(generator.normal(0.0, sigma_beta, draws))[:, None]
            parts = [(weight, dict(p, vt0=p["vt0"] + shift, vt_edge=p["vt_edge"] + shift, kp=p["kp"] * factor,
                                   kp_edge=p["kp_edge"] * factor)) for weight, p in parts]
        parameters[device.name] = parts
    return Cell(cell, table, ports, found, parameters, max(draws, 1))


# Levels

def _voltage(level, data):
    if level in ("vdd", "precharge"):
        return VDD
    if level == "0":
        return 0.0
    bit = np.asarray(data, dtype=float)
    return bit * VDD if level == "data" else (1 - bit) * VDD


def levels(cell, mode, data=0):
    """Voltage of every port in a mode, with a precharged line held at VDD and data the bit written."""
    found = {cell.table["supply"]: VDD, cell.table["ground"]: 0.0}
    for port, level in cell.table["control"][mode].items():
        found[port] = _voltage(level, data)
    return found


def moving(cell):
    """Row lines whose write level differs from their hold level, each with its write level."""
    hold, write = cell.table["control"]["hold"], cell.table["control"]["write"]
    return {port: write[port] for port in write
            if port in cell.table["rows"] and write[port] in ("vdd", "0") and _voltage(hold[port], 0) != _voltage(write[port], 0)}


def write_levels(cell, wordline, data):
    """Ports of the write sweep with the wordline at a level: a moving line whose write level is VDD follows
    the wordline, one whose write level is 0 follows VDD less the wordline."""
    found = levels(cell, "write", data)
    for port, level in moving(cell).items():
        found[port] = wordline if level == "vdd" else VDD - wordline
    return found


# Newton's method on the currents into the nets

def _incidence(cell, nets, chosen):
    """+1 where a device's source is the net and -1 where its drain is, so that a row sums the currents into
    its net."""
    key = ("incidence", tuple(nets), chosen)
    if key not in cell._groups:
        cell._groups[key] = np.array([[float(cell.topology[device][2] == net) - float(cell.topology[device][0] == net)
                                       for device in chosen] for net in nets])
    return cell._groups[key]


def _balance(incidence, current):
    """Current into each net and its change with the net's own voltage, and the log of the current flowing
    in over the current flowing out and its change, each (nets, draws, points), for nets that each own
    their devices."""
    flows = incidence[:, :, None, None, None] * np.swapaxes(current, 0, 1)[None]
    base, rise = flows[:, :, 0], (flows[:, :, 1] - flows[:, :, 0]) / STEP
    inward = base > 0
    gain = np.maximum(np.where(inward, base, 0.0).sum(axis=1), TINY)
    loss = np.maximum(np.where(inward, 0.0, -base).sum(axis=1), TINY)
    rate = np.where(inward, rise / gain[:, None], rise / loss[:, None]).sum(axis=1)
    rate = np.where((gain > TINY) & (loss > TINY), rate, np.nan)
    return base.sum(axis=1), rise.sum(axis=1), np.log(gain / loss), rate


def _scan(cell, voltages, nets, chosen, incidence, low, high):
    """Bracket of each net's root among trial voltages spread towards either rail, each (nets, draws, points),
    and a first value inside it by the log of the current in over the current out."""
    span = high - low
    trials = np.sort(np.stack([low + np.minimum(offset, span / 2) for offset in SCAN]
                              + [high - np.minimum(offset, span / 2) for offset in SCAN]), axis=0)
    count, width = len(trials), voltages.shape[-1]
    tiled = np.concatenate([voltages] * count, axis=-1)
    tiled[nets] = np.concatenate(list(trials), axis=-1)
    flows = incidence[:, :, None, None] * cell.currents(chosen, tiled)[0][None]
    gain = np.maximum(np.where(flows > 0, flows, 0.0).sum(axis=1), TINY)
    loss = np.maximum(np.where(flows > 0, 0.0, -flows).sum(axis=1), TINY)
    ratio = np.log(gain / loss).reshape(len(nets), cell.draws, count, width)
    place = np.argmax(np.concatenate([ratio <= 0, np.ones_like(ratio[:, :, :1], dtype=bool)], axis=2), axis=2)
    ends = np.concatenate([low[None], trials, high[None]])
    ends = np.broadcast_to(ends[:, None], (count + 2, len(nets)) + ends.shape[1:])
    below = np.take_along_axis(ends, place[None], axis=0)[0]
    above = np.take_along_axis(ends, place[None] + 1, axis=0)[0]
    padded = np.concatenate([np.full_like(ratio[:, :, :1], np.inf), ratio, np.full_like(ratio[:, :, :1], -np.inf)], axis=2)
    first = np.take_along_axis(padded, place[:, :, None], axis=2)[:, :, 0]
    second = np.take_along_axis(padded, place[:, :, None] + 1, axis=2)[:, :, 0]
    with np.errstate(invalid="ignore"):
        share = np.clip(np.nan_to_num(first / (first - second), nan=0.5), 0.0, 1.0)

    # Keep the whole range where a trial failed
    unknown = np.isnan(ratio).any(axis=2)
    below, above = np.where(unknown, low, below), np.where(unknown, high, above)
    return below, above, below + share * (above - below)


def _solve_nets(cell, voltages, blocks, low, high, tolerance, cold=None):
    """Nets that each form a block of their own, side by side, by Newton's method kept inside a bracket.

    The current into such a net falls as its voltage rises, so each evaluation shrinks the bracket. The
    Newton step is taken on the log of the current flowing in over the current flowing out, against the
    log of the distance to the nearest voltage beyond the net where the current of one side vanishes (the
    far end of one of its devices, or the bracket's edge). A device in weak inversion makes that log ratio
    nearly linear in the voltage, and one in strong inversion near its far end makes it nearly linear in
    the log of the distance. A plain Newton step on the current comes next, and the bracket is halved
    where neither step stays inside it and halves the step before, or follows a halving."""
    nets = np.array([block[0][0] for block in blocks])
    chosen = tuple(sorted(device for block in blocks for device in block[1]))
    owner = {device: block[0][0] for block in blocks for device in block[1]}
    moved = np.array([[owner[device] for device in chosen]])
    incidence = _incidence(cell, nets, chosen)
    other = np.array([cell.topology[device][2] if cell.topology[device][0] == owner[device] else cell.topology[device][0]
                      for device in chosen])
    member = (incidence != 0)[:, :, None, None]
    value = voltages[nets]
    low = np.broadcast_to(low, value.shape)
    high = np.broadcast_to(high, value.shape)
    below, above = low.copy(), high.copy()
    if cold is not None and cold.any():
        found = _scan(cell, voltages, nets, chosen, incidence, low[0], high[0])
        below, above, value = (np.where(cold, new, old) for new, old in zip(found, (below, above, value)))

    # Iterate on unsettled columns only
    columns = np.arange(value.shape[-1])
    part = voltages.copy()
    guess, floor, ceiling = value, below, above
    previous = ceiling - floor
    halved = np.ones(guess.shape, dtype=bool)
    plain = np.zeros(guess.shape, dtype=bool)
    last = np.full(guess.shape, np.inf)
    for _ in range(cell.iterations):
        part[nets] = guess
        current, slope, ratio, rate = _balance(incidence, cell.currents(chosen, part, moved))

        # Switch steps where the log ratio fell less than fourfold
        plain ^= np.abs(ratio) > np.abs(last) / 4
        last = ratio
        floor = np.where(current >= 0, guess, floor)
        ceiling = np.where(current <= 0, guess, ceiling)
        ends = part[other][None]
        upward = ratio > 0
        target = np.where(upward, np.minimum(ceiling, np.where(member & (ends > guess[:, None]), ends, np.inf).min(axis=1)),
                          np.maximum(floor, np.where(member & (ends < guess[:, None]), ends, -np.inf).max(axis=1)))
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            distance = target - guess
            toward = target - distance * np.exp(ratio / (rate * distance))
            linear = guess - current / slope
        following = (floor + ceiling) / 2
        taken = np.zeros(guess.shape, dtype=bool)
        toward = np.where(rate < 0, toward, np.nan)
        linear = np.where(slope < 0, linear, np.nan)
        for step in (np.where(plain, linear, toward), np.where(plain, toward, linear)):
            good = ~taken & (step >= floor) & (step <= ceiling) & ((np.abs(step - guess) <= previous / 2) | halved)
            following = np.where(good, step, following)
            taken |= good
        room = ceiling - floor > tolerance
        following = np.where(room, np.clip(following, floor + tolerance / 2, ceiling - tolerance / 2), following)
        previous, halved = np.abs(following - guess), ~taken
        guess = following
        with np.errstate(divide="ignore", invalid="ignore"):
            near = (previous <= tolerance) & (np.abs(current / slope) <= tolerance)
        going = ~np.all(near | ~room, axis=(0, 1))
        if not going.all():
            value[..., columns[~going]] = guess[..., ~going]
            columns = columns[going]
            if not columns.size:
                voltages[nets] = value
                return
            part, guess, floor, ceiling = part[..., going], guess[..., going], floor[..., going], ceiling[..., going]
            previous, halved, plain, last = previous[..., going], halved[..., going], plain[..., going], last[..., going]
    raise SolveError(f"{cell.name}: nets {', '.join(cell.nets[net] for net in nets)} did not converge in "
                     f"{cell.iterations} iterations")


def _solve_block(cell, voltages, block, low, high, tolerance):
    """Nets that depend on each other, by Newton's method with each step limited to LIMIT.

    A step is kept where it lowers the sum of the squared currents into the nets, each over the current
    through its net where the step began, and is halved where it does not, so that an iteration cannot
    swing between two points."""
    nets = np.array(block[0])
    chosen = block[1]
    moved = np.repeat(nets[:, None], len(chosen), axis=1)
    incidence = _incidence(cell, nets, chosen)
    value = voltages[nets]
    low = np.broadcast_to(low, value.shape[1:])
    high = np.broadcast_to(high, value.shape[1:])
    base, direction = value.copy(), np.zeros(value.shape)
    weight = np.ones(value.shape)
    merit = np.full(value.shape[1:], np.inf)
    share = np.ones(value.shape[1:])
    done = np.zeros(value.shape[1:], dtype=bool)
    pressed = np.zeros(value.shape[1:], dtype=bool)
    columns = np.arange(value.shape[-1])
    step_ = min(STEP, max(10 * tolerance, 1e-11))
    for count in range(cell.iterations):
        # Relax columns that Newton's method has not settled, one net at a time, then start again from there
        if count and count % RELAX == 0:
            part = voltages[..., columns]
            part[nets] = value[..., columns]
            for _ in range(2):
                for net in nets:
                    members = tuple(device for device in chosen
                                    if net in (cell.topology[device][0], cell.topology[device][2]))
                    _solve_nets(cell, part, [((net,), members, frozenset())], low[..., columns], high[..., columns],
                                tolerance)
            value[..., columns] = np.where(done[..., columns], value[..., columns], part[nets])
            merit[..., columns] = np.where(done[..., columns], merit[..., columns], np.inf)
        part = voltages[..., columns]
        guess = value[..., columns]
        part[nets] = guess
        current = cell.currents(chosen, part, moved, step_)
        flows = np.tensordot(incidence, current, axes=(1, 1))
        through = np.maximum(np.tensordot(np.abs(incidence), np.abs(current[0]), axes=(1, 0)), TINY)

        # Hold a net against a bound that its current pushes it into
        pinned = (((high[..., columns] - guess <= tolerance) & (flows[:, 0] > 0))
                  | ((guess - low[..., columns] <= tolerance) & (flows[:, 0] < 0)))
        balance = np.where(pinned, 0.0, flows[:, 0])

        # Keep the step where it lowers the weighted currents or is short, and halve it where not
        better = ((((balance / weight[..., columns]) ** 2).sum(axis=0) < merit[..., columns]) | pressed[..., columns]
                  | (np.abs(share[..., columns] * direction[..., columns]).max(axis=0) <= TRUST))
        residual = np.moveaxis(balance, 0, -1)[..., None]
        jacobian = np.moveaxis((flows[:, 1:] - flows[:, :1]) / step_, (0, 1), (-2, -1))
        jacobian = np.where(np.moveaxis(pinned, 0, -1)[..., None], np.eye(len(nets)), jacobian)
        try:
            step = np.moveaxis(np.linalg.solve(jacobian, -residual)[..., 0], -1, 0)
        except np.linalg.LinAlgError:
            raise SolveError(f"{cell.name}: nets {', '.join(cell.nets[net] for net in nets)} meet a singular "
                             "Jacobian") from None
        size = np.abs(step).max(axis=0)
        with np.errstate(divide="ignore", invalid="ignore"):
            scale = np.minimum(1.0, LIMIT / size)

            # Stop short of a bound, where a channel whose ends meet turns round, unless the net is about to
            # settle against it
            room = np.where(step > 0, high[..., columns] - guess, guess - low[..., columns])
            bounded = (np.abs(step) * scale > 0.9 * room) & (room > 0)
            reach = np.where(room > 100 * tolerance, 0.9 * room, room)
            scale = np.minimum(scale, np.where(bounded, reach / np.abs(step), np.inf).min(axis=0))
        pressed[..., columns] = better & np.any(bounded, axis=0)
        base[..., columns] = np.where(better, guess, base[..., columns])
        direction[..., columns] = np.where(better, scale * step, direction[..., columns])
        weight[..., columns] = np.where(better, through, weight[..., columns])
        merit[..., columns] = np.where(better, ((balance / through) ** 2).sum(axis=0), merit[..., columns])
        share[..., columns] = np.where(better, 1.0, share[..., columns] / 2)
        value[..., columns] = np.clip(base[..., columns] + share[..., columns] * direction[..., columns],
                                      low[..., columns], high[..., columns])

        # Settle nets pressed against a bound, and keep every settled point
        done[..., columns] |= better & np.all((np.abs(step) <= tolerance) | (room <= tolerance), axis=0)
        value[..., columns] = np.where(done[..., columns], np.where(better, guess, base[..., columns]),
                                       value[..., columns])
        columns = columns[~np.all(done[..., columns], axis=0)]
        if not columns.size:
            voltages[nets] = value
            return
    raise SolveError(f"{cell.name}: nets {', '.join(cell.nets[net] for net in nets)} did not converge in "
                     f"{cell.iterations} iterations")


def solve(cell, fixed, wanted=None, start=None, tolerance=TOLERANCE):
    """Voltages of every net, shape (nets, draws, points), with the nets of fixed ({net: volts}) held and
    the nets that the wanted nets need solved (every net where wanted is None).

    start gives first values of unknown nets; the others start midway between the lowest and highest
    fixed voltage, which bound every net."""
    shape = np.broadcast_shapes((cell.draws, 1), *(np.shape(value) for value in fixed.values()))
    voltages = np.full((len(cell.nets),) + shape, np.nan)
    for net, value in fixed.items():
        voltages[cell.index[net]] = value
    held = frozenset(cell.index[net] for net in fixed)
    rows = sorted(held)
    low, high = voltages[rows].min(axis=0), voltages[rows].max(axis=0)
    wanted = frozenset(range(len(cell.nets)) if wanted is None else (cell.index[net] for net in wanted))
    plan = _plan(cell.topology, len(cell.nets), held, wanted)
    cold = np.zeros(voltages.shape, dtype=bool)
    for level in plan:
        for nets, _, _ in level:
            for net in nets:
                given = (start or {}).get(cell.nets[net])
                given = np.full(shape, np.nan) if given is None else np.broadcast_to(given, shape)
                cold[net] = np.isnan(given)
                voltages[net] = np.where(cold[net], (low + high) / 2, given)
    for level in plan:
        # Reuse blocks solved with the same inputs
        keys, fresh = {}, []
        for block in level:
            nets, members, _ = block
            outside = sorted({net for device in members for net in cell.topology[device]} - set(nets))
            keys[nets] = (nets, members, tolerance, shape, voltages[outside + list(nets)].tobytes(),
                          cold[list(nets)].tobytes(), low.tobytes(), high.tobytes())
            if keys[nets] in cell._solved:
                voltages[list(nets)] = cell._solved[keys[nets]]
            else:
                fresh.append(block)
        singles = [block for block in fresh if len(block[0]) == 1]
        if singles:
            _solve_nets(cell, voltages, singles, low, high, tolerance, cold[[block[0][0] for block in singles]])
        for block in fresh:
            if len(block[0]) > 1:
                _solve_block(cell, voltages, block, low, high, tolerance)
        for nets, _, _ in fresh:
            if len(cell._solved) >= MEMORY:
                cell._solved.pop(next(iter(cell._solved)))
            cell._solved[keys[nets]] = voltages[list(nets)].copy()
    return voltages


def into(cell, voltages, net):
    """Current into a net from the devices whose channel ends there, A, shape (draws, points)."""
    place = cell.index[net]
    chosen = tuple(device for device, (drain, _, source, _) in enumerate(cell.topology) if place in (drain, source))
    if not chosen:
        return np.zeros(voltages.shape[1:])
    return np.tensordot(_incidence(cell, [place], chosen)[0], cell.currents(chosen, voltages)[0], axes=(0, 0))


def around(cell, net):
    """Nets at any terminal of the devices whose channel ends at a net."""
    place = cell.index[net]
    return sorted({cell.nets[other] for drain, gate, source, body in cell.topology if place in (drain, source)
                   for other in (drain, gate, source, body)})


def forced(cell, mode, nodes, wanted=None):
    """{net: volts} of a mode with some nets forced ({net: volts})."""
    voltages = solve(cell, {**levels(cell, mode), **nodes}, wanted)
    return {net: voltages[place] for net, place in cell.index.items()}


# Butterflies

def _reach(cell, fixed, wanted):
    """Fixed nets that reach the wanted nets, or the devices at them, once the other fixed nets are held."""
    held = frozenset(cell.index[net] for net in fixed)
    plan = _plan(cell.topology, len(cell.nets), held, frozenset(cell.index[net] for net in wanted))
    found = set().union(*(inputs for level in plan for _, _, inputs in level))
    return {cell.nets[net] for net in found} | (set(wanted) & set(fixed))


def _along(sweep, values, where, points):
    """Values of a sweep over a uniform grid, in blocks of points, read at other voltages of the same range."""
    step = sweep[1] - sweep[0]
    offset = np.arange(sweep.size) // points * points
    place = np.clip(where / step, 0, points - 1 - 1e-9)
    index = np.floor(place).astype(int)
    share = place - index
    low = np.take_along_axis(values, offset + index, axis=-1)
    high = np.take_along_axis(values, offset + index + 1, axis=-1)
    return low + share * (high - low)


def _curves(cell, modes, points):
    """Q swept with every other net solved, and QB swept with every other net solved, in each mode side by
    side: the grid, the voltages of the first sweep, shape (nets, draws, modes, points), and QB of the
    first and Q of the second, each (draws, modes, points).

    A mode whose levels differ from an earlier one's only on ports that reach neither curve shares that
    mode's curves."""
    true, false = cell.table["stored"]
    grid = np.linspace(0.0, VDD, points)
    first_wanted = [false] + around(cell, true)
    ports = set(cell.ports)
    reach = sorted(_reach(cell, ports | {true}, first_wanted) | _reach(cell, ports | {false}, [true]))
    signatures, unique = [], []
    for mode in modes:
        signature = tuple(levels(cell, mode).get(net) for net in reach)
        if signature not in signatures:
            signatures.append(signature)
            unique.append(mode)
    order = [signatures.index(tuple(levels(cell, mode).get(net) for net in reach)) for mode in modes]
    sweep = np.tile(grid, len(unique))
    fixed = {port: np.repeat([levels(cell, mode)[port] for mode in unique], points) for port in cell.ports}
    first = solve(cell, {**fixed, true: sweep}, first_wanted)

    # Start the QB sweep from the Q sweep mirrored
    mirrored = first[cell.index[false]]
    start = {net: _along(sweep, first[place], mirrored, points) for net, place in cell.index.items()
             if net not in fixed and net != true}
    start[true] = mirrored
    second = solve(cell, {**fixed, false: sweep}, [true], start)
    first = first.reshape(first.shape[:2] + (len(unique), points))[:, :, order]
    second = second[cell.index[true]].reshape((cell.draws, len(unique), points))[:, order]
    return grid, first, first[cell.index[false]], second


def _lobes(grid, forced_q, forced_qb):
    return np.array([SNM.lobes(list(zip(grid.tolist(), first.tolist())), list(zip(second.tolist(), grid.tolist())))
                     for first, second in zip(forced_q, forced_qb)])


def butterfly(cell, mode="hold", points=CURVE_POINTS):
    """Both transfer curves, Q forced and QB forced, as arrays of shape (draws, points)."""
    grid, _, forced_q, forced_qb = _curves(cell, [mode], points)
    return np.broadcast_to(grid, forced_q[:, 0].shape), forced_q[:, 0], forced_qb[:, 0]


def margins(cell, mode="hold", points=CURVE_POINTS):
    """Side in V of the largest square in the lobe around Q = 0 and Q = 1, for each draw."""
    grid, _, forced_q, forced_qb = _curves(cell, [mode], points)
    return _lobes(grid, forced_q[:, 0], forced_qb[:, 0])


# Write margin

def _old_state_left(current, other, grid, bits):
    """Whether a stable state that holds the old value is left, for each draw and written bit, from the
    current into Q and QB along the Q-forced curve, each (draws, bits, points): a falling zero of the
    current where Q and QB lie the old way round."""
    falling = (current[..., :-1] > 0) & (current[..., 1:] <= 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = current[..., :-1] / (current[..., :-1] - current[..., 1:])
    gap = grid[:-1] + share * (grid[1] - grid[0]) - (other[..., :-1] + share * (other[..., 1:] - other[..., :-1]))
    old = np.where(np.asarray(bits)[:, None] == 0, gap > 0, gap < 0)
    return np.any(falling & old, axis=-1)


def write_margins(cell, points=WRITE_POINTS, bits=(0, 1)):
    """VDD less the wordline level at which the old state is lost, in V, shape (draws, bits).

    Each bisection step solves the Q-forced curve at every draw's and bit's own level at once, starting
    from the mean of the solutions at the two ends of each bracket. The fits cover gate voltages up to
    VDD only, so the sweep stops there, and a draw that is not written by then is given 0 mV, the most
    that its margin can be."""
    true, false = cell.table["stored"]
    grid = np.linspace(0.0, VDD, points)
    data = np.repeat(np.asarray(bits, dtype=float), points)
    sweep = np.tile(grid, len(bits))
    wanted = [false] + around(cell, true)
    shape = (cell.draws, len(bits), points)
    low = np.zeros((cell.draws, len(bits)))
    high = np.full((cell.draws, len(bits)), VDD)

    def fixed(level, columns=slice(None)):
        found = {**write_levels(cell, np.repeat(level, points, axis=1), data), true: sweep}
        return {net: value[..., columns] if np.ndim(value) else value for net, value in found.items()}

    # Solve nets no moving line reaches once
    held = frozenset(cell.index[net] for net in fixed(high))
    lines = {cell.index[port] for port in moving(cell)}
    plan = _plan(cell.topology, len(cell.nets), held, frozenset(cell.index[net] for net in wanted))
    static = [(cell.nets[net], inputs) for level in plan for nets, _, inputs in level if not inputs & lines
              for net in nets]
    kept = {}
    if static:
        # Solve one bit where no data line reaches them
        data_lines = {cell.index[port] for port, level in cell.table["control"]["write"].items()
                      if level in ("data", "notdata")}
        alike = not any(inputs & data_lines for _, inputs in static)
        columns = slice(0, points) if alike else slice(None)
        solved = solve(cell, fixed(high, columns), [net for net, _ in static])
        kept = {net: np.tile(solved[cell.index[net]], len(bits)) if alike else solved[cell.index[net]]
                for net, _ in static}

    # Drop points away from the old state's side
    columns = np.arange(sweep.size)
    if false in kept:
        gap = (sweep - kept[false]).reshape(shape)
        old = np.where(np.asarray(bits)[:, None] == 0, gap > 0, gap < 0)
        old[..., 1:] |= old[..., :-1].copy()
        old[..., :-1] |= old[..., 1:].copy()
        columns = np.flatnonzero(np.any(old, axis=0).reshape(-1))
        kept = {net: value[..., columns] for net, value in kept.items()}
    current = np.full((cell.draws, sweep.size), np.nan)
    other = np.full((cell.draws, sweep.size), np.nan)

    def written(level, start):
        voltages = solve(cell, {**fixed(level, columns), **kept}, wanted, start)
        current[..., columns], other[..., columns] = into(cell, voltages, true), voltages[cell.index[false]]
        return voltages, ~_old_state_left(current.reshape(shape), other.reshape(shape), grid, bits)

    # Bisect, starting from the bracket ends' mean
    ends, known = None, None
    for _ in range(WRITE_STEPS):
        middle = (low + high) / 2
        start = None if ends is None else {
            net: np.where(known[0] & known[1], (ends[0][place] + ends[1][place]) / 2, np.nan)
            for net, place in cell.index.items()}
        voltages, done = written(middle, start)
        high = np.where(done, middle, high)
        low = np.where(done, low, middle)
        side = np.repeat(done, points, axis=1)[..., columns]
        if ends is None:
            ends, known = [voltages, voltages], [~side, side]
        else:
            ends = [np.where(side, ends[0], voltages), np.where(side, voltages, ends[1])]
            known = [known[0] | ~side, known[1] | side]

    # Check VDD where no level wrote
    never = np.zeros_like(done)
    if np.any(high == VDD):
        never = ~written(np.full_like(high, VDD), None)[1] & (high == VDD)
    return VDD - np.where(never, VDD, (low + high) / 2)


def write_margin(cell, data, points=WRITE_POINTS):
    """VDD less WL at the flip when writing one bit, in V, for each draw."""
    return write_margins(cell, points, (data,))[:, 0]


# Leakage and read current

def stable_states(cell, mode="hold", points=CURVE_POINTS, curve=None):
    """Every stable state of the nominal cell in a mode, lowest Q first, each {net: volts} within POLISH.

    The zeros of the current into Q along the Q-forced curve bracket the states, and Newton's method
    then solves every net from there with nothing forced."""
    if cell.draws != 1:
        raise InputError("stable states are found on the nominal cell only")
    true = cell.table["stored"][0]
    ports = levels(cell, mode)
    grid = np.linspace(0.0, VDD, points)
    voltages = curve if curve is not None else solve(cell, {**ports, true: grid})
    current = into(cell, voltages, true)[0]

    # Polish every state at once, range ends included
    padded = np.concatenate([[np.inf], current, [-np.inf]])
    places = np.flatnonzero((padded[:-1] > 0) & (padded[1:] <= 0)) - 1
    with np.errstate(invalid="ignore"):
        share = np.nan_to_num(padded[places + 1] / (padded[places + 1] - padded[places + 2]))
    places, share = np.clip(places, 0, points - 2), np.where(places < 0, 0.0, np.where(places > points - 2, 1.0, share))
    start = {net: voltages[index, 0, places] + share * (voltages[index, 0, places + 1] - voltages[index, 0, places])
             for net, index in cell.index.items() if net not in ports}
    fixed = {port: np.full(places.size, value) for port, value in ports.items()}
    states = solve(cell, fixed, start=start, tolerance=POLISH)
    q = states[cell.index[true], 0]
    for place, value in zip(places, q):
        if not grid[max(place - 1, 0)] <= value <= grid[min(place + 2, points - 1)]:
            raise SolveError(f"{cell.name}: the state near Q = {grid[place] * 1e3:.1f} mV went to Q = {value * 1e3:.1f} mV")
    return [{net: float(states[index, 0, column]) for net, index in cell.index.items()} for column in range(places.size)]


def leakage(cell, bit, states=None):
    """Sum of the currents that the ports at VDD in hold deliver, supply included, with the cell holding bit,
    in A, for the nominal cell.

    A strongly-on device turns the last microvolt of a node into more current than the whole cell leaks,
    so the state is solved to POLISH, 10 pV."""
    if cell.draws != 1:
        raise InputError("leakage is evaluated on the nominal cell only")
    true, false = cell.table["stored"]
    held = [state for state in (states or stable_states(cell)) if (state[true] > state[false]) == bool(bit)]
    if not held:
        raise SolveError(f"{cell.name}: the cell holds no {bit} in the hold condition")
    state = held[-1] if bit else held[0]
    voltages = np.array([state[net] for net in cell.nets])[:, None, None]
    hold = cell.table["control"]["hold"]
    sources = [cell.table["supply"]] + [port for port, level in hold.items() if level in ("vdd", "precharge")]
    return float(delivered(cell, voltages, sources)[0, 0])


def _joined(cell, nets):
    """Inner nets joined to some nets by channels that pass no port."""
    found, queue = set(nets), list(nets)
    while queue:
        place = cell.index[queue.pop()]
        for drain, _, source, _ in cell.topology:
            for end, other in ((drain, source), (source, drain)):
                name = cell.nets[other]
                if end == place and name not in found and name not in cell.ports:
                    found.add(name)
                    queue.append(name)
    return found


def delivered(cell, voltages, ports):
    """Sum of the currents that some ports deliver into the cell, A, shape (draws, points)."""
    places = [cell.index[port] for port in ports]
    chosen = tuple(device for device, (drain, _, source, _) in enumerate(cell.topology)
                   if drain in places or source in places)
    if not chosen:
        return np.zeros(voltages.shape[1:])
    return -np.tensordot(_incidence(cell, places, chosen).sum(axis=0), cell.currents(chosen, voltages)[0], axes=(0, 0))


def read_current(cell, start=None):
    """Current into the read bitline held at VDD in the read mode, in A for each draw, at the state whose
    read node is 0.

    start, {net: volts}, can give a state to begin from, such as the hold state that stores 0 there."""
    node, bitline = cell.table["read_node"], cell.table["read_bitline"]
    other = [net for net in cell.table["stored"] if net != node][0]
    ports = levels(cell, "read")

    # Start from the read node at 0, as a .nodeset does
    if start is None:
        begun = solve(cell, {**ports, node: 0.0, other: VDD})
        start = {net: begun[place] for net, place in cell.index.items()}
    voltages = solve(cell, ports, start=start)
    level = voltages[cell.index[node]]
    if np.any(level >= VDD / 2):
        raise SolveError(f"{cell.name}: read node {node} rises to {level.max() * 1e3:.1f} mV in the read mode, "
                         "above VDD/2")
    return delivered(cell, voltages, [bitline])[:, 0]


# Figures

def figures(pdk, corner, sizes=None, root=cells.ROOT, cell="p10t"):
    """Every figure of the benches at one corner, in the benches' units."""
    found = load_cell(pdk, corner, sizes, root=root, cell=cell)
    grid, first, forced_q, forced_qb = _curves(found, ["hold", "read"], CURVE_POINTS)
    hold = _lobes(grid, forced_q[:, 0], forced_qb[:, 0])[0]
    same = np.array_equal(forced_q[:, 0], forced_q[:, 1]) and np.array_equal(forced_qb[:, 0], forced_qb[:, 1])
    read = hold if same else _lobes(grid, forced_q[:, 1], forced_qb[:, 1])[0]
    wm0, wm1 = write_margins(found)[0]
    states = stable_states(found, curve=first[:, :, 0])
    # Start the read from the hold state storing 0
    joined = _joined(found, found.table["stored"])
    low = min(states, key=lambda state: state[found.table["read_node"]]) if states else {}
    low = {net: value for net, value in low.items() if net in joined} or None
    return {"hsnm0_mv": hold[0] * 1e3, "hsnm1_mv": hold[1] * 1e3, "hsnm_mv": min(hold) * 1e3,
            "rsnm_mv": min(read) * 1e3,
            "wm0_mv": wm0 * 1e3, "wm1_mv": wm1 * 1e3, "wm_mv": min(wm0, wm1) * 1e3,
            "leak0_pa": leakage(found, 0, states) * 1e12, "leak1_pa": leakage(found, 1, states) * 1e12,
            "iread_ua": read_current(found, low)[0] * 1e6}


def monte_carlo(pdk, draws=2000, seed=1, sizes=None, root=cells.ROOT, cell="p10t"):
    """HSNM and write margin in mV of each mismatch draw at tt, the worse lobe and direction per draw."""
    found = load_cell(pdk, "tt", sizes, draws=draws, seed=seed, root=root, cell=cell)
    hsnm, wm = [], []
    for start in range(0, draws, DRAW_CHUNK):
        part = found.subset(start, start + DRAW_CHUNK)
        hsnm.append(margins(part, points=DRAW_POINTS).min(axis=1))
        wm.append(write_margins(part, DRAW_POINTS).min(axis=1))
    return {"hsnm_mv": np.concatenate(hsnm) * 1e3, "wm_mv": np.concatenate(wm) * 1e3}


def statistics(values):
    """Mean, sigma and mean less three sigma."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma}

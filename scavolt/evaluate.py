"""P10T figures from the compact equations"""

import dataclasses
import importlib.util

import numpy as np
from scipy import optimize

from . import cells, compact, fit
from .errors import InputError
from .kits import kit as find_kit

DEVICES = {"PM3": "pfet", "PM1": "pfet", "MN3": "nfet", "MN2": "nfet", "PM2": "pfet", "MN5": "nfet",
           "MN4": "nfet", "PM4": "pfet", "MN6": "nfet", "MN1": "nfet"}
VDD = 0.9
ITERATIONS = 16
CURVE_POINTS = 181
WRITE_POINTS = 181
WRITE_STEPS = 11

# Coarser curves for the draws of a Monte Carlo, which cost a nested solve at every point
DRAW_POINTS = 91


def _snm():
    """The square finder of benches/snm.py, so that benches and equations share one geometry."""
    path = cells.ROOT / "benches" / "snm.py"
    found = importlib.util.spec_from_file_location("snm", path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


SNM = _snm()


@dataclasses.dataclass
class Cell:
    """Weighted parameters of the grid geometries around each device at one corner, one row per mismatch draw."""

    kinds: dict
    sizes: dict
    parameters: dict
    draws: int = 1
    iterations: int = ITERATIONS

    def channel(self, name, gate, a, b, body):
        """Channel current from node a to node b, signed."""
        (w, l), high, low = self.sizes[name], np.maximum(a, b), np.minimum(a, b)
        if self.kinds[name] == "nfet":
            voltages = (gate - low, high - low, low - body)
        else:
            voltages = (high - gate, high - low, body - high)
        parts = self.parameters[name]
        if len(parts) == 1:
            magnitude = compact.core(parts[0][1], w, l, *voltages)
        else:
            magnitude = compact.blend([(weight, compact.core(p, w, l, *voltages)) for weight, p in parts])
        return np.where(a >= b, magnitude, -magnitude)


def load_cell(pdk, corner, sizes=None, draws=0, seed=1, root=cells.ROOT):
    """The P10T cell at a corner from the committed fit, with mismatch draws from the tt table."""
    find_kit(pdk)
    sizes = sizes or cells.sizes("p10t", pdk, list(DEVICES), root)
    content = fit.load(fit.committed(pdk, corner, root))
    parameters = {}
    if draws:
        tables = fit.load(fit.committed(pdk, "tt", root))
        generator = np.random.default_rng(seed)
    for name, kind in DEVICES.items():
        w, l = sizes[name]
        # Plain floats, because numpy's 0-d arrays cost more in each of the many small evaluations
        parts = [(float(weight), {key: float(value) for key, value in p.items()})
                 for weight, p in compact.neighbours(content["devices"][kind]["parameters"], w, l) if weight > 1e-12]
        if draws:
            sigma_vt, sigma_beta = fit.mismatch_sigma(tables["devices"][kind]["mismatch"], w, l)
            shift = generator.normal(0.0, sigma_vt * 1e-3, draws)[:, None]
            factor = np.exp(generator.normal(0.0, sigma_beta, draws))[:, None]
            parts = [(weight, dict(p, vt0=p["vt0"] + shift, vt_edge=p["vt_edge"] + shift, kp=p["kp"] * factor,
                                   kp_edge=p["kp_edge"] * factor)) for weight, p in parts]
        parameters[name] = parts
    return Cell(dict(DEVICES), dict(sizes), parameters, max(draws, 1))


def bisect(function, low, high, iterations=ITERATIONS):
    """Root of a function that falls from low to high, elementwise."""
    low, high = np.broadcast_arrays(np.asarray(low, dtype=float), np.asarray(high, dtype=float))
    low, high = low.copy(), high.copy()
    for _ in range(iterations):
        middle = (low + high) / 2
        above = function(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return (low + high) / 2


def inverter_qb(cell, q):
    """QB driven by PM2 and MN5 with Q at their gates."""
    return bisect(lambda qb: cell.channel("PM2", q, VDD, qb, VDD) - cell.channel("MN5", q, qb, 0.0, 0.0),
                  np.zeros_like(q), np.full_like(q, VDD), cell.iterations)


def pull_up(cell, q, qb, wlpu):
    """Current from VDD into Q through the header PM3 and PM1."""
    node = bisect(lambda npu: cell.channel("PM3", wlpu, VDD, npu, VDD) - cell.channel("PM1", qb, npu, q, VDD),
                  q, np.full_like(q, VDD), cell.iterations)
    return cell.channel("PM1", qb, node, q, VDD)


def pull_down(cell, q, qb, wlpd):
    """Current from Q to VSS through MN3 and the footer MN2."""
    node = bisect(lambda npd: cell.channel("MN3", qb, q, npd, 0.0) - cell.channel("MN2", wlpd, npd, 0.0, 0.0),
                  np.zeros_like(q), q, cell.iterations)
    return cell.channel("MN3", qb, q, node, 0.0)


def write_gate(cell, q, bl, wl, wlb):
    """Current from BL into Q through MN4 and PM4."""
    return cell.channel("MN4", wl, bl, q, 0.0) + cell.channel("PM4", wlb, bl, q, VDD)


def into_q(cell, q, qb, lines):
    """Net current into Q with the row lines and BL at the given levels."""
    return (pull_up(cell, q, qb, lines["wlpu"]) - pull_down(cell, q, qb, lines["wlpd"])
            + write_gate(cell, q, lines["bl"], lines["wl"], lines["wlb"]))


HOLD = {"wl": 0.0, "wlb": VDD, "wlpu": 0.0, "wlpd": VDD, "bl": VDD}


def butterfly(cell, lines=HOLD, points=CURVE_POINTS):
    """Both transfer curves, Q forced and QB forced, as arrays of shape (draws, points)."""
    grid = np.broadcast_to(np.linspace(0.0, VDD, points), (cell.draws, points))
    forced_q = inverter_qb(cell, grid)
    forced_qb = bisect(lambda q: into_q(cell, q, grid, lines), np.zeros_like(grid), np.full_like(grid, VDD),
                       cell.iterations)
    return grid, forced_q, forced_qb


def margins(cell, lines=HOLD, points=CURVE_POINTS):
    """Side in V of the largest square in the lobe around Q = 0 and Q = 1, for each draw."""
    grid, forced_q, forced_qb = butterfly(cell, lines, points)
    found = []
    for draw in range(cell.draws):
        first = list(zip(grid[draw].tolist(), forced_q[draw].tolist()))
        second = list(zip(forced_qb[draw].tolist(), grid[draw].tolist()))
        found.append(SNM.lobes(first, second))
    return np.array(found)


def write_lines(wl, data):
    """Row lines and BL of the write sweep at WL, held at their write levels past VDD."""
    return {"wl": wl, "wlb": np.maximum(VDD - wl, 0.0), "wlpu": np.minimum(wl, VDD), "wlpd": np.maximum(VDD - wl, 0.0),
            "bl": np.full_like(wl, data * VDD)}


def currents_into_q(cell, lines, points):
    """Q grid, QB of the QB inverter and net current into Q at each point, for each draw."""
    grid = np.linspace(0.0, VDD, points)
    q = np.broadcast_to(grid, (cell.draws, points))
    qb = inverter_qb(cell, q)
    return grid, qb, into_q(cell, q, qb, lines)


def stable_state(current, highest):
    """Grid index below the highest or lowest stable root of the current into Q, -1 or the length where none."""
    falling = (current[:, :-1] > 0) & (current[:, 1:] <= 0)
    index = np.arange(current.shape[1] - 1)
    if highest:
        return np.where(falling, index, -1).max(axis=1)
    return np.where(falling, index, current.shape[1]).min(axis=1)


def written(cell, wl, data, points=WRITE_POINTS):
    """Whether the state that holds the old value has crossed to the new one at each draw's WL."""
    lines = {key: value[:, None] for key, value in write_lines(wl, data).items()}
    grid, qb, current = currents_into_q(cell, lines, points)

    # The old state is the highest root when writing 0 and the lowest when writing 1
    place = np.clip(stable_state(current, highest=data == 0), 0, points - 2)
    rows = np.arange(cell.draws)
    share = current[rows, place] / (current[rows, place] - current[rows, place + 1])
    q = grid[place] + share * (grid[1] - grid[0])
    gap = q - (qb[rows, place] + share * (qb[rows, place + 1] - qb[rows, place]))
    return gap < 0 if data == 0 else gap > 0


def write_margin(cell, data, points=WRITE_POINTS):
    """VDD less WL at the flip, by bisection over the wordline sweep.

    The fits cover gate voltages up to VDD only, so the sweep stops there, and a draw that is
    not written by then is given 0 mV, the most that its margin can be."""
    low = np.zeros(cell.draws)
    high = np.full(cell.draws, VDD)
    never = ~written(cell, high, data, points)
    for _ in range(WRITE_STEPS):
        middle = (low + high) / 2
        done = written(cell, middle, data, points)
        high = np.where(done, middle, high)
        low = np.where(done, low, middle)
    flip = np.where(never, VDD, (low + high) / 2)
    return VDD - flip


def read_stack(cell, qb, rbl, rwl):
    """Current into RBL through MN6 and MN1."""
    node = bisect(lambda nrd: cell.channel("MN6", rwl, rbl, nrd, 0.0) - cell.channel("MN1", qb, nrd, 0.0, 0.0),
                  np.zeros_like(qb), np.full_like(qb, rbl), cell.iterations)
    return cell.channel("MN6", rwl, rbl, node, 0.0)


def held_state(cell, bit, points=CURVE_POINTS):
    """Bracket in V of the hold state that stores bit, for each draw."""
    grid, _, current = currents_into_q(cell, HOLD, points)
    place = stable_state(current, highest=bool(bit))
    if np.any((place < 0) | (place > points - 2)):
        raise InputError(f"the cell holds no {bit} in the hold condition")
    return grid[place], grid[place + 1]


def _root(function, low, high):
    """Root of a scalar function that falls from low to high, to double precision."""
    if high - low <= 0:
        return low
    upper, lower = function(low), function(high)
    if upper <= 0:
        return low
    if lower >= 0:
        return high
    return optimize.brentq(function, low, high, xtol=1e-15, rtol=1e-15, maxiter=200)


def leakage(cell, bit):
    """Sum of the currents that the sources at VDD deliver in hold, in A, for the first draw.

    A strongly-on device turns the last microvolt of a node into more current than the whole
    cell leaks, so every node here is solved to double precision one at a time."""
    if cell.draws != 1:
        raise InputError("leakage is evaluated on the nominal cell only")

    def current(name, gate, a, b, body):
        return float(cell.channel(name, np.float64(gate), np.float64(a), np.float64(b), np.float64(body)))

    def inverter(q):
        return _root(lambda qb: current("PM2", q, VDD, qb, VDD) - current("MN5", q, qb, 0.0, 0.0), 0.0, VDD)

    def up(q, qb):
        node = _root(lambda npu: current("PM3", 0.0, VDD, npu, VDD) - current("PM1", qb, npu, q, VDD), q, VDD)
        return current("PM1", qb, node, q, VDD)

    def down(q, qb):
        node = _root(lambda npd: current("MN3", qb, q, npd, 0.0) - current("MN2", VDD, npd, 0.0, 0.0), 0.0, q)
        return current("MN3", qb, q, node, 0.0)

    def gate(q):
        return current("MN4", 0.0, VDD, q, 0.0) + current("PM4", VDD, VDD, q, VDD)

    low, high = (float(value[0]) for value in held_state(cell, bit))
    q = _root(lambda value: up(value, inverter(value)) - down(value, inverter(value)) + gate(value), low, high)
    qb = inverter(q)
    node = _root(lambda nrd: current("MN6", 0.0, VDD, nrd, 0.0) - current("MN1", qb, nrd, 0.0, 0.0), 0.0, VDD)
    return up(q, qb) + current("PM2", q, VDD, qb, VDD) + gate(q) + current("MN6", 0.0, VDD, node, 0.0)


def read_current(cell):
    """Current into RBL at VDD with RWL high and Q forced to 0, in A."""
    qb = inverter_qb(cell, np.zeros((cell.draws, 1)))
    return read_stack(cell, qb, VDD, VDD)[:, 0]


def figures(pdk, corner, sizes=None, root=cells.ROOT):
    """Every figure of the benches at one corner, in the benches' units."""
    cell = load_cell(pdk, corner, sizes, root=root)

    # The read port loads QB only through the gate of MN1, so the read butterfly is the hold one
    zero, one = margins(cell)[0]
    wm0 = write_margin(cell, 0)[0]
    wm1 = write_margin(cell, 1)[0]
    return {"hsnm0_mv": zero * 1e3, "hsnm1_mv": one * 1e3, "hsnm_mv": min(zero, one) * 1e3,
            "rsnm_mv": min(zero, one) * 1e3,
            "wm0_mv": wm0 * 1e3, "wm1_mv": wm1 * 1e3, "wm_mv": min(wm0, wm1) * 1e3,
            "leak0_pa": leakage(cell, 0) * 1e12, "leak1_pa": leakage(cell, 1) * 1e12,
            "iread_ua": read_current(cell)[0] * 1e6}


def monte_carlo(pdk, draws=2000, seed=1, sizes=None, root=cells.ROOT):
    """HSNM and write margin in mV of each mismatch draw at tt, the worse lobe and direction per draw."""
    cell = load_cell(pdk, "tt", sizes, draws=draws, seed=seed, root=root)
    lobes = margins(cell, points=DRAW_POINTS)
    write = np.minimum(write_margin(cell, 0, DRAW_POINTS), write_margin(cell, 1, DRAW_POINTS))
    return {"hsnm_mv": lobes.min(axis=1) * 1e3, "wm_mv": write * 1e3}


def statistics(values):
    """Mean, sigma and mean less three sigma."""
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "3sigma": mean - 3 * sigma}

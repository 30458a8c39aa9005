"""Compact drain-current equations"""

import math

import numpy as np

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19
PHI = 0.8

# Parameters of one geometry, with their starting values and bounds
PARAMETERS = {
    "vt0": (0.45, -0.2, 1.2),
    "eta": (0.03, 0.0, 0.5),
    "eta_body": (0.0, -0.5, 0.5),
    "gamma": (0.3, 0.0, 2.0),
    "n": (1.4, 1.0, 3.0),
    "nb": (0.1, -1.0, 2.0),
    "ng": (0.0, -2.0, 5.0),
    "kp": (2e-4, 1e-7, 1e-2),
    "theta": (0.5, -2.0, 10.0),
    "theta2": (0.0, -5.0, 10.0),
    "vc": (0.5, 0.01, 20.0),
    "knee": (0.05, 0.005, 0.5),
    "lambda": (0.1, 0.0, 3.0),
    "floor": (1e-14, 1e-20, 1e-8),
    "gleak": (1e-12, 1e-16, 1e-9),
    "vt_edge": (0.3, -0.2, 1.2),
    "n_edge": (1.5, 1.0, 4.0),
    "kp_edge": (1e-6, 1e-12, 1e-3),
}
NAMES = tuple(PARAMETERS)
LOGARITHMIC = ("kp", "vc", "floor", "gleak", "kp_edge")


def _softplus(x):
    return np.logaddexp(0.0, x)


def threshold(p, vds, vsb):
    """Threshold voltage in V, source-referred and positive for both types."""
    return p["vt0"] - (p["eta"] + p["eta_body"] * vsb) * vds + p["gamma"] * (np.sqrt(PHI + vsb) - math.sqrt(PHI))


def core(p, w, l, vgs, vds, vsb):
    """Current magnitude in A into the drain of a device whose source is its lower end, for parameters already
    at the point's geometry: the channel and the drain junction, as the sweeps measure it.

    Voltages are magnitudes, so a pfet takes -vgs, -vds and vbs as vsb."""
    return channel(p, w, l, vgs, vds, vsb) + junction(p, vds + vsb)


def junction(p, reverse):
    """Current magnitude in A through one junction reverse-biased by a voltage, where ngspice puts its minimum
    conductance."""
    return p["gleak"] * reverse


def channel(p, w, l, vgs, vds, vsb):
    """Channel current magnitude in A from drain to source, which vanishes where the two meet."""
    ut = THERMAL_VOLTAGE
    body = np.sqrt(PHI + vsb) - math.sqrt(PHI)
    slope = p["n"] - p["nb"] * body + p["ng"] * vgs
    pinch = (vgs - threshold(p, vds, vsb)) / slope

    # Forward and reverse inversion from the EKV interpolation
    forward = _softplus(pinch / (2 * ut)) ** 2
    reverse = _softplus((pinch - vds) / (2 * ut)) ** 2
    overdrive = 2 * slope * ut * _softplus(pinch / (2 * ut))

    # Mobility degradation, and velocity saturation over the drain voltage that the channel sees
    channel = np.maximum(overdrive - p["knee"] * _softplus((overdrive - vds) / p["knee"]), 0.0)
    degrade = 1 + (p["theta"] + p["theta2"] * overdrive) * overdrive + channel / p["vc"]

    specific = 2 * slope * p["kp"] * (w / l) * ut * ut
    modulation = 1 + p["lambda"] * vds
    # Parallel edge device with its own threshold and slope, in weak inversion only
    edge_pinch = (vgs - threshold(p, vds, vsb) + p["vt0"] - p["vt_edge"]) / p["n_edge"]
    edge = (2 * p["n_edge"] * p["kp_edge"] * (w / l) * ut * ut
            * (_softplus(edge_pinch / (2 * ut)) ** 2 - _softplus((edge_pinch - vds) / (2 * ut)) ** 2))

    # Leakage floor, width-scaled, that saturates with the drain
    leak = p["floor"] * w * (1 - np.exp(-vds / ut))
    return (specific * (forward - reverse) + edge) * modulation / degrade + leak


def neighbours(table, w, l):
    """(weight, parameters) of the four grid geometries around each w and l in um, by log width and inverse length.

    Inverse length is the kit models' own binning variable, and it follows the threshold's roll-off between
    two lengths better than log length does."""
    widths, lengths = np.log(table["widths"]), np.asarray(table["lengths"], dtype=float)
    x = np.clip(np.log(np.asarray(w, dtype=float)), widths[0], widths[-1])
    y = np.clip(np.asarray(l, dtype=float), lengths[0], lengths[-1])
    column = np.clip(np.searchsorted(widths, x) - 1, 0, len(widths) - 2)
    row = np.clip(np.searchsorted(lengths, y) - 1, 0, len(lengths) - 2)
    across = (x - widths[column]) / (widths[column + 1] - widths[column])
    down = (1 / y - 1 / lengths[row]) / (1 / lengths[row + 1] - 1 / lengths[row])
    grids = {name: np.asarray(table[name], dtype=float) for name in NAMES}
    found = []
    for place_row, row_weight in ((row, 1 - down), (row + 1, down)):
        for place_column, column_weight in ((column, 1 - across), (column + 1, across)):
            found.append((row_weight * column_weight,
                          {name: grid[place_row, place_column] for name, grid in grids.items()}))
    return found


def current(table, w, l, vgs, vds, vsb):
    """Drain-current magnitude in A at any geometry from a fitted table.

    The currents of the neighbouring grid geometries, each scaled to w and l, are interpolated rather than
    their parameters, because two neighbouring fits can trade one parameter against another, and a blend of
    their parameters then gives a current that is not monotonic in width (seen on the ss nfet between 0.42
    and 0.55 um)."""
    w, l, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (w, l, vgs, vds, vsb)))
    return blend([(weight, core(p, w, l, vgs, vds, vsb)) for weight, p in neighbours(table, w, l)])


def blend(parts):
    """Weighted geometric mean of current magnitudes, which follows a threshold that moves between geometries."""
    return np.exp(sum(weight * np.log(np.maximum(value, 1e-300)) for weight, value in parts))


def pack(p):
    """Fit variables of one geometry, with the scale parameters as logarithms."""
    return np.array([math.log(p[name]) if name in LOGARITHMIC else p[name] for name in NAMES], dtype=float)


def unpack(values):
    return {name: float(math.exp(value)) if name in LOGARITHMIC else float(value) for name, value in zip(NAMES, values)}


def limits():
    low = {name: bound for name, (_, bound, _) in PARAMETERS.items()}
    high = {name: bound for name, (_, _, bound) in PARAMETERS.items()}
    return pack(low), pack(high)

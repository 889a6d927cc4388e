"""Node model fits from block simulations."""

from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import least_squares

from model import small_signal

INPUT_FIELDS = ("gm1", "gm_cascode", "gm_mirror", "g1", "c1", "c_fold", "c_mirror",
                "g_damp1", "damp1_r", "damp1_c", "damp1_cgate")
DRIVER_FIELDS = ("gain2", "tau2", "gm2_mirror", "g_damp2p", "g_damp2n", "damp2_r",
                 "damp2_c", "damp2_cgate", "g2", "g_gn", "c_gp", "c_gn", "cm2", "gm_a", "gm_b", "g_ab",
                 "gm3p", "gm3n", "g_out", "c_out", "cgd_n")
MILLER_FIELDS = ("cc", "k", "gm_s", "gm_cb", "gm_diode", "gm_sink", "gm_sense_mirror",
                 "ra", "ri", "r_on", "c_string", "c_x", "c_y", "c_diode", "c_sink", "c_sense_mirror",
                 "c_sense_gs", "c_sense_gd", "c_tail")
RESISTANCES = ("ra", "ri", "r_on", "damp1_r", "damp2_r")

# Nodes that each block's bench leaves free; every other node is held or driven.
INPUT_NODES = ("fl", "fr", "m", "g1")
DRIVER_NODES = ("p2", "g2p", "g2n")
MILLER_NODES = ("x", "y", "dm", "dn", "nx", "ts") + small_signal.STRING


@dataclass
class Measurement:
    """One ac response of a block bench: a current into a held node or a free node's voltage."""
    name: str
    drive: dict
    kind: str
    node: str
    freqs: np.ndarray
    values: np.ndarray
    code: int = 0
    free: tuple = ()


def isolate(p, own):
    """Parameters with every other block's elements removed."""
    changes = {}
    for item in fields(p):
        if item.name in own:
            continue
        if item.name in RESISTANCES:
            changes[item.name] = 1e30
        else:
            changes[item.name] = 0.0
    return replace(p, **changes)


def respond(p, measurement, cache=None):
    """The node model's value for one measurement, at its frequencies.

    Measurements of one bench share their network and often their solution,
    so a cache dictionary kept for one parameter set saves both.
    """
    cache = {} if cache is None else cache
    freqs = np.asarray(measurement.freqs)
    key = (measurement.code, freqs.size, float(freqs[0]), float(freqs[-1]))
    if key not in cache:
        net = small_signal.build(p, measurement.code)
        s = 2j * np.pi * freqs[:, None, None]
        cache[key] = (net, net.g[None, :, :] + s * net.c[None, :, :])
    net, y = cache[key]
    index = net.index

    solved = key + (tuple(sorted(measurement.drive.items())), tuple(measurement.free))
    if solved not in cache:
        size = len(small_signal.NODES)
        free = [index[node] for node in measurement.free]
        fixed = [i for i in range(size) if i not in free]

        # driven nodes at their values, held nodes at zero
        known = np.zeros(size, dtype=complex)
        for node, value in measurement.drive.items():
            known[index[node]] = value

        # solve the free nodes at every frequency at once
        voltages = np.tile(known, (freqs.size, 1))
        if free:
            rhs = -y[:, free][:, :, fixed] @ known[fixed]
            voltages[:, free] = np.linalg.solve(y[:, free][:, :, free], rhs[:, :, None])[:, :, 0]
        cache[solved] = voltages
    voltages = cache[solved]

    row = index[measurement.node]
    if measurement.kind == "voltage":
        return voltages[:, row]
    return np.einsum("fj,fj->f", y[:, row, :], voltages)


def usable(measurement, f_max):
    """Points below f_max where the response is large enough to compare by ratio."""
    values = np.asarray(measurement.values)
    keep = np.asarray(measurement.freqs) <= f_max
    keep[1::2] = False
    scale = np.max(np.abs(values[keep])) if keep.any() else 0.0
    return keep & (np.abs(values) > 1e-4 * scale)


@dataclass
class Fit:
    parameters: object
    cost: float
    worst: dict


def fit(start, own, names, measurements, f_max=10e6, spread=100.0):
    """Least-squares fit of the named fields to the measurements, in log magnitude and phase.

    Every field moves within a factor of spread around its start. The other
    blocks' elements are removed, as in the block's bench. Points above f_max
    are left out: every loop crosses below a few MHz, and the blocks' response
    towards 100 MHz, with feedthrough and poles that the node model leaves
    out, would otherwise pull the parameters that set the crossings.
    """
    base = isolate(start, own)
    first = np.log([getattr(start, name) for name in names])
    masks = [usable(m, f_max) for m in measurements]

    def parameters(theta):
        return replace(base, **dict(zip(names, np.exp(theta))))

    def residuals(theta):
        p = parameters(theta)
        cache = {}
        parts = []
        for measurement, mask in zip(measurements, masks):
            ratio = respond(p, measurement, cache)[mask] / np.asarray(measurement.values)[mask]
            parts.append(np.log(np.abs(ratio)))
            parts.append(np.angle(ratio))
        return np.concatenate(parts)

    bound = np.log(spread)
    result = least_squares(residuals, first, bounds=(first - bound, first + bound),
                           x_scale=1.0, diff_step=1e-4, ftol=1e-6, xtol=1e-6,
                           max_nfev=100 * (len(names) + 1))
    fitted = replace(start, **dict(zip(names, np.exp(result.x))))

    # largest error of each response over its compared points
    worst = {}
    p = parameters(result.x)
    cache = {}
    for measurement, mask in zip(measurements, masks):
        ratio = respond(p, measurement, cache)[mask] / np.asarray(measurement.values)[mask]
        worst[measurement.name] = (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
                                   float(np.max(np.abs(np.degrees(np.angle(ratio))))))
    return Fit(fitted, float(result.cost), worst)


def string_resistances(req_code0, req_code32, ra):
    """Ri and the switch resistance from Req at codes 0 and 32 and Ra."""
    ri = (req_code32 - ra) / 32
    closed = (req_code0 - ra) / 32
    if not 0 < closed < ri:
        raise ValueError(f"Req at code 0 ({req_code0:.4g}) and 32 ({req_code32:.4g}) with Ra {ra:.4g} "
                         "give no positive switch resistance")
    return ri, ri * closed / (ri - closed)

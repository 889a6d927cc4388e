"""Arkdamp node model."""

from dataclasses import dataclass, field, replace

import numpy as np
import scipy.linalg

from model.loop import crossings

CODES = 33


@dataclass(frozen=True)
class Parameters:
    # input stage
    gm1: float = 150e-6          # one device of the input pair
    gm_cascode: float = 200e-6   # PMOS cascodes, seen from the folding nodes
    gm_mirror: float = 100e-6    # NMOS cascode mirror, one side
    g1: float = 0.05e-6          # output conductance of N1
    c1: float = 0.6e-12
    c_fold: float = 0.5e-12
    c_mirror: float = 0.4e-12
    g_damp1: float = 150e-6      # part of the right folding source, gate coupled to N1
    damp1_r: float = 2e6
    damp1_c: float = 2e-12
    damp1_cgate: float = 0.3e-12

    # second stage
    gain2: float = 0.2           # N1 to P2: M12 into the diode M13
    tau2: float = 5e-9           # time constant of P2
    gm2_mirror: float = 60e-6    # M14 from P2 into GP, six fingers against five of M13
    g_damp2p: float = 12e-6      # MDP, NMOS from GP, gate coupled to GP
    g_damp2n: float = 11e-6      # MDN, NMOS from GN, gate coupled to GN
    damp2_r: float = 800e3
    damp2_c: float = 1e-12
    damp2_cgate: float = 0.1e-12
    g2: float = 0.2e-6
    g_gn: float = 0.2e-6         # M15 and the output devices at GN
    c_gp: float = 0.8e-12
    c_gn: float = 0.3e-12
    cm2: float = 2.5e-12

    # output stage
    gm_a: float = 50e-6          # floating pair between GP and GN
    gm_b: float = 50e-6
    g_ab: float = 0.5e-6
    gm3p: float = 2e-3
    gm3n: float = 1.5e-3
    g_out: float = 40e-6
    c_out: float = 0.3e-12       # drains and wire at OUT
    cgd_n: float = 20e-15

    # Miller network
    cc: float = 4.3e-12
    k: float = 3.5
    gm_s: float = 215e-6         # one device of the sensing pair
    gm_cb: float = 93e-6
    gm_diode: float = 75e-6      # MP0, PMOS diode under MCB
    gm_sink: float = 80e-6       # diode of the 1:K sink
    gm_sense_mirror: float = 150e-6
    ra: float = 1.0e3
    ri: float = 3.3e3
    r_on: float = 80.0
    c_string: float = 80e-15     # each node of the string: switch and dummy junctions, wire
    c_x: float = 0.8e-12
    c_y: float = 0.8e-12
    c_diode: float = 0.3e-12
    c_sink: float = 0.4e-12
    c_sense_mirror: float = 0.2e-12
    c_sense_gs: float = 0.8e-12  # each sensing device, gate to the shared tail
    c_sense_gd: float = 0.15e-12  # each sensing device, gate to its drain
    c_tail: float = 0.5e-12

    # load
    cload: float = 20e-12

    def req(self, code):
        """Ra plus each Ri that SCAN puts in, plus every closed switch."""
        closed = self.ri * self.r_on / (self.ri + self.r_on)
        return self.ra + code * self.ri + (32 - code) * closed

    def c_dmc(self, code):
        """Dynamic Miller capacitance of this network."""
        return self.k * self.cc * (1.0 + self.gm_s * self.req(code))

    def zero_hz(self, code):
        """Zero of Cc in series with Req and the buffer's input resistance."""
        return 1.0 / (2 * np.pi * self.cc * (self.req(code) + 1.0 / self.gm_cb))

    def miller_conductance(self, code):
        """Miller branch admittance well above its zero."""
        return self.k * (1.0 + self.gm_s * self.req(code)) / (self.req(code) + 1.0 / self.gm_cb)


STRING = tuple(f"s{i}" for i in range(1, 33))
NODES = ("n1", "gp", "gn", "out", "x", "y", "fl", "fr", "m", "g1", "p2", "g2p", "g2n",
         "dm", "dn", "nx", "ts") + STRING + ("ref", "fb")


class Network:
    """Nodal admittance Y(s) = G + sC, with ref and fb as driven inputs."""

    def __init__(self):
        self.index = {name: i for i, name in enumerate(NODES)}
        size = len(NODES)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, a, b, value):
        i = self.index.get(a)
        j = self.index.get(b)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def vccs(self, source, sink, plus, minus, gm):
        """Current gm*(v(plus) - v(minus)) leaves node source and enters node sink."""
        for node, sign in ((source, 1.0), (sink, -1.0)):
            row = self.index.get(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1.0), (minus, -1.0)):
                column = self.index.get(control)
                if column is not None:
                    self.g[row, column] += sign * polarity * gm


def stamp_string(net, p, code):
    """Y, R0 to R31 each shunted by its switch, then Ra into X; SCANi high opens switch i."""
    nodes = ("y",) + STRING
    for i in range(32):
        if i < code:
            g = 1 / p.ri
        else:
            g = 1 / p.ri + 1 / p.r_on
        net.conductance(nodes[i], nodes[i + 1], g)
        net.capacitor(nodes[i + 1], None, p.c_string)
    net.conductance(STRING[-1], "x", 1 / p.ra)


def build(p, code, miller_open=False):
    """Stamp every element; with miller_open the 1:K sink no longer draws from FR."""
    net = Network()
    req = p.req(code)

    # input pair draws from the folding nodes, FB on the mirror side
    net.vccs("fl", None, "fb", "ref", p.gm1 / 2)
    net.vccs("fr", None, "ref", "fb", p.gm1 / 2)

    # PMOS cascodes carry the folding nodes into the mirror and N1
    net.vccs("fl", "m", "fl", None, p.gm_cascode)
    net.vccs("fr", "n1", "fr", None, p.gm_cascode)
    net.capacitor("fl", None, p.c_fold)
    net.capacitor("fr", None, p.c_fold)

    # NMOS mirror into N1
    net.conductance("m", None, p.gm_mirror)
    net.capacitor("m", None, p.c_mirror)
    net.vccs("n1", None, "m", None, p.gm_mirror)
    net.conductance("n1", None, p.g1)
    net.capacitor("n1", None, p.c1)

    # N1 damper: part of the right folding source with its gate coupled to N1
    net.vccs("fr", None, "g1", None, p.g_damp1)
    net.conductance("g1", None, 1 / p.damp1_r)
    net.capacitor("n1", "g1", p.damp1_c)
    net.capacitor("g1", None, p.damp1_cgate)

    # Second stage: M12 into the diode M13, mirrored into GP by M14. P2 meets
    # nothing else, so its impedance level is unobservable and is set to 1 S;
    # its gain and time constant carry M12 and M13.
    net.vccs("p2", None, "n1", None, p.gain2)
    net.conductance("p2", None, 1.0)
    net.capacitor("p2", None, p.tau2)
    net.vccs(None, "gp", None, "p2", p.gm2_mirror)

    # dampers MDP and MDN, each gate coupled to its own drain and biased through a resistor
    net.vccs("gp", None, "g2p", None, p.g_damp2p)
    net.conductance("g2p", None, 1 / p.damp2_r)
    net.capacitor("gp", "g2p", p.damp2_c)
    net.capacitor("g2p", None, p.damp2_cgate)
    net.vccs("gn", None, "g2n", None, p.g_damp2n)
    net.conductance("g2n", None, 1 / p.damp2_r)
    net.capacitor("gn", "g2n", p.damp2_c)
    net.capacitor("g2n", None, p.damp2_cgate)
    net.conductance("gp", None, p.g2)
    net.conductance("gn", None, p.g_gn)
    net.capacitor("gp", None, p.c_gp)
    net.capacitor("gn", None, p.c_gn)

    # floating class-AB pair: MA source on GP, MB source on GN
    net.vccs("gp", "gn", "gp", None, p.gm_a)
    net.vccs("gp", "gn", None, "gn", p.gm_b)
    net.conductance("gp", "gn", p.g_ab)

    # output devices and the local Miller capacitor
    net.vccs("out", None, "gp", None, p.gm3p)
    net.vccs("out", None, "gn", None, p.gm3n)
    net.conductance("out", None, p.g_out)
    net.capacitor("gp", "out", p.cm2)
    net.capacitor("gn", "out", p.cgd_n)
    net.capacitor("out", None, p.c_out)
    net.capacitor("out", None, p.cload)

    # Miller network: Cc, Req, the common-gate buffer MCB and its PMOS mirror into DN
    net.capacitor("out", "y", p.cc)
    stamp_string(net, p, code)
    net.capacitor("y", None, p.c_y)
    net.capacitor("x", None, p.c_x)
    net.vccs("dm", "x", None, "x", p.gm_cb)
    net.conductance("dm", None, p.gm_diode)
    net.capacitor("dm", None, p.c_diode)
    net.vccs(None, "dn", None, "dm", p.gm_diode)

    # sensing pair on its shared tail TS: MSY feeds DN, MSX is mirrored out of DN
    net.vccs("ts", "dn", "ts", "y", p.gm_s)
    net.vccs("ts", "nx", "ts", "x", p.gm_s)
    net.capacitor("y", "ts", p.c_sense_gs)
    net.capacitor("x", "ts", p.c_sense_gs)
    net.capacitor("y", "dn", p.c_sense_gd)
    net.capacitor("x", "nx", p.c_sense_gd)
    net.capacitor("ts", None, p.c_tail)
    net.conductance("nx", None, p.gm_sense_mirror)
    net.capacitor("nx", None, p.c_sense_mirror)
    net.vccs("dn", None, "nx", None, p.gm_sense_mirror)
    net.conductance("dn", None, p.gm_sink)
    net.capacitor("dn", None, p.c_sink)

    # 1:K sink into the right folding node
    if not miller_open:
        net.vccs("fr", None, "dn", None, p.k * p.gm_sink)
    return net


def _solve_sweep(net, freqs, inputs, drive):
    """Node voltages at every frequency at once, one row a frequency."""
    driven = [net.index["ref"], net.index["fb"]]
    free = [i for i in range(len(NODES)) if i not in driven]
    s = 2j * np.pi * np.asarray(freqs, dtype=float)[:, None, None]
    known = np.array([inputs.get("ref", 0.0), inputs.get("fb", 0.0)], dtype=complex)

    # move the driven nodes to the right-hand side
    g_free = net.g[np.ix_(free, free)]
    c_free = net.c[np.ix_(free, free)]
    rhs = (drive[free] - net.g[np.ix_(free, driven)] @ known)[None, :]
    rhs = rhs - s[:, :, 0] * (net.c[np.ix_(free, driven)] @ known)[None, :]
    solution = np.linalg.solve(g_free + s * c_free, rhs[:, :, None])[:, :, 0]

    voltages = np.zeros((s.shape[0], len(NODES)), dtype=complex)
    voltages[:, free] = solution
    voltages[:, driven] = known
    return voltages


def outer_loop_gain(p, code, freqs):
    """Loop gain with the outer loop opened at FB: -v(out)/v(fb)."""
    net = build(p, code)
    zero = np.zeros(len(NODES), dtype=complex)
    return -_solve_sweep(net, freqs, {"fb": 1.0}, zero)[:, net.index["out"]]


def miller_loop_gain(p, code, freqs):
    """Return ratio of the 1:K sink with FB held (outer loop open): a test current replaces its output.

    With the outer loop closed and the Miller network cut, the buffer is an
    uncompensated three-stage amplifier, so that return ratio carries
    right-half-plane poles and its phase margin says nothing about stability.
    """
    net = build(p, code, miller_open=True)
    drive = np.zeros(len(NODES), dtype=complex)
    drive[net.index["fr"]] = -1.0
    voltages = _solve_sweep(net, freqs, {}, drive)
    return -p.k * p.gm_sink * voltages[:, net.index["dn"]]


def closed_loop_gain(p, code, freqs):
    """Transfer from REF to OUT with FB tied to OUT."""
    net = build(p, code)
    fb = net.index["fb"]
    out = net.index["out"]
    ref = net.index["ref"]
    keep = [i for i in range(len(NODES)) if i not in (fb, ref)]
    s = 2j * np.pi * np.asarray(freqs, dtype=float)[:, None, None]

    # fold the FB column into OUT, then drive REF with 1 V
    g = net.g.copy()
    c = net.c.copy()
    g[:, out] += g[:, fb]
    c[:, out] += c[:, fb]
    y = g[np.ix_(keep, keep)] + s * c[np.ix_(keep, keep)]
    rhs = -(g[keep, ref][None, :] + s[:, :, 0] * c[keep, ref][None, :])
    solution = np.linalg.solve(y, rhs[:, :, None])[:, :, 0]
    return solution[:, keep.index(out)]


def miller_admittance(p, code, freqs):
    """Miller current into the input stage per volt at OUT, with FR held still.

    The 1:K sink draws less from FR as OUT rises, so the current into the
    input stage is the sink's change with its sign turned.
    """
    net = build(p, code)
    out = net.index["out"]
    fr = net.index["fr"]
    keep = [i for i in range(len(NODES)) if NODES[i] not in ("ref", "fb", "out", "fr")]
    result = []
    for f in freqs:
        y = net.g + 2j * np.pi * f * net.c
        # drive OUT with 1 V and hold FR at AC ground, then read the 1:K sink
        v = np.zeros(len(NODES), dtype=complex)
        v[out] = 1.0
        rhs = -y[np.ix_(keep, [out])] @ v[[out]]
        v[keep] = np.linalg.solve(y[np.ix_(keep, keep)], rhs)
        result.append(-p.k * p.gm_sink * v[net.index["dn"]])
    return np.array(result)


def closed_loop_poles(p, code):
    """Poles of the buffer with FB tied to OUT and REF grounded."""
    net = build(p, code)
    fb = net.index["fb"]
    out = net.index["out"]
    ref = net.index["ref"]
    g = net.g.copy()
    g[:, out] += g[:, fb]
    keep = [i for i in range(len(NODES)) if i not in (fb, ref)]
    g = g[np.ix_(keep, keep)]
    c = net.c[np.ix_(keep, keep)]
    poles = scipy.linalg.eigvals(-g, c)
    return poles[np.isfinite(poles)]


@dataclass
class LoopSummary:
    crossings: list = field(default_factory=list)

    @property
    def worst_margin(self):
        return min(m for _, m in self.crossings) if self.crossings else float("nan")

    @property
    def first_crossing(self):
        return self.crossings[0][0] if self.crossings else float("nan")


def summarize(freqs, gain):
    return LoopSummary(crossings(freqs, gain))


def with_load(p, cload, gm3p, gm3n, g_out, c_out=None):
    """Parameters at one load point; c_out stays as fitted unless given."""
    return replace(p, cload=cload, gm3p=gm3p, gm3n=gm3n, g_out=g_out,
                   c_out=p.c_out if c_out is None else c_out)

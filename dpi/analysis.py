"""Analyses on a network: transfer functions by DPI and Mason's rule, unity-gain frequency, loop
gain with its phase margin, and the natural frequencies of the network."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

from . import DpiError
from .netlist import GROUND
from .network import Network
from .sfg import DEFAULT_MAX_LOOPS, DEFAULT_MAX_STATES, mason
from .system import _in, _out, build, match_nodes, node_row

TWO_PI = 2 * np.pi


@dataclass
class Options:
    eliminate: tuple = ()          # glob patterns of nodes to eliminate before the SFG (exact)
    max_loops: int = DEFAULT_MAX_LOOPS
    max_states: int = DEFAULT_MAX_STATES
    short: tuple = ()              # node pairs tied with 0 V
    ground: tuple = ()             # nodes set to AC ground
    keep: tuple = ()               # glob patterns of the only nodes to keep; all others are eliminated


@dataclass
class Transfer:
    values: dict                   # output label -> complex array over f
    loops: int
    f_loops: dict
    states: int
    nodes: int                     # SFG nodes (unknowns after elimination)
    eliminated: list


def voltage(node, ref=None):
    """Output coefficients of V(node) - V(ref)."""
    d = {node.lower(): (1, 0, 0)}
    if ref and ref != GROUND:
        d[ref.lower()] = (-1, 0, 0)
    return d


def transfer(net: Network, source, outputs: dict, f, opts: Options = Options()) -> Transfer:
    """Numeric transfers from `source` (a V or I source) to each output at frequencies f (Hz)."""
    f = np.atleast_1d(np.asarray(f, float))
    if np.any(f <= 0):
        raise DpiError("frequencies must be positive")
    system = build(net, inputs=[source], outputs=outputs, short=opts.short, ground=opts.ground)
    elim = match_nodes(system.unknowns, opts.eliminate) if opts.eliminate else []
    if opts.keep:
        kept = set(match_nodes(system.unknowns, opts.keep))
        elim += [n for n in system.unknowns if n not in kept and n not in elim]
    protected = {n for coefs in outputs.values() for n in coefs}
    bad = [n for n in elim if n in protected]
    if bad:
        raise DpiError(f"cannot eliminate output node(s) {', '.join(bad)}")
    sfg = system.sfg_numeric(1j * TWO_PI * f, eliminate=elim)
    res = mason(sfg, _in(source.lower()), [_out(k) for k in outputs], one=np.ones(len(f), complex),
                max_loops=opts.max_loops, max_states=opts.max_states)
    vals = {k: res.transfers[_out(k)] for k in outputs}
    return Transfer(vals, res.loops, {k: res.f_loops[_out(k)] for k in outputs}, res.states,
                    len(system.unknowns) - len(elim), elim)


def symbolic_transfer(net: Network, source, output_node, ref=None, short=(), ground=()):
    """The transfer source -> V(output_node) - V(ref) as a sympy expression in s."""
    import sympy
    s = sympy.Symbol("s")
    system = build(net, inputs=[source], outputs={"out": voltage(output_node, ref)},
                   short=short, ground=ground)
    sfg = system.sfg_symbolic(s)
    res = mason(sfg, _in(source.lower()), [_out("out")], one=sympy.Integer(1))
    return sympy.cancel(sympy.together(res.transfers[_out("out")])), s


# -- DC --------------------------------------------------------------------------------------

def _dc_network(net: Network) -> Network:
    """The network at s = 0: capacitors open (their c parts drop out) and each inductor a short,
    written as a 0 V tie between its nodes in place of its 1/(sL) stamp."""
    stamps = {k: (t[0], 0, 0) for k, t in net.stamps.items()}
    ties = [(f"inductor {nm} (a short at DC)", a, b) for (nm, a, b, _) in net.inductors]
    return Network(stamps=stamps, vsources=list(net.vsources) + ties, isources=list(net.isources),
                   branches=net.branches)


def dc_transfer(net: Network, source, outputs: dict, opts: Options = Options()) -> dict:
    """Transfers from `source` to each output at DC (s = 0), by solving the DC admittance matrix.

    Capacitors are open and inductors shorts. The DPI form divides by each node's driving-point
    admittance, which is zero at DC for a node held by capacitors alone, so the nodal equations
    G V = -B u are solved directly. Refused with DpiError: a node or group of nodes with no DC path
    (G singular), and an output that is an inductor's current (its 1/(sL) term has no value at
    s = 0).
    """
    for label, coefs in outputs.items():
        if any(t[2] for t in coefs.values()):
            raise DpiError(f"output {label} includes an inductor's current, which has no value "
                           "at DC in the admittance matrix")
    system = build(_dc_network(net), inputs=[source], outputs=outputs, short=opts.short,
                   ground=opts.ground)
    names = system.unknowns
    N = len(names)
    G = np.zeros((N, N))
    for (i, j), t in system.A.items():
        G[i, j] += float(t[0])
    b = np.zeros(N)
    for (i, _), t in system.B.items():
        b[i] += float(t[0])
    dead = [names[i] for i in range(N) if not np.any(G[i])]
    if dead:
        raise DpiError(f"no DC path at node(s) {', '.join(dead)} (capacitors or current sources "
                       "alone): the transfer at DC is not defined")
    # Equilibrate rows and columns before judging the rank: admittances span many decades.
    r = 1 / np.max(np.abs(G), axis=1)
    Gr = G * r[:, None]
    c = 1 / np.max(np.abs(Gr), axis=0)
    Gs = Gr * c[None, :]
    u, sv, vh = np.linalg.svd(Gs)
    if sv[-1] < 1e-12 * sv[0]:
        null = np.abs(vh[-1] * c)
        group = [names[i] for i in np.nonzero(null > 0.1 * null.max())[0]]
        raise DpiError(f"the DC admittance matrix is singular: node(s) {', '.join(group)} have no "
                       "DC path to ground (joined to the rest by capacitors alone)")
    v = np.linalg.solve(G, -b)
    out = {}
    for label, (cx, cu) in system.outputs.items():
        out[label] = complex(sum(float(t[0]) * v[j] for j, t in cx.items())
                             + sum(float(t[0]) for t in cu.values()))
    return out


# -- unity-gain frequency --------------------------------------------------------------------

def unity_crossing(f, h):
    """First frequency where |h| falls through 1 (log-log interpolation); None if it never does."""
    f = np.asarray(f, float)
    mag = np.abs(np.asarray(h))
    if len(f) < 2 or np.any(np.diff(f) <= 0):
        raise DpiError("the frequency grid must rise and hold at least two points")
    if not np.all(np.isfinite(mag)):
        raise DpiError("the transfer has non-finite values")
    lm = np.log10(np.maximum(mag, 1e-300))
    for i in range(len(f) - 1):
        if lm[i] >= 0 > lm[i + 1]:
            x0, x1 = np.log10(f[i]), np.log10(f[i + 1])
            return 10 ** (x0 + (x1 - x0) * lm[i] / (lm[i] - lm[i + 1]))
    return None


def refine_crossing(fun, f_lo, f_hi):
    """|fun(f)| = 1 between f_lo and f_hi, by Brent's method on log|fun|."""
    def g(lf):
        return np.log(np.abs(fun(np.array([10 ** lf]))[0]))
    a, b = np.log10(f_lo), np.log10(f_hi)
    if g(a) * g(b) > 0:
        raise DpiError("no unity crossing between the bracketing frequencies")
    return 10 ** brentq(g, a, b, xtol=1e-9)


def phase_at(f, h, f0):
    """Unwrapped phase (degrees, starting from the lowest frequency) interpolated at f0."""
    ph = np.degrees(np.unwrap(np.angle(h)))
    return float(np.interp(np.log10(f0), np.log10(f), ph))


# -- loop gain -------------------------------------------------------------------------------

def _probe(net: Network, probe):
    """The probe's nodes, the network with the shunt-injection source, and the rows of the
    currents leaving x into the x side and y into the y side."""
    name = probe.lower()
    src = [v for v in net.vsources if v[0] == name]
    if not src:
        raise DpiError(f"the probe {probe} is no voltage source of the netlist")
    _, x, y = src[0]
    if x == GROUND or y == GROUND:
        raise DpiError(f"the probe {probe} must sit between two nodes, not at ground")
    # Shunt injection: the probe becomes a 0 V tie and a test current enters the joined node.
    inj = Network(stamps=net.stamps, vsources=list(net.vsources),
                  isources=net.isources + [("itest_dpi", GROUND, x)],
                  inductors=net.inductors, branches=net.branches)
    rows = {"ix": {k: v for k, v in node_row(net, x).items()},
            "iy": {k: v for k, v in node_row(net, y).items()}}
    return name, x, y, inj, rows


def _double_injection(vx, vy, ix, iy):
    """T from the voltage-injection node voltages and the shunt-injection row currents."""
    Tv = -vx / vy
    # rows give the currents leaving x into the x side and leaving y into the y side:
    # i_x (from the x side into the node) = -row_x . V, i_y = row_y . V
    Ti = ix / iy
    return (Tv * Ti - 1) / (Tv + Ti + 2)


def loop_gain(net: Network, probe, f, opts: Options = Options()):
    """Loop gain T at a probe: a 0 V source `probe` from x (its + node, the driving side, e.g. the
    amplifier output) to y (its - node, the loaded side, e.g. the feedback network).

    Middlebrook's double injection, which a Tian probe also measures:
      T_v = -V(x)/V(y) with the probe driving (series voltage injection),
      T_i = -i_x/i_y with a current injected into the joined node (shunt injection), where
            i_x flows from the x side into the node and i_y from the node into the y side,
      T = (T_v T_i - 1) / (T_v + T_i + 2).
    Returns (T, info) with the loop and product counts.
    """
    name, x, y, inj, rows = _probe(net, probe)
    tv = transfer(net, name, {"x": voltage(x), "y": voltage(y)}, f, opts)
    ti = transfer(inj, "itest_dpi", rows, f, opts)
    T = _double_injection(tv.values["x"], tv.values["y"], ti.values["ix"], ti.values["iy"])
    return T, {"loops": max(tv.loops, ti.loops), "states": max(tv.states, ti.states),
               "nodes": tv.nodes, "eliminated": tv.eliminated}


def dc_loop_gain(net: Network, probe, opts: Options = Options()) -> complex:
    """The loop gain at the probe at DC (s = 0): the same double injection, each run by
    dc_transfer (and refused where it refuses)."""
    name, x, y, inj, rows = _probe(net, probe)
    tv = dc_transfer(net, name, {"x": voltage(x), "y": voltage(y)}, opts)
    ti = dc_transfer(inj, "itest_dpi", rows, opts)
    if tv["y"] == 0 or ti["iy"] == 0:
        raise DpiError(f"the probe {probe} carries no DC signal into its loaded side: no DC loop gain")
    return complex(_double_injection(tv["x"], tv["y"], ti["ix"], ti["iy"]))


def margins(f, T):
    """Crossover frequency, phase margin (deg) and gain margin (dB) of a loop gain T (T > 0 at DC
    for negative feedback), as the loop bench measures them (benches/measure.py, loop_margins). The
    phase is unwrapped from the lowest frequency; the phase margin is 180 - |phase| at the crossover,
    the angular distance of T from -1 (negative once the phase has passed -180 or +180 deg); the gain
    margin is the smallest -20 log10 |T| over every crossing of an odd multiple of 180 deg by the
    phase above the crossover (where |T| rises again, a later crossing can be nearer 0 dB than the
    first; a conditionally stable loop's crossings below the crossover do not count here)."""
    fc = unity_crossing(f, T)
    if fc is None:
        raise DpiError("the loop gain never falls through 0 dB in the frequency range")
    ph = np.degrees(np.unwrap(np.angle(T)))
    pm = 180.0 - abs(float(np.interp(np.log10(fc), np.log10(f), ph)))
    gms = []
    turns = np.floor((ph + 180.0) / 360.0)      # changes where the phase crosses 180 (2k + 1) deg
    for i in range(len(f) - 1):
        if turns[i] == turns[i + 1]:
            continue
        level = 360.0 * max(turns[i], turns[i + 1]) - 180.0
        lo, hi = sorted([(ph[i], np.log10(f[i])), (ph[i + 1], np.log10(f[i + 1]))])
        lf = np.interp(level, [lo[0], hi[0]], [lo[1], hi[1]])
        if lf <= np.log10(fc):
            continue
        gms.append(-20 * np.interp(lf, np.log10(f), np.log10(np.abs(T))))
    gm_db = float(min(gms)) if gms else None
    return fc, pm, gm_db


# -- natural frequencies ---------------------------------------------------------------------

@dataclass
class Poles:
    poles: np.ndarray          # rad/s, finite ones, sorted by magnitude
    rhp: int                   # count with real part > 0
    dropped: int               # eigenvalues dropped as infinite (singular C) or above f_max


def natural_frequencies(net: Network, opts: Options = Options(), f_max=1e12) -> Poles:
    """Generalised eigenvalues of G + sC (scipy.linalg.eig) with every source zeroed.

    Unknowns: the node voltages after the ties and the inductor currents (MNA). Eigenvalues that
    are infinite (a singular C) or above 2 pi f_max are dropped and counted.
    """
    system = build(net, short=opts.short, ground=opts.ground)
    N = len(system.unknowns)
    ind = [(nm, a, b, L) for (nm, a, b, L) in net.inductors]
    M = N + len(ind)
    G = np.zeros((M, M))
    C = np.zeros((M, M))
    # stamps without the inductors' 1/(sL) parts (they become MNA branch currents)
    for (i, j), t in system.A.items():
        G[i, j] += float(t[0])
        C[i, j] += float(t[1])
    where = system.node_index
    for k, (nm, a, b, L) in enumerate(ind):
        r = N + k
        ia = where.get(a)
        ib = where.get(b)
        # flux phi = L i_L as the unknown (keeps C's entries of order 1): i_L = phi / L leaves a
        # and enters b; V(a) - V(b) - s phi = 0
        if ia is not None:
            G[ia, r] += 1 / L
            G[r, ia] += 1
        if ib is not None:
            G[ib, r] -= 1 / L
            G[r, ib] -= 1
        C[r, r] -= 1
    w = scipy.linalg.eig(G, -C, right=False)
    finite = np.isfinite(w) & (np.abs(w) < TWO_PI * f_max)
    p = w[finite]
    p = p[np.argsort(np.abs(p))]
    rhp = int(np.sum(p.real > 1e-9 * np.abs(p) + 1e-6))
    return Poles(p, rhp, int(np.sum(~finite)))


def complex_pairs(poles: np.ndarray, f_min=0.0):
    """Complex pairs above f_min as (zeta, f_n in Hz), lowest first (one of each conjugate pair)."""
    out = []
    for p in poles:
        if abs(p) < TWO_PI * f_min:
            continue
        if p.imag > 1e-6 * abs(p):
            out.append((-p.real / abs(p), abs(p) / TWO_PI))
    return out


def pair_damping(poles: np.ndarray, f_min=0.0):
    """The lowest complex pair above f_min: (zeta, f_n in Hz), or None if every pole is real."""
    pairs = complex_pairs(poles, f_min)
    return pairs[0] if pairs else None


def least_damped(poles: np.ndarray, f_min=0.0):
    """The complex pair of least damping above f_min: (zeta, f_n in Hz), or None."""
    pairs = complex_pairs(poles, f_min)
    return min(pairs) if pairs else None

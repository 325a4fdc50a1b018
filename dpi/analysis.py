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
    name = probe.lower()
    src = [v for v in net.vsources if v[0] == name]
    if not src:
        raise DpiError(f"the probe {probe} is no voltage source of the netlist")
    _, x, y = src[0]
    if x == GROUND or y == GROUND:
        raise DpiError(f"the probe {probe} must sit between two nodes, not at ground")
    tv = transfer(net, name, {"x": voltage(x), "y": voltage(y)}, f, opts)
    Tv = -tv.values["x"] / tv.values["y"]
    # Shunt injection: the probe becomes a 0 V tie and a test current enters the joined node.
    inj = Network(stamps=net.stamps, vsources=list(net.vsources),
                  isources=net.isources + [("itest_dpi", GROUND, x)],
                  inductors=net.inductors, branches=net.branches)
    rows = {"ix": {k: v for k, v in node_row(net, x).items()},
            "iy": {k: v for k, v in node_row(net, y).items()}}
    ti = transfer(inj, "itest_dpi", rows, f, opts)
    # rows give the currents leaving x into the x side and leaving y into the y side:
    # i_x (from the x side into the node) = -row_x . V, i_y = row_y . V
    Ti = ti.values["ix"] / ti.values["iy"]
    T = (Tv * Ti - 1) / (Tv + Ti + 2)
    return T, {"loops": max(tv.loops, ti.loops), "states": max(tv.states, ti.states),
               "nodes": tv.nodes, "eliminated": tv.eliminated}


def margins(f, T):
    """Crossover frequency, phase margin (deg) and gain margin (dB) of a loop gain T (T > 0 at DC
    for negative feedback). The phase is unwrapped from the lowest frequency."""
    fc = unity_crossing(f, T)
    if fc is None:
        raise DpiError("the loop gain never falls through 0 dB in the frequency range")
    ph = np.degrees(np.unwrap(np.angle(T)))
    pm = 180.0 + float(np.interp(np.log10(fc), np.log10(f), ph))
    # gain margin: |T| where the phase first reaches -180 deg above the crossover
    gm_db = None
    for i in range(len(f) - 1):
        if ph[i] > -180 >= ph[i + 1]:
            lf = np.interp(-180, [ph[i + 1], ph[i]], [np.log10(f[i + 1]), np.log10(f[i])])
            mag = np.interp(lf, np.log10(f), np.log10(np.abs(T)))
            gm_db = -20 * mag
            break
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

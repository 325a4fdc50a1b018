"""From a network to the DPI equations: unknown node voltages, inputs, outputs and the SFG.

For an unknown node n (after the ties of the ideal voltage sources):
    Y_nn V_n = - sum_{m != n} Y_nm V_m - sum_k B_nk U_k
so V_n = sum_m (-Y_nm / Y_nn) V_m + sum_k (-B_nk / Y_nn) U_k: Y_nn is the node's driving-point
admittance (everything from n to AC ground and to other nodes) and -Y_nm V_m its driving currents
(admittances to other nodes and controlled sources). These are the SFG's edges m -> n
("Lecture 4: Driving Point Impedance (DPI) Method", basic steps). An output is a virtual node
fed by edges with its coefficients (a node voltage, a difference, or a current Y_x . V).
"""

from __future__ import annotations

import fnmatch
from dataclasses import dataclass, field

import numpy as np

from . import DpiError
from .netlist import GROUND
from .network import Network, _add, _scale
from .sfg import SFG


class _Ties:
    """Union-find of nodes joined by ideal voltage sources: V(node) = V(root) + sum coef * U."""

    def __init__(self):
        self.parent = {}
        self.pot = {}      # node -> dict input -> coef, relative to its parent

    def find(self, x):
        if x not in self.parent:
            self.parent[x] = x
            self.pot[x] = {}
        if self.parent[x] == x:
            return x, {}
        root, p = self.find(self.parent[x])
        total = dict(self.pot[x])
        for k, v in p.items():
            total[k] = total.get(k, 0) + v
        self.parent[x] = root
        self.pot[x] = total
        return root, dict(total)

    def tie(self, p, n, src, name):
        """V(p) - V(n) = src (src: input name or None)."""
        rp, pp = self.find(p)
        rn, pn = self.find(n)
        if rp == rn:
            raise DpiError(f"voltage source {name} closes a loop of ideal voltage sources")
        # V(p) = V(rp) + pp ; V(n) = V(rn) + pn ; V(p) - V(n) = src
        # Attach one root under the other; ground always stays a root.
        if rp == GROUND:
            # V(rn) = V(rp) + pp - pn - src
            d = dict(pp)
            for k, v in pn.items():
                d[k] = d.get(k, 0) - v
            if src:
                d[src] = d.get(src, 0) - 1
            self.parent[rn] = rp
            self.pot[rn] = d
        else:
            # V(rp) = V(rn) + pn - pp + src
            d = dict(pn)
            for k, v in pp.items():
                d[k] = d.get(k, 0) - v
            if src:
                d[src] = d.get(src, 0) + 1
            self.parent[rp] = rn
            self.pot[rp] = d


@dataclass
class LinearSystem:
    unknowns: list                       # root node names
    inputs: list                         # input source names
    A: dict                              # (i, j) -> term over unknowns
    B: dict                              # (i, k) -> term over inputs
    outputs: dict                        # label -> (dict j -> term, dict k -> term)
    ground_nodes: list = field(default_factory=list)
    node_index: dict = field(default_factory=dict)   # node -> unknown index, None for AC ground

    # -- evaluation --------------------------------------------------------------------------
    def evaluate(self, s):
        """Numeric arrays at complex frequencies s (1-D): A (nf,N,N), B (nf,N,K), and outputs."""
        s = np.asarray(s, dtype=complex)
        nf, N, K = len(s), len(self.unknowns), len(self.inputs)

        def ev(t):
            return t[0] + s * t[1] + (t[2] / s if t[2] else 0)

        A = np.zeros((nf, N, N), complex)
        for (i, j), t in self.A.items():
            A[:, i, j] += ev(t)
        B = np.zeros((nf, N, K), complex)
        for (i, k), t in self.B.items():
            B[:, i, k] += ev(t)
        out = {}
        for label, (cx, cu) in self.outputs.items():
            X = np.zeros((nf, N), complex)
            U = np.zeros((nf, K), complex)
            for j, t in cx.items():
                X[:, j] += ev(t)
            for k, t in cu.items():
                U[:, k] += ev(t)
            out[label] = (X, U)
        return A, B, out

    def sfg_numeric(self, s, eliminate=()):
        """The SFG at frequencies s, after eliminating the named unknowns (Kron reduction, exact)."""
        A, B, out = self.evaluate(s)
        names = list(self.unknowns)
        elim = [i for i, n in enumerate(names) if n in set(eliminate)]
        if elim:
            keep = [i for i in range(len(names)) if i not in elim]
            Aee = A[:, elim][:, :, elim]
            Aek = A[:, elim][:, :, keep]
            Be = B[:, elim, :]
            try:
                Xk = np.linalg.solve(Aee, Aek)     # Aee^-1 Aek
                Xu = np.linalg.solve(Aee, Be)
            except np.linalg.LinAlgError as exc:
                raise DpiError(f"cannot eliminate {', '.join(names[i] for i in elim)}: {exc}") from exc
            Ake = A[:, keep][:, :, elim]
            A2 = A[:, keep][:, :, keep] - Ake @ Xk
            B2 = B[:, keep, :] - Ake @ Xu
            out2 = {}
            for label, (X, U) in out.items():
                Xe = X[:, elim][:, None, :]
                out2[label] = (X[:, keep] - (Xe @ Xk)[:, 0, :], U - (Xe @ Xu)[:, 0, :])
            A, B, out, names = A2, B2, out2, [names[i] for i in keep]
        sfg = SFG()
        N = len(names)
        for n in range(N):
            ynn = A[:, n, n]
            if np.all(ynn == 0):
                raise DpiError(f"node {names[n]} has no driving-point admittance")
            for m in range(N):
                if m != n and np.any(A[:, n, m] != 0):
                    sfg.add(names[m], names[n], -A[:, n, m] / ynn)
            for k, u in enumerate(self.inputs):
                if np.any(B[:, n, k] != 0):
                    sfg.add(_in(u), names[n], -B[:, n, k] / ynn)
        for label, (X, U) in out.items():
            for m in range(N):
                if np.any(X[:, m] != 0):
                    sfg.add(names[m], _out(label), X[:, m])
            for k, u in enumerate(self.inputs):
                if np.any(U[:, k] != 0):
                    sfg.add(_in(u), _out(label), U[:, k])
        return sfg

    def sfg_symbolic(self, s):
        """The SFG with sympy gains (s a sympy symbol)."""
        import sympy

        def ev(t):
            return sympy.sympify(t[0]) + s * t[1] + t[2] / s

        sfg = SFG()
        diag = {}
        for (i, j), t in self.A.items():
            if i == j:
                diag[i] = diag.get(i, 0) + ev(t)
        for i, n in enumerate(self.unknowns):
            if sympy.simplify(diag.get(i, 0)) == 0:
                raise DpiError(f"node {n} has no driving-point admittance")
        for (i, j), t in self.A.items():
            if i != j:
                e = ev(t)
                if e != 0:
                    sfg.add(self.unknowns[j], self.unknowns[i], -e / diag[i])
        for (i, k), t in self.B.items():
            e = ev(t)
            if e != 0:
                sfg.add(_in(self.inputs[k]), self.unknowns[i], -e / diag[i])
        for label, (cx, cu) in self.outputs.items():
            for j, t in cx.items():
                e = ev(t)
                if e != 0:
                    sfg.add(self.unknowns[j], _out(label), e)
            for k, t in cu.items():
                e = ev(t)
                if e != 0:
                    sfg.add(_in(self.inputs[k]), _out(label), e)
        return sfg


def _in(name):
    return f"<{name}>"


def _out(label):
    return f"[{label}]"


def build(net: Network, inputs=(), outputs=None, short=(), ground=()) -> LinearSystem:
    """Tie the ideal sources, then write the DPI equations.

    inputs:  names of the V or I sources that drive (the others are zero: V shorted, I open)
    outputs: label -> dict node -> term (coefficients of a linear combination of node voltages)
    short:   extra element-free ties (node pairs) joined with 0 V
    ground:  nodes set to AC ground
    """
    inputs = [i.lower() for i in inputs]
    vnames = {v[0] for v in net.vsources}
    inames = {i[0] for i in net.isources}
    for u in inputs:
        if u not in vnames and u not in inames:
            raise DpiError(f"the input {u} is no independent V or I source of the netlist")
    ties = _Ties()
    ties.find(GROUND)
    for name, p, n in net.vsources:
        ties.tie(p, n, name if name in inputs else None, name)
    for a, b in short:
        ties.tie(a, b, None, f"short {a}-{b}")
    for nd in ground:
        ties.tie(nd, GROUND, None, f"AC ground at {nd}")
    nodes = net.nodes()
    roots = []
    rootpot = {}
    for nd in nodes:
        r, p = ties.find(nd)
        rootpot[nd] = (r, p)
        if r != GROUND and r not in roots:
            roots.append(r)
    gnd_nodes = [nd for nd in nodes if rootpot[nd][0] == GROUND]
    idx = {r: i for i, r in enumerate(roots)}
    kidx = {u: k for k, u in enumerate(inputs)}
    A, B = {}, {}

    def put(d, key, t):
        d[key] = _add(d.get(key, (0, 0, 0)), t)

    for (row, col), t in net.stamps.items():
        rr, _ = rootpot[row]
        if rr == GROUND:
            continue                      # a node held by a source: its KCL row is not an equation
        cr, cp = rootpot[col]
        i = idx[rr]
        if cr != GROUND:
            put(A, (i, idx[cr]), t)
        for u, coef in cp.items():
            if coef:
                put(B, (i, kidx[u]), _scale(t, coef))
    for name, p, n in net.isources:
        if name not in inputs:
            continue
        # the source's current leaves p and enters n: KCL sum Y V - I_in = 0
        for nd, sign in ((n, -1), (p, 1)):
            if nd == GROUND:
                continue
            rr, _ = rootpot[nd]
            if rr != GROUND:
                put(B, (idx[rr], kidx[name]), (sign, 0, 0))
    outs = {}
    for label, coefs in (outputs or {}).items():
        cx, cu = {}, {}
        for nd, t in coefs.items():
            if nd == GROUND:
                continue
            if nd not in rootpot:
                raise DpiError(f"output {label}: no node {nd!r} in the netlist")
            r, p = rootpot[nd]
            if r != GROUND:
                put(cx, idx[r], t)
            for u, coef in p.items():
                if coef:
                    put(cu, kidx[u], _scale(t, coef))
        outs[label] = (cx, cu)
    where = {nd: (idx[r] if r != GROUND else None) for nd, (r, _) in rootpot.items()}
    return LinearSystem(roots, inputs, A, B, outs, gnd_nodes, where)


def node_row(net: Network, node) -> dict:
    """Row `node` of Y as an output's coefficients: the current leaving `node` through its elements."""
    return {col: t for (row, col), t in net.stamps.items() if row == node}


def match_nodes(names, patterns):
    """Unknown node names matching any glob pattern (for --eliminate)."""
    out = []
    for n in names:
        if any(fnmatch.fnmatchcase(n, p.lower()) for p in patterns):
            out.append(n)
    return out

"""Signal flow graph and the closed-network form of Mason's rule.

"Lecture 4: Driving Point Impedance (DPI) Method", section on the new algorithm for Mason's rule:
add the reversed input-output element F (from each output back to the input), enumerate all
loops (Johnson's algorithm: networkx.simple_cycles), form the node-disjoint loop products, sort
them into those with F (T1) and without (T2), and 1/F = -T1/T2 with F = 1 gives the transfer.

The sum over node-disjoint loop products is formed by recursion on the lowest node of the
remaining set: either no loop of the product covers it, or exactly one does. The partial sums are
memoised on the set of remaining nodes, so that shared sub-products are formed once. This is the
same sum as the list of products, term for term (products_count() counts them), and it works on
sympy expressions (symbolic path) and on numpy arrays over frequency (numeric path) alike.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import networkx as nx
import numpy as np

from . import DpiError

DEFAULT_MAX_LOOPS = 200_000
DEFAULT_MAX_STATES = 2_000_000


@dataclass
class SFG:
    """Edges (src, dst) -> gain; a gain is a sympy expression or a numpy array over frequency."""
    edges: dict = field(default_factory=dict)

    def add(self, src, dst, gain):
        if src == dst:
            raise DpiError(f"SFG self-loop at {dst}: it belongs in the node's driving-point admittance")
        key = (src, dst)
        self.edges[key] = gain if key not in self.edges else self.edges[key] + gain

    def graph(self):
        g = nx.DiGraph()
        for (a, b) in self.edges:
            g.add_edge(a, b)
        return g


@dataclass
class MasonResult:
    transfers: dict          # output -> transfer (sympy expression or numpy array)
    loops: int               # regular loops (without F)
    f_loops: dict            # output -> number of loops through F (forward paths)
    states: int              # memoised partial sums formed
    t2: object               # the sum without F (the graph determinant)


_CYCLE_CACHE = {}


def _cycles(graph, limit):
    """Johnson's algorithm (networkx.simple_cycles), refused past `limit` loops. The list is kept
    for a graph of the same structure (a frequency sweep or a root search rebuilds the same SFG)."""
    key = (frozenset(graph.edges), limit)
    hit = _CYCLE_CACHE.get(key)
    if hit is not None:
        return hit
    out = []
    for cyc in nx.simple_cycles(graph):
        out.append(cyc)
        if len(out) > limit:
            raise DpiError(f"the signal flow graph has more than {limit} loops: reduce the network "
                           f"(eliminate nodes with --eliminate) or raise --max-loops")
    if len(_CYCLE_CACHE) > 16:
        _CYCLE_CACHE.clear()
    _CYCLE_CACHE[key] = out
    return out


def mason(sfg: SFG, source, outputs, one=1, max_loops=DEFAULT_MAX_LOOPS,
          max_states=DEFAULT_MAX_STATES) -> MasonResult:
    """Transfers source -> each output by the closed-network Mason rule.

    `one` is the multiplicative unit of the gains (1, or an array of ones for the numeric path).
    """
    outputs = list(outputs)
    g = sfg.graph()
    if source not in g:
        raise DpiError(f"the input {source} drives nothing in the signal flow graph")
    if any(b == source for (_, b) in sfg.edges):
        raise DpiError(f"the input {source} has incoming edges: it must be an independent source")
    F = {}
    for o in outputs:
        if o == source:
            raise DpiError("the output is the input itself")
        if o not in g:
            raise DpiError(f"the output {o} is not reached by the signal flow graph")
        F[o] = ("F", o)
        # The reversed input-output element: an edge from the output back to the input.
        g.add_edge(o, source, F=o)
    cycles = _cycles(g, max_loops)
    index = {n: i for i, n in enumerate(g.nodes)}

    def gain_of(cyc):
        prod = one
        for a, b in zip(cyc, cyc[1:] + cyc[:1]):
            if (a, b) in sfg.edges:
                prod = prod * sfg.edges[(a, b)]
            # the F edge has gain 1 (F = 1 in 1/F = -T1/T2)
        return prod

    regular = []                       # (mask, gain) of loops without F
    f_loops = {o: [] for o in outputs}
    for cyc in cycles:
        mask = 0
        for n in cyc:
            mask |= 1 << index[n]
        if source in cyc:
            k = cyc.index(source)
            last = cyc[k - 1]          # the node before the input closes the loop through F
            f_loops[last].append((mask, gain_of(cyc)))
        else:
            regular.append((mask, gain_of(cyc)))
    # file each loop under each of its nodes; the recursion picks the lowest remaining node and
    # selects, with one vectorised test, the loops under it that fit in the remaining set
    nbits = len(index)
    wide = nbits > 63
    under = {}
    for mask, gain in regular:
        m = mask
        while m:
            low = m & -m
            under.setdefault(low, ([], []))
            under[low][0].append(mask)
            under[low][1].append(gain)
            m ^= low
    by_low = {low: (np.array(ms, dtype=object if wide else np.uint64), gs)
              for low, (ms, gs) in under.items()}
    full_mask = (1 << nbits) - 1
    memo = {}

    def delta(avail):
        """Sum over sets of node-disjoint loops within `avail` of (-1)^k times their product."""
        if avail == 0:
            return one
        hit = memo.get(avail)
        if hit is not None:
            return hit
        low = avail & -avail
        total = delta(avail ^ low)                    # no loop covers the lowest node
        entry = by_low.get(low)
        if entry is not None:
            masks, gains = entry
            outside = full_mask & ~avail
            fits = np.nonzero((masks & (outside if wide else np.uint64(outside))) == 0)[0]
            for k in fits:                            # the one loop that covers it
                total = total - gains[k] * delta(avail ^ int(masks[k]))
        memo[avail] = total
        if len(memo) > max_states:
            raise DpiError(f"more than {max_states} partial sums of disjoint loop products: reduce the "
                           f"network (eliminate nodes with --eliminate)")
        return total

    import sys
    old = sys.getrecursionlimit()
    sys.setrecursionlimit(max(old, 10_000))
    try:
        full = (1 << len(index)) - 1
        src_bit = 1 << index[source]
        t2 = delta(full ^ src_bit)                     # products without F
        transfers = {}
        for o in outputs:
            t1 = 0 * one
            for mask, gain in f_loops[o]:
                t1 = t1 - gain * delta(full & ~mask)  # products with F (one F-loop each)
            transfers[o] = -t1 / t2                    # 1/F = -T1/T2
    finally:
        sys.setrecursionlimit(old)
    return MasonResult(transfers, len(regular), {o: len(v) for o, v in f_loops.items()}, len(memo), t2)


def products_count(sfg: SFG, source=None, max_loops=DEFAULT_MAX_LOOPS) -> dict:
    """Number of node-disjoint loop products of each order (1: single loops, 2: pairs, ...)."""
    g = sfg.graph()
    cycles = [c for c in _cycles(g, max_loops) if source is None or source not in c]
    index = {n: i for i, n in enumerate(g.nodes)}
    masks = []
    for c in cycles:
        m = 0
        for n in c:
            m |= 1 << index[n]
        masks.append(m)
    counts = {}

    def rec(start, used, order):
        for i in range(start, len(masks)):
            if masks[i] & used == 0:
                counts[order + 1] = counts.get(order + 1, 0) + 1
                rec(i + 1, used | masks[i], order + 1)

    rec(0, 0, 0)
    return counts

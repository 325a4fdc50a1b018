"""DPI and Mason's rule on the textbook cases, symbolically ("Lecture 4: Driving Point Impedance
(DPI) Method": basic steps, two-stage opamp, RNMC opamp, appendix Example A1)."""

import networkx as nx
import numpy as np
import pytest
import sympy as sp

from dpi import DpiError
from dpi.analysis import symbolic_transfer
from dpi.network import Network
from dpi.sfg import SFG, mason, products_count
from dpi.system import _in, _out, build


def ladder(G1, G2, G3, G4):
    n = Network()
    n.vsource("v1", "1", "0")
    n.conductance("1", "2", G1)
    n.conductance("2", "0", G2)
    n.conductance("2", "3", G3)
    n.conductance("3", "0", G4)
    return n


def test_ladder_v3_over_v1():
    G1, G2, G3, G4 = sp.symbols("G1 G2 G3 G4", positive=True)
    H, _ = symbolic_transfer(ladder(G1, G2, G3, G4), "v1", "3")
    expected = G1 * G3 / ((G1 + G2 + G3) * (G3 + G4) - G3 ** 2)
    assert sp.simplify(H - expected) == 0
    # with numbers, against the two nodal equations solved by numpy:
    # (G1 + G2 + G3) V2 - G3 V3 = G1 V1, -G3 V2 + (G3 + G4) V3 = 0
    g = {G1: 1e-3, G2: 2e-3, G3: 0.5e-3, G4: 4e-3}
    y = np.array([[g[G1] + g[G2] + g[G3], -g[G3]], [-g[G3], g[G3] + g[G4]]])
    v = np.linalg.solve(y, np.array([g[G1], 0.0]))
    assert float(H.subs(g)) == pytest.approx(v[1], rel=1e-12)


def test_ladder_sfg_has_one_loop_and_one_path():
    G1, G2, G3, G4 = sp.symbols("G1 G2 G3 G4", positive=True)
    s = sp.Symbol("s")
    system = build(ladder(G1, G2, G3, G4), inputs=["v1"], outputs={"o": {"3": (1, 0, 0)}})
    sfg = system.sfg_symbolic(s)
    res = mason(sfg, _in("v1"), [_out("o")], one=sp.Integer(1))
    # the loop 2 -> 3 -> 2 with gain G3^2 / ((G1+G2+G3)(G3+G4)); one forward path through F
    assert res.loops == 1
    assert res.f_loops[_out("o")] == 1
    gain = sfg.edges[("2", "3")] * sfg.edges[("3", "2")]
    assert sp.simplify(gain - G3 ** 2 / ((G1 + G2 + G3) * (G3 + G4))) == 0


def two_stage(sign=1):
    """Two-stage opamp of the lecture: gm1 into G1, C1; gm2 into G2, C2; Cc from node 1 to out."""
    gm1, gm2, G1, G2, C1, C2, Cc = sp.symbols("g_m1 g_m2 G_1 G_2 C_1 C_2 C_c", positive=True)
    n = Network()
    n.vsource("vin", "in", "0")
    n.transadmittance("1", "0", "in", "0", g=gm1)      # gm1 vin drawn out of node 1
    n.conductance("1", "0", G1)
    n.capacitance("1", "0", C1)
    n.transadmittance("o", "0", "1", "0", g=sign * gm2)
    n.conductance("o", "0", G2)
    n.capacitance("o", "0", C2)
    n.capacitance("1", "o", Cc)
    return n, (gm1, gm2, G1, G2, C1, C2, Cc)


def test_two_stage_denominator_and_rhp_zero():
    n, (gm1, gm2, G1, G2, C1, C2, Cc) = two_stage()
    H, s = symbolic_transfer(n, "vin", "o")
    D = G1 * G2 + s * (G1 * C2 + G2 * C1 + Cc * (G1 + G2 + gm2)) + s ** 2 * (C1 * C2 + (C1 + C2) * Cc)
    assert sp.simplify(H - gm1 * (gm2 - s * Cc) / D) == 0
    num, den = sp.fraction(sp.cancel(H))
    assert sp.simplify(sp.expand(den) * D.coeff(s, 2) - sp.expand(D) * sp.Poly(den, s).LC()) == 0
    zeros = sp.solve(num, s)
    assert len(zeros) == 1 and sp.simplify(zeros[0] - gm2 / Cc) == 0   # right half plane


def test_two_stage_flipped_gm2_moves_zero_to_lhp():
    n, (gm1, gm2, G1, G2, C1, C2, Cc) = two_stage(sign=-1)
    H, s = symbolic_transfer(n, "vin", "o")
    num, _ = sp.fraction(sp.cancel(H))
    zeros = sp.solve(num, s)
    assert len(zeros) == 1 and sp.simplify(zeros[0] + gm2 / Cc) == 0   # left half plane


def test_cascode_output_resistance():
    """Appendix Example A1 form: ro1 + ro2 + gm2 ro1 ro2 for a cascode (gates at AC ground)."""
    gm2, ro1, ro2 = sp.symbols("g_m2 r_o1 r_o2", positive=True)
    n = Network()
    n.isource("itest", "0", "out")                          # a test current into out
    n.conductance("1", "0", 1 / ro1)                         # M1: only its ro (gate at AC ground)
    n.transadmittance("out", "1", "0", "1", g=gm2)           # M2: gm2 (Vg - Vs) from drain to source
    n.conductance("out", "1", 1 / ro2)
    Z, _ = symbolic_transfer(n, "itest", "out")
    assert sp.simplify(Z - (ro1 + ro2 + gm2 * ro1 * ro2)) == 0
    # with numbers, against the nodal equations solved by numpy (1 A into out; M2's current
    # gm2 (0 - V1) from out to node 1):
    #   out: (Vout - V1)/ro2 - gm2 V1 = 1;  node 1: V1/ro1 + (V1 - Vout)/ro2 + gm2 V1 = 0
    val = {gm2: 1e-3, ro1: 20e3, ro2: 50e3}
    y = np.array([[1 / 50e3, -1 / 50e3 - 1e-3], [-1 / 50e3, 1 / 20e3 + 1 / 50e3 + 1e-3]])
    v = np.linalg.solve(y, np.array([1.0, 0.0]))
    assert float(Z.subs(val)) == pytest.approx(v[0], rel=1e-12)


def rnmc():
    gm1, gm2, gm3, G1, G2, G3, C1, C2, CL, Cm1, Cm2 = sp.symbols(
        "g_m1 g_m2 g_m3 G_1 G_2 G_3 C_1 C_2 C_L C_m1 C_m2", positive=True)
    n = Network()
    n.vsource("vin", "in", "0")
    n.transadmittance("1", "0", "in", "0", g=-gm1)           # +gm1 vin into node 1
    n.conductance("1", "0", G1)
    n.capacitance("1", "0", C1)
    n.transadmittance("2", "0", "1", "0", g=gm2)             # inverting second stage
    n.conductance("2", "0", G2)
    n.capacitance("2", "0", C2)
    n.transadmittance("o", "0", "2", "0", g=-gm3)            # non-inverting output stage
    n.conductance("o", "0", G3)
    n.capacitance("o", "0", CL)
    n.capacitance("1", "o", Cm1)                             # outer Miller capacitor
    n.capacitance("1", "2", Cm2)                             # inner, across stage 2
    return n, (gm1, gm2, gm3, G1, G2, G3, C1, C2, CL, Cm1, Cm2)


def test_rnmc_matches_the_lecture_three_loops():
    n, (gm1, gm2, gm3, G1, G2, G3, C1, C2, CL, Cm1, Cm2) = rnmc()
    H, s = symbolic_transfer(n, "vin", "o")
    Y1, Y2, Y3 = G1 + s * C1, G2 + s * C2, G3 + s * CL
    d1, d2, d3 = s * Cm1 + s * Cm2 + Y1, s * Cm2 + Y2, s * Cm1 + Y3
    P = (gm1 * gm3 * (s * Cm2 - gm2) + gm1 * s * Cm1 * (s * Cm2 + Y2)) / (d1 * d2 * d3)
    L1 = s * Cm1 * gm3 * (s * Cm2 - gm2) / (d1 * d2 * d3)
    L2 = s * Cm2 * (s * Cm2 - gm2) / (d1 * d2)
    L3 = s * Cm1 * s * Cm1 / (d1 * d3)
    assert sp.simplify(H - P / (1 - L1 - L2 - L3)) == 0


def test_rnmc_pair_damping_term():
    """Non-dominant pair of RNMC: 1 + s b1 + s^2 b2 with b1 = Cm2 (C_out/(gm_out Cm1) - 1/gm2),
    C_out = C_L + Cm1 (all of the output node), b2 = C_L Cm2 / (gm2 gm3), for large gains."""
    n, (gm1, gm2, gm3, G1, G2, G3, C1, C2, CL, Cm1, Cm2) = rnmc()
    H, s = symbolic_transfer(n, "vin", "o")
    _, den = sp.fraction(sp.cancel(H))
    c = sp.Poly(sp.expand(den), s).all_coeffs()[::-1]
    assert len(c) == 4

    def lim(e):
        e = e.subs({C1: 0, C2: 0})
        for g in (G1, G2, G3):
            e = sp.limit(e, g, 0)
        return sp.simplify(e)

    b1, b2 = lim(c[2] / c[1]), lim(c[3] / c[1])
    assert sp.simplify(b1 - Cm2 * ((CL + Cm1) / (gm3 * Cm1) - 1 / gm2)) == 0
    assert sp.simplify(b2 - CL * Cm2 / (gm2 * gm3)) == 0


def test_loop_bound_refuses_with_a_clear_error():
    # a complete digraph on 7 nodes has 1,172 simple cycles
    g = nx.complete_graph(7, create_using=nx.DiGraph)
    sfg = SFG()
    for a, b in g.edges:
        sfg.add(f"n{a}", f"n{b}", sp.Integer(1))
    sfg.add("<u>", "n0", sp.Integer(1))
    with pytest.raises(DpiError, match="more than 100 loops"):
        mason(sfg, "<u>", ["n6"], one=sp.Integer(1), max_loops=100)


def test_product_counts_of_two_disjoint_loops():
    a, b, c, d = sp.symbols("a b c d")
    sfg = SFG()
    sfg.add("1", "2", a)
    sfg.add("2", "1", b)
    sfg.add("3", "4", c)
    sfg.add("4", "3", d)
    assert products_count(sfg) == {1: 2, 2: 1}
    sfg.add("u", "1", sp.Integer(1))
    sfg.add("2", "3", sp.Integer(1))
    res = mason(sfg, "u", ["4"], one=sp.Integer(1))
    # one path u-1-2-3-4 touches every loop: H = a c / (1 - ab - cd + ab cd)
    assert sp.simplify(res.transfers["4"] - a * c / ((1 - a * b) * (1 - c * d))) == 0

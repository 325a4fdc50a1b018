"""The numeric path (s = j omega, numpy) on small networks with known answers: unity-gain frequency,
loop gain and margins, natural frequencies and right-half-plane poles. No simulator needed."""

import numpy as np
import pytest

from dpi import DpiError
from dpi.analysis import (Options, dc_loop_gain, dc_transfer, least_damped, loop_gain, margins,
                          natural_frequencies, pair_damping, refine_crossing, symbolic_transfer,
                          transfer, unity_crossing, voltage)
from dpi.network import Network

TWO_PI = 2 * np.pi


def two_pole(A0=1e4, f1=1e3, f2=5e6):
    """gm1 into R1 || C1, gm2 into R2 || C2: A0 / ((1 + s/p1)(1 + s/p2))."""
    R1, R2 = 1e6, 1e4
    gm2 = 1e-3
    gm1 = A0 / (gm2 * R1 * R2)
    n = Network()
    n.vsource("vin", "in", "0")
    n.transadmittance("1", "0", "in", "0", g=gm1)
    n.conductance("1", "0", 1 / R1)
    n.capacitance("1", "0", 1 / (TWO_PI * f1 * R1))
    n.transadmittance("o", "0", "1", "0", g=gm2)
    n.conductance("o", "0", 1 / R2)
    n.capacitance("o", "0", 1 / (TWO_PI * f2 * R2))
    return n


def analytic_ugf(A0, f1, f2):
    # A0^2 = (1 + (f/f1)^2)(1 + (f/f2)^2): a quadratic in x = f^2
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - A0 ** 2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


@pytest.mark.parametrize("A0,f1,f2", [(1e4, 1e3, 5e6), (300.0, 2e4, 1e6)])
def test_ugf_of_a_known_two_pole_transfer(A0, f1, f2):
    n = two_pole(A0, f1, f2)
    f = np.logspace(0, 9, 91)
    h = transfer(n, "vin", {"o": voltage("o")}, f).values["o"]
    assert abs(h[0]) == pytest.approx(A0, rel=1e-6)
    fc = unity_crossing(f, h)
    exact = analytic_ugf(A0, f1, f2)
    assert fc == pytest.approx(exact, rel=2e-2)          # 10 points a decade, log-log interpolation
    i = int(np.searchsorted(f, fc))
    fr = refine_crossing(lambda x: transfer(n, "vin", {"o": voltage("o")}, x).values["o"],
                         f[i - 1], f[i])
    assert fr == pytest.approx(exact, rel=1e-6)
    # the closed form at the crossing has unit magnitude (the quadratic's root is the crossing)
    assert abs(A0 / ((1 + 1j * exact / f1) * (1 + 1j * exact / f2))) == pytest.approx(1.0, rel=1e-9)
    # and the whole transfer is A0 / ((1 + jf/f1)(1 + jf/f2)), point by point
    assert np.allclose(h, A0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)), rtol=1e-9)


def test_numeric_path_against_a_nodal_solution():
    # two_pole's nodal equations, solved by numpy: (G1 + sC1) V1 = -gm1 Vin, (G2 + sC2) Vo = -gm2 V1
    A0, f1, f2 = 1e4, 1e3, 5e6
    R1, R2, gm2 = 1e6, 1e4, 1e-3
    gm1 = A0 / (gm2 * R1 * R2)
    C1, C2 = 1 / (TWO_PI * f1 * R1), 1 / (TWO_PI * f2 * R2)
    f = np.array([10.0, 1e5, 3e7])
    h = transfer(two_pole(A0, f1, f2), "vin", {"o": voltage("o")}, f).values["o"]
    for k, x in enumerate(f):
        s = 1j * TWO_PI * x
        y = np.array([[1 / R1 + s * C1, 0], [gm2, 1 / R2 + s * C2]])
        v = np.linalg.solve(y, np.array([-gm1, 0.0]))
        assert h[k] == pytest.approx(v[1], rel=1e-9)


def test_symbolic_path_against_the_closed_form():
    # the same two stages: gm1 gm2 R1 R2 / ((1 + s R1 C1)(1 + s R2 C2)), evaluated at three points
    A0, f1, f2 = 1e4, 1e3, 5e6
    H, s = symbolic_transfer(two_pole(A0, f1, f2), "vin", "o")
    for x in (10.0, 1e5, 3e7):
        want = A0 / ((1 + 1j * x / f1) * (1 + 1j * x / f2))
        assert complex(H.subs(s, 1j * TWO_PI * x)) == pytest.approx(want, rel=1e-9)


def test_unity_crossing_first_of_two_and_bad_grids():
    f = np.array([1.0, 10, 100, 1000, 1e4])
    # falls through 1 between 10 and 100, rises, falls again between 1000 and 1e4
    h = np.array([10.0, 2.0, 0.5, 3.0, 0.1])
    assert 10 < unity_crossing(f, h) < 100
    h2 = np.array([10.0, 20.0, 30.0, 3.0, 0.1])
    assert 1000 < unity_crossing(f, h2) < 1e4
    assert unity_crossing(f, np.full(5, 2.0)) is None
    with pytest.raises(DpiError, match="must rise"):
        unity_crossing(f[::-1], h)
    with pytest.raises(DpiError, match="non-finite"):
        unity_crossing(f, np.array([1.0, np.nan, 1, 1, 1]))


def single_loop(gm=2e-3, Ro=50e3, Co=2e-12, Rf=20e3, Rin=40e3, Cin=3e-12):
    """An inverting transconductor (gm from y into x) closed by Rf from the probe to y; the probe is a
    0 V source from x (driving side) to xf (loaded side)."""
    n = Network()
    n.transadmittance("x", "0", "y", "0", g=gm)   # gm V(y) drawn out of x: inverting
    n.conductance("x", "0", 1 / Ro)
    n.capacitance("x", "0", Co)
    n.vsource("vprobe", "x", "xf")
    n.conductance("xf", "y", 1 / Rf)
    n.conductance("y", "0", 1 / Rin)
    n.capacitance("y", "0", Cin)
    return n


def test_loop_gain_equals_the_return_ratio_of_a_single_loop():
    gm, Ro, Co, Rf, Rin, Cin = 2e-3, 50e3, 2e-12, 20e3, 40e3, 3e-12
    f = np.logspace(2, 9, 36)
    s = 1j * TWO_PI * f
    T, _ = loop_gain(single_loop(gm, Ro, Co, Rf, Rin, Cin), "vprobe", f)
    zin = 1 / (1 / Rin + s * Cin)
    zo = 1 / (1 / Ro + s * Co + 1 / (Rf + zin))
    expected = gm * zo * zin / (Rf + zin)            # Bode's return ratio of gm, loading included
    assert np.allclose(T, expected, rtol=1e-9)
    # Bode's return ratio again, from the nodal equations by numpy: gm's control replaced by an
    # independent 1 V, gm x 1 drawn out of x, the probe a short; T = -V(y)
    for k, x in enumerate(f):
        sk = 1j * TWO_PI * x
        y = np.array([[1 / Ro + sk * Co + 1 / Rf, -1 / Rf],
                      [-1 / Rf, 1 / Rf + 1 / Rin + sk * Cin]])
        v = np.linalg.solve(y, np.array([-gm, 0.0]))
        assert T[k] == pytest.approx(-v[1], rel=1e-9)


def test_loop_gain_probe_must_be_a_floating_source():
    n = single_loop()
    with pytest.raises(DpiError, match="no voltage source"):
        loop_gain(n, "vnone", np.array([1.0, 2.0]))
    n.vsource("vg", "y2", "0")
    with pytest.raises(DpiError, match="between two nodes"):
        loop_gain(n, "vg", np.array([1.0, 2.0]))


def test_margins_of_a_known_loop():
    # T = A0 / ((1 + s/p1)(1 + s/p2)) with p2 at the crossover: PM = 45 deg (A0 large)
    f = np.logspace(0, 10, 2001)
    A0, f1 = 1e5, 10.0
    f2 = A0 * f1 / np.sqrt(2)                          # |T(f2)| = 1 with f1 << f2
    T = A0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    fc, pm, gm_db = margins(f, T)
    assert fc == pytest.approx(f2, rel=1e-3)
    assert pm == pytest.approx(45.0 + np.degrees(np.arctan(f1 / f2)), abs=0.05)
    assert gm_db is None                              # two poles never reach -180 deg
    T3 = T / (1 + 1j * f / (3 * f2))
    fc3, pm3, gm3 = margins(f, T3)
    assert pm3 < pm - 15 and gm3 is not None and gm3 > 0
    with pytest.raises(DpiError, match="never falls through 0 dB"):
        margins(f, np.full(len(f), 10.0 + 0j))



@pytest.mark.parametrize("ph_end, pm, gm", [(60.0, 150.0, None), (426.0, -33.0, None),
                                            (300.0, 180.0 - 150.0, -(60.0 - 20.0 * 3.6))])
def test_margins_of_a_rising_phase(ph_end, pm, gm):
    # |T| = 60 - 20 x decade dB from 1 Hz (crossover at 1 kHz), the phase a straight line in log f
    # from 0 to ph_end over 6 decades: at 1 kHz it is ph_end / 2, and the margin is 180 - |phase|.
    # With ph_end 300 the phase reaches +180 deg above the crossover, at 3.6 decades (the gain margin
    # there); with 426 it passed +180 below the crossover and reaches +540 only beyond the sweep.
    f = np.logspace(0, 6, 6001)
    lf = np.log10(f)
    T = 10 ** ((60.0 - 20.0 * lf) / 20) * np.exp(1j * np.radians(ph_end * lf / 6))
    fc, pm_dpi, gm_dpi = margins(f, T)
    assert fc == pytest.approx(1e3, rel=1e-6)
    assert pm_dpi == pytest.approx(pm, abs=0.01)
    if gm is None:
        assert gm_dpi is None
    else:
        assert gm_dpi == pytest.approx(gm, abs=0.01)

@pytest.mark.parametrize("mag_knots, gm", [
    # |T| rises again above the crossover: at 2.75, 3.5 and 4.33 decades it is -10 - 0.75 x 20 =
    # -25, (-30 - 2)/2 = -16 and -2 - 38/3 = -14.67 dB: the last crossing is the nearest 0 dB
    ([60, 20, -10, -30, -2, -40, -60], 2 + 38 / 3),
    # |T| falls on: -10 - 0.75 x 4 = -13, (-14 - 30)/2 = -22 and -30 - 10/3 = -33.3 dB: the first
    ([60, 20, -10, -14, -30, -40, -60], 13.0),
])
def test_gain_margin_is_the_smallest_above_the_crossover(mag_knots, gm):
    # Drawn in the Bode plane on 10 points a decade from 1 Hz to 1 MHz, phase and |T| in dB straight
    # lines in log f between knots at each decade, so that interpolation is exact: |T| falls through
    # 0 dB at 1 + 20/30 decades, where the phase is -120 deg (60 deg of margin); the phase crosses
    # -180 deg at 2.75 (from -120 to -200), 3.5 (back to -160) and 4.33 decades (on to -220).
    f = np.logspace(0, 6, 61)
    lf = np.log10(f)
    ph = np.interp(lf, np.arange(7), [-90, -120, -120, -200, -160, -220, -230])
    T = 10 ** (np.interp(lf, np.arange(7), mag_knots) / 20) * np.exp(1j * np.radians(ph))
    fc, pm, gm_db = margins(f, T)
    assert fc == pytest.approx(10 ** (1 + 20 / 30), rel=1e-9)
    assert pm == pytest.approx(60.0, abs=1e-9)
    assert gm_db == pytest.approx(gm, abs=1e-9)


def rc_ladder(R1, C1, R2, C2):
    n = Network()
    n.vsource("vin", "in", "0")
    n.conductance("in", "1", 1 / R1)
    n.capacitance("1", "0", C1)
    n.conductance("1", "2", 1 / R2)
    n.capacitance("2", "0", C2)
    return n


def test_poles_of_an_rc_ladder():
    R1, C1, R2, C2 = 1e3, 1e-9, 5e3, 0.3e-9
    p = natural_frequencies(rc_ladder(R1, C1, R2, C2))
    G1, G2 = 1 / R1, 1 / R2
    # s^2 + s ((G1 + G2)/C1 + G2/C2) + G1 G2/(C1 C2) = 0
    exact = np.sort(np.roots([1, (G1 + G2) / C1 + G2 / C2, G1 * G2 / (C1 * C2)]).real)
    assert np.allclose(np.sort(p.poles.real), exact, rtol=1e-9)
    assert p.rhp == 0 and p.dropped == 0
    # with the source open (an I source) the ladder keeps its two poles, at other places
    n = rc_ladder(R1, C1, R2, C2)
    n.vsources.clear()
    n.isource("iin", "0", "in")
    n.capacitance("in", "0", 1e-12)
    assert len(natural_frequencies(n).poles) == 3


def test_a_known_right_half_plane_pole_is_counted_once():
    g, C = 1e-4, 1e-12
    n = Network()
    n.conductance("a", "0", g)
    n.capacitance("a", "0", C)
    n.transadmittance("a", "0", "a", "0", g=-2 * g)     # a negative conductance of -2g: net -g
    n.conductance("a", "b", 1e-3)                       # and a stable node beside it
    n.capacitance("b", "0", 2e-12)
    p = natural_frequencies(n)
    assert p.rhp == 1
    assert np.max(p.poles.real) > 0
    n2 = Network(stamps=dict(n.stamps))
    n2.transadmittance("a", "0", "a", "0", g=1.5 * g)   # now +0.5g net: stable
    assert natural_frequencies(n2).rhp == 0


def rnmc_numeric(gm2):
    """Ideal RNMC: the non-dominant pair goes to the right half plane when
    C_out/(gm_out Cm1) < 1/gm2 (b1 < 0), C_out = C_L + Cm1."""
    n = Network()
    n.vsource("vin", "in", "0")
    n.transadmittance("1", "0", "in", "0", g=-1e-4)
    n.conductance("1", "0", 1e-7)
    n.transadmittance("2", "0", "1", "0", g=gm2)
    n.conductance("2", "0", 1e-6)
    n.transadmittance("o", "0", "2", "0", g=-1e-3)
    n.conductance("o", "0", 1e-5)
    n.capacitance("o", "0", 5e-12)
    n.capacitance("1", "o", 3e-12)
    n.capacitance("1", "2", 1e-12)
    return n


def test_rnmc_pair_in_the_right_half_plane():
    # C_out/(gm_out Cm1) = 8p/(1m x 3p) = 2667 s/F: gm2 = 0.2 mS (1/gm2 = 5000) is unstable,
    # gm2 = 1 mS (1000) is stable
    bad = natural_frequencies(rnmc_numeric(0.2e-3))
    assert bad.rhp == 2
    zeta, fn = pair_damping(bad.poles)
    assert zeta < 0
    good = natural_frequencies(rnmc_numeric(1e-3))
    assert good.rhp == 0
    zeta, fn = pair_damping(good.poles)
    assert 0 < zeta < 1
    # the damping follows b1 / (2 sqrt(b2)): b1 = Cm2 (C_out/(gm_out Cm1) - 1/gm2), b2 = C_L Cm2/(gm2 gm_out)
    b1 = 1e-12 * (8e-12 / (1e-3 * 3e-12) - 1 / 1e-3)
    b2 = 5e-12 * 1e-12 / (1e-3 * 1e-3)
    assert zeta == pytest.approx(b1 / (2 * np.sqrt(b2)), rel=0.1)


def test_pair_choice_does_not_depend_on_order():
    pa = np.array([-1e6 + 2e6j, -1e6 - 2e6j])           # zeta 0.447, |p| 2.24e6
    pb = np.array([-1e5 + 5e6j, -1e5 - 5e6j])           # zeta 0.02, |p| 5e6
    real = np.array([-10.0])
    for order in (np.concatenate([real, pa, pb]), np.concatenate([real, pb, pa])):
        poles = order[np.argsort(np.abs(order))]
        low = pair_damping(poles)
        worst = least_damped(poles)
        assert low[0] == pytest.approx(1 / np.sqrt(5), rel=1e-9)
        assert worst[0] == pytest.approx(1e5 / abs(pb[0]), rel=1e-9)


def test_elimination_is_exact():
    n = rc_ladder(1e3, 1e-9, 5e3, 0.3e-9)
    n.conductance("2", "3", 1e-4)
    n.capacitance("3", "0", 1e-12)
    f = np.logspace(3, 8, 11)
    full = transfer(n, "vin", {"o": voltage("3")}, f)
    red = transfer(n, "vin", {"o": voltage("3")}, f, Options(eliminate=("1", "2")))
    assert red.nodes == 1 and red.eliminated == ["1", "2"]
    assert np.allclose(full.values["o"], red.values["o"], rtol=1e-10)
    with pytest.raises(DpiError, match="cannot eliminate output"):
        transfer(n, "vin", {"o": voltage("3")}, f, Options(eliminate=("3",)))
    # keep names the nodes that stay; every other one is eliminated, and the answer does not move
    kept = transfer(n, "vin", {"o": voltage("3")}, f, Options(keep=("3",)))
    assert kept.nodes == 1 and sorted(kept.eliminated) == ["1", "2"]
    assert np.allclose(full.values["o"], kept.values["o"], rtol=1e-10)
    with pytest.raises(DpiError, match="cannot eliminate output"):
        transfer(n, "vin", {"o": voltage("3")}, f, Options(keep=("1",)))


def test_floating_voltage_source_and_current_input():
    # V(b) - V(a) = 0 through a 0 V source: the supernode carries both rows
    n = Network()
    n.isource("iin", "0", "a")
    n.vsource("vmeter", "a", "b")
    n.conductance("a", "0", 1e-3)
    n.conductance("b", "0", 3e-3)
    z = transfer(n, "iin", {"a": voltage("a")}, np.array([1.0])).values["a"][0]
    assert z == pytest.approx(1 / 4e-3, rel=1e-12)
    n.vsources.append(("vloop", "a", "b"))
    with pytest.raises(DpiError, match="closes a loop of ideal voltage sources"):
        transfer(n, "iin", {"a": voltage("a")}, np.array([1.0]))


def test_symbolic_and_numeric_transfers_refuse_bad_inputs():
    n = two_pole()
    with pytest.raises(DpiError, match="no independent V or I source"):
        transfer(n, "vnone", {"o": voltage("o")}, np.array([1.0]))
    with pytest.raises(DpiError, match="no node 'nowhere'"):
        transfer(n, "vin", {"o": voltage("nowhere")}, np.array([1.0]))
    with pytest.raises(DpiError, match="positive"):
        transfer(n, "vin", {"o": voltage("o")}, np.array([0.0, 1.0]))
    with pytest.raises(DpiError, match="no independent V or I source"):
        symbolic_transfer(n, "vnone", "o")
    with pytest.raises(DpiError, match="no node 'nowhere'"):
        symbolic_transfer(n, "vin", "nowhere")


@pytest.mark.parametrize("sections", [10, 70])
def test_long_ladder_against_nodal_solution(sections):
    """Mason's sum over disjoint loops against a direct solve of the nodal equations; 70 sections
    take the path for more than 63 SFG nodes."""
    rng = np.random.default_rng(7)
    R = rng.uniform(1e3, 1e4, sections)
    C = rng.uniform(1e-13, 1e-12, sections)
    n = Network()
    n.vsource("vin", "n0", "0")
    for k in range(sections):
        n.conductance(f"n{k}", f"n{k + 1}", 1 / R[k])
        n.capacitance(f"n{k + 1}", "0", C[k])
    f = np.array([1e3, 1e6, 3e7])
    h = transfer(n, "vin", {"o": voltage(f"n{sections}")}, f).values["o"]
    for i, fx in enumerate(f):
        s = 2j * np.pi * fx
        Y = np.zeros((sections, sections), complex)
        b = np.zeros(sections, complex)
        for k in range(sections):
            g = 1 / R[k]
            if k > 0:
                Y[k - 1, k - 1] += g
                Y[k - 1, k] -= g
                Y[k, k - 1] -= g
            else:
                b[0] += g               # from the source node n0 = 1 V
            Y[k, k] += g + s * C[k]
        v = np.linalg.solve(Y, b)
        assert h[i] == pytest.approx(v[-1], rel=1e-9, abs=1e-300)


# -- DC (s = 0) ---------------------------------------------------------------------------------

def three_stage(cm1=3e-12, cm2=0.5e-12):
    """Ideal RNMC three-stage: +g1 Vin into N1, g2 V(N1) drawn out of N2, +g3 V(N2) into OUT, each
    stage into a resistor to ground; Cm1 from OUT to N1, Cm2 across stage 2, 5 pF on OUT."""
    n = Network()
    n.vsource("vin", "in", "0")
    n.transadmittance("0", "n1", "in", "0", g=0.2e-3)
    n.conductance("n1", "0", 1 / 10e6)
    n.transadmittance("n2", "0", "n1", "0", g=1e-3)
    n.conductance("n2", "0", 1 / 1e6)
    n.transadmittance("0", "o", "n2", "0", g=1.2e-3)
    n.conductance("o", "0", 1 / 200e3)
    n.capacitance("o", "0", 5e-12)
    n.capacitance("o", "n1", cm1)
    n.capacitance("n2", "n1", cm2)
    return n


def test_dc_gain_of_an_ideal_three_stage_is_the_product_of_its_stages():
    # (g1 r1)(g2 r2)(g3 r3) = (0.2 mS x 10 MOhm)(1 mS x 1 MOhm)(1.2 mS x 200 kOhm) = 4.8e8, inverting
    h0 = dc_transfer(three_stage(), "vin", {"o": voltage("o")})["o"]
    assert h0 == pytest.approx(-4.8e8, rel=1e-12)
    # 1 Hz is far above the dominant pole (near 22 uHz): |H| there is some 33 dB lower
    h1 = transfer(three_stage(), "vin", {"o": voltage("o")}, np.array([1.0])).values["o"][0]
    assert 20 * np.log10(4.8e8 / abs(h1)) > 30


def test_dc_inductor_is_a_short():
    # vin - 1 kOhm - a - L - b - 3 kOhm - ground, 1 pF on a: at DC V(b) = 3/4, V(a) = 3/4
    n = Network()
    n.vsource("vin", "in", "0")
    n.conductance("in", "a", 1e-3)
    n.capacitance("a", "0", 1e-12)
    n.inductance("a", "b", 1e-6, name="l1")
    n.conductance("b", "0", 1 / 3e3)
    v = dc_transfer(n, "vin", {"a": voltage("a"), "b": voltage("b")})
    assert v["a"] == pytest.approx(0.75, rel=1e-12) and v["b"] == pytest.approx(0.75, rel=1e-12)
    # an inductor's current is no DC value of the admittance matrix: refused
    from dpi.system import node_row
    with pytest.raises(DpiError, match="inductor's current"):
        dc_transfer(n, "vin", {"i": node_row(n, "b")})


def test_dc_refuses_a_node_without_a_dc_path():
    # z held by a capacitor alone: its DC voltage is undefined
    m = Network()
    m.vsource("vin", "in", "0")
    m.capacitance("in", "x", 1e-12)
    m.capacitance("x", "0", 1e-12)
    m.conductance("x", "y", 1e-3)
    m.conductance("y", "0", 1e-3)
    m.capacitance("in", "z", 1e-12)
    with pytest.raises(DpiError, match="no DC path at node.*z"):
        dc_transfer(m, "vin", {"y": voltage("y")})
    # x and w joined by a resistor, held by capacitors alone: G is singular, no row is zero
    k = Network()
    k.vsource("vin", "in", "0")
    k.conductance("in", "a", 1e-3)
    k.conductance("a", "0", 1e-3)
    k.capacitance("a", "x", 1e-12)
    k.conductance("x", "w", 1e-4)
    k.capacitance("w", "0", 1e-12)
    with pytest.raises(DpiError, match="singular: node.*x, w"):
        dc_transfer(k, "vin", {"a": voltage("a")})


def test_dc_loop_gain_of_a_single_loop():
    # single_loop at DC: gm (Ro || (Rf + Rin)) Rin / (Rf + Rin), by hand
    gm, Ro, Rf, Rin = 2e-3, 50e3, 20e3, 40e3
    t0 = dc_loop_gain(single_loop(gm, Ro, 2e-12, Rf, Rin, 3e-12), "vprobe")
    ro_eff = 1 / (1 / Ro + 1 / (Rf + Rin))
    assert t0 == pytest.approx(gm * ro_eff * Rin / (Rf + Rin), rel=1e-12)


def lag_loop(f):
    """T = 1e7 ((1 + jf/1e4) / (1 + jf/100))^3 / ((1 + jf/1e6)(1 + jf/5e7)(1 + jf/2e8)): a
    conditionally stable loop, its phase below -180 deg between about 300 Hz and 3 kHz."""
    s = 1j * np.asarray(f)
    return 1e7 * ((1 + s / 1e4) / (1 + s / 100.0)) ** 3 / ((1 + s / 1e6) * (1 + s / 5e7)
                                                          * (1 + s / 2e8))


def test_gain_margin_is_taken_above_the_crossover():
    # the phase crosses -180 deg near 300 Hz and 3 kHz, where |T| is above 1, and again above the
    # crossover; the gain margin is at that last one: -20 log10 |T| where the phase, the sum of
    # the factors' arctangents, is -180 deg (Brent's method)
    from scipy.optimize import brentq
    f = np.logspace(0, 10, 2001)
    fc, pm, gm_db = margins(f, lag_loop(f))

    def phase(x):
        return (3 * (np.arctan(x / 1e4) - np.arctan(x / 100.0)) - np.arctan(x / 1e6)
                - np.arctan(x / 5e7) - np.arctan(x / 2e8))

    f180 = brentq(lambda x: phase(x) + np.pi, fc, 1e10)
    assert gm_db == pytest.approx(-20 * np.log10(abs(lag_loop(f180))), abs=0.01)
    assert pm == pytest.approx(180 + np.degrees(phase(fc)), abs=0.01)

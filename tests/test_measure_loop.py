"""Tian-probe loop gain, phase margin and gain margin on loops with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

# A loop built for the test: a voltage amplifier -A x V(n) behind Ro drives node a, loaded by RL || CL;
# the probe sits between a and b; Rf || Cf runs from b to the input node n, loaded by Rin || Cin.
A, RO, RL, CL, RF, CF, RIN, CIN = 1e3, 5e3, 1e5, 5e-12, 2e4, 2.5e-12, 5e7, 2e-12


def probe_runs(f):
    """Node voltages and the probe's current from nodal equations, for the two Tian runs."""
    out = []
    for vt, it in ((1.0, 0.0), (0.0, 1.0)):
        s = 2j * math.pi * f
        ga, gf, gn = 1 / RO + 1 / RL + s * CL, 1 / RF + s * CF, 1 / RIN + s * CIN
        # unknowns Va, Vb, Vn, Ix (through the probe from a to b)
        y = np.array([[ga, 0, A / RO, 1],
                      [0, gf, -gf, -1],
                      [0, -gf, gf + gn, 0],
                      [-1, 1, 0, 0]], dtype=complex)
        out.append(np.linalg.solve(y, np.array([it, 0, 0, vt], dtype=complex)))
    (va1, vb1, _, _), (_, _, _, ix2) = out
    return va1, vb1, ix2


def return_ratio(f):
    """Bode's return ratio of the amplifier, written down: A x (the divider from its output to n)."""
    s = 2j * math.pi * f
    zl = 1 / (1 / RL + s * CL)
    zf = 1 / (1 / RF + s * CF)
    zn = 1 / (1 / RIN + s * CIN)
    zx = 1 / (1 / zl + 1 / (zf + zn))
    return A * zx / (RO + zx) * zn / (zf + zn)


@pytest.mark.parametrize("f", [1e2, 1e5, 1e6, 3e6, 1e7, 1e8])
def test_tian_probe_gives_the_return_ratio(f):
    t = m.tian_loop_gain(*probe_runs(f))
    assert t == pytest.approx(return_ratio(f), rel=1e-9)


def test_tian_probe_sign():
    # negative feedback: T is positive at low frequency
    t = m.tian_loop_gain(*probe_runs(10.0))
    assert t.real > 900 and abs(t.imag) < 1


def two_pole(f, a0, f1, f2):
    s = 1j * np.asarray(f)
    return a0 / ((1 + s / f1) * (1 + s / f2))


def test_two_pole_phase_margin():
    a0, f1, f2 = 1e4, 100.0, 2e6
    f = np.logspace(0, 10, 401)
    # |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = a0^2, x = fc^2
    qa, qb, qc = 1 / (f1 * f1 * f2 * f2), 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
    r = m.loop_margins(f, two_pole(f, a0, f1, f2))
    assert r["pm_deg"] == pytest.approx(pm, abs=0.02)
    assert r["ugf_mhz"] == pytest.approx(fc / 1e6, rel=2e-3)
    assert r["gm_upper_db"] is None and r["gm_lower_db"] is None


def test_integrator_with_pole_at_crossover_has_45_degrees():
    fc = 1e6
    f = np.logspace(0, 9, 361)
    t = math.sqrt(2) * fc / (1j * f * (1 + 1j * f / fc))
    r = m.loop_margins(f, t)
    assert r["pm_deg"] == pytest.approx(45.0, abs=0.02)
    assert r["ugf_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_three_pole_gain_margin():
    # T = 2/(1 + s/p)^3: phase -180 at sqrt(3) p, where |T| = 2/8, so GM = 20 log10 4
    f = np.logspace(0, 10, 401)
    t = 2.0 / (1 + 1j * f / 1e6) ** 3
    r = m.loop_margins(f, t)
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert r["gm_upper_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
    assert r["gm_lower_db"] is None
    # (linear interpolation between points 40 a decade apart is within 0.05 deg here)
    assert r["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert r["ugf_mhz"] == pytest.approx(x, rel=2e-3)


@pytest.mark.parametrize("order", ["worse_first", "worse_second"])
def test_worst_of_three_crossings(order):
    # |T| steps through 0 dB at 1, 2 and 10 kHz (an odd loop, but the worst margin is the one
    # reported), with the phase -150 deg at one end crossing and -100 or -110 deg at the others
    f = np.logspace(2, 6, 401)
    lf = np.log10(f)
    mag_db = np.select([lf < 3, lf < 3.3, lf < 4], [10.0, -10.0, 10.0], -10.0 - 20.0 * (lf - 4))
    if order == "worse_first":
        ph = np.interp(lf, [2, 3, 3.3, 4, 6], [-90, -150, -100, -110, -120])
    else:
        ph = np.interp(lf, [2, 3, 3.3, 4, 6], [-90, -110, -100, -150, -160])
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))
    r = m.loop_margins(f, t)
    assert r["pm_deg"] == pytest.approx(30.0, abs=0.5)
    assert r["ugf_mhz"] == pytest.approx(1e-3 if order == "worse_first" else 1e-2, rel=0.02)


# A conditionally stable loop drawn straight in the Bode plane: on a grid of 10 points a decade
# from 1 Hz to 1 GHz, the phase and the magnitude in dB are straight lines in log f between knots at
# each decade (grid points), so that the measurement's linear interpolation is exact and every
# answer below follows by hand. The phase crosses -180 deg at 1.5 and 2.5 decades (below the
# crossover) and at 5.75, 6.5 and 7.33 decades (above it).
PHASE_KNOTS = [-90, -150, -210, -150, -120, -120, -200, -160, -220, -230]
MAG_KNOTS = {
    # |T| falls steadily, 101 - 20 x decade in dB: crossover at 5.05 decades, where the phase is
    # -124 deg; below, the last crossing (2.5) has the smaller |T| (GM -51, the first -71); above,
    # the first (5.75) the larger (GM 14, later 29 and 45.7)
    "falling": [101 - 20 * k for k in range(10)],
    # |T| bumps between the crossings: crossover at 5.25 decades, phase -140 deg; below, the first
    # crossing (1.5: (80 + 40)/2 = 60 dB, GM -60) is nearer 0 dB than the last (2.5: (40 + 100)/2
    # = 70 dB, GM -70); above, |T| rises again and the last crossing is the nearest to 0 dB:
    # 5.75: 10 - 0.75 x 40 = -20 dB (GM 20), 6.5: (-30 - 2)/2 = -16 dB (GM 16), 7.33:
    # -2 - 38/3 = -14.67 dB (GM 14.67)
    "bumped": [120, 80, 40, 100, 50, 10, -30, -2, -40, -60],
}
CONDITIONAL_ANSWERS = {
    "falling": {"pm_deg": 56.0, "ugf_mhz": 10 ** 5.05 / 1e6, "gm_lower_db": -51.0,
                "gm_upper_db": 14.0},
    "bumped": {"pm_deg": 40.0, "ugf_mhz": 10 ** 5.25 / 1e6, "gm_lower_db": -60.0,
               "gm_upper_db": 2 + 38 / 3},
}


@pytest.mark.parametrize("shape", ["falling", "bumped"])
def test_conditionally_stable_loop_has_both_gain_margins(shape):
    f = np.logspace(0, 9, 91)
    lf = np.log10(f)
    ph = np.interp(lf, np.arange(10), PHASE_KNOTS)
    mag_db = np.interp(lf, np.arange(10), MAG_KNOTS[shape])
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))
    r = m.loop_margins(f, t)
    want = CONDITIONAL_ANSWERS[shape]
    assert r["pm_deg"] == pytest.approx(want["pm_deg"], abs=1e-6)
    assert r["ugf_mhz"] == pytest.approx(want["ugf_mhz"], rel=1e-6)
    assert r["gm_lower_db"] == pytest.approx(want["gm_lower_db"], abs=1e-6)
    assert r["gm_upper_db"] == pytest.approx(want["gm_upper_db"], abs=1e-6)


def lag_loop(f):
    """T = 1e7 ((1 + s/(2 pi 10 kHz)) / (1 + s/(2 pi 100 Hz)))^3 / ((1 + s/(2 pi 1 MHz))
    (1 + s/(2 pi 50 MHz)) (1 + s/(2 pi 200 MHz)))."""
    s = 1j * np.asarray(f)
    return 1e7 * ((1 + s / 1e4) / (1 + s / 100.0)) ** 3 / ((1 + s / 1e6) * (1 + s / 50e6)
                                                          * (1 + s / 200e6))


def lag_loop_phase(f):
    """The phase of lag_loop in radians, written as the sum of its factors' arctangents."""
    return (3 * (math.atan(f / 1e4) - math.atan(f / 100.0)) - math.atan(f / 1e6)
            - math.atan(f / 50e6) - math.atan(f / 200e6))


def test_conditionally_stable_rational_loop():
    # Three lag sections of 100:1 take the phase to about -3 (atan 10 - atan 0.1) = -236 deg at
    # 1 kHz, where |T| is near 1e7/1000: it crosses -180 deg down between 100 Hz and 1 kHz and up
    # between 1 and 10 kHz; the three poles take it down again above the crossover (near 10 MHz).
    # Each crossing by Brent's method on the phase written above, each gain margin from |T| there.
    from scipy.optimize import brentq
    f = np.logspace(0, 10, 200 * 10 + 1)
    r = m.loop_margins(f, lag_loop(f))
    fc = brentq(lambda x: math.log(abs(lag_loop(x))), 1e6, 1e8)
    pm = 180 + math.degrees(lag_loop_phase(fc))
    f_down = brentq(lambda x: lag_loop_phase(x) + math.pi, 100.0, 1e3)
    f_up = brentq(lambda x: lag_loop_phase(x) + math.pi, 1e3, 1e4)
    f_upper = brentq(lambda x: lag_loop_phase(x) + math.pi, fc, 1e10)
    assert r["ugf_mhz"] == pytest.approx(fc / 1e6, rel=1e-4)
    assert r["pm_deg"] == pytest.approx(pm, abs=0.01)
    # below the crossover the crossing nearest 0 dB counts: here the last (the upward one), where
    # |T| is more than 10 dB smaller than at the first
    assert r["gm_lower_db"] == pytest.approx(-20 * math.log10(abs(lag_loop(f_up))), abs=0.01)
    assert 20 * math.log10(abs(lag_loop(f_down) / lag_loop(f_up))) > 10
    assert r["gm_upper_db"] == pytest.approx(-20 * math.log10(abs(lag_loop(f_upper))), abs=0.01)


# Two more loops drawn in the Bode plane as above (10 points a decade, straight lines between knots
# at each decade), with every crossing at a half decade, where each figure is the mean of the two
# knots beside it. The phase alternates between -120 and -240 deg: it crosses -180 deg at 0.5, 1.5,
# 2.5 and 3.5 decades (below the crossover), stays at -120 deg from 4 to 5 decades (where |T| falls
# through 0 dB: a phase margin of 60 deg) and crosses again at 5.5, 6.5 and 7.5 decades (above it).
WORST_PHASE_KNOTS = [-120, -240, -120, -240, -120, -120, -240, -120, -240, -240]
WORST_MAG_KNOTS = {
    # the worst crossings are the farthest from the crossover: below, |T| at 0.5, 1.5, 2.5 and 3.5
    # decades is (5 + 25)/2 = 15, (25 + 55)/2 = 40, (55 + 5)/2 = 30 and (5 + 35)/2 = 20 dB (GM -15,
    # -40, -30, -20: the first is nearest 0 dB); crossover at 4 + 35/55 decades; above, |T| at 5.5,
    # 6.5 and 7.5 decades is (-20 - 28)/2 = -24, (-28 - 8)/2 = -18 and (-8 - 16)/2 = -12 dB (GM 24,
    # 18, 12: the last is the smallest)
    "far": [5, 25, 55, 5, 35, -20, -28, -8, -16, -30],
    # the same margins the other way round, the worst next to the crossover: below, (35 + 5)/2 = 20,
    # (5 + 55)/2 = 30, (55 + 25)/2 = 40 and (25 + 5)/2 = 15 dB (GM -20, -30, -40, -15: the last is
    # nearest 0 dB); crossover at 4 + 5/25 decades; above, (-20 - 4)/2 = -12, (-4 - 32)/2 = -18 and
    # (-32 - 16)/2 = -24 dB (GM 12, 18, 24: the first is the smallest)
    "near": [35, 5, 55, 25, 5, -20, -4, -32, -16, -30],
}
WORST_ANSWERS = {
    "far": {"ugf_mhz": 10 ** (4 + 35 / 55) / 1e6, "gm_lower_db": -15.0, "gm_upper_db": 12.0},
    "near": {"ugf_mhz": 10 ** (4 + 5 / 25) / 1e6, "gm_lower_db": -15.0, "gm_upper_db": 12.0},
}


@pytest.mark.parametrize("shape", ["far", "near"])
def test_gain_margins_are_the_worst_crossings_on_each_side(shape):
    f = np.logspace(0, 9, 91)
    lf = np.log10(f)
    ph = np.interp(lf, np.arange(10), WORST_PHASE_KNOTS)
    mag_db = np.interp(lf, np.arange(10), WORST_MAG_KNOTS[shape])
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))
    r = m.loop_margins(f, t)
    want = WORST_ANSWERS[shape]
    assert r["pm_deg"] == pytest.approx(60.0, abs=1e-6)
    assert r["ugf_mhz"] == pytest.approx(want["ugf_mhz"], rel=1e-6)
    assert r["gm_lower_db"] == pytest.approx(want["gm_lower_db"], abs=1e-6)
    assert r["gm_upper_db"] == pytest.approx(want["gm_upper_db"], abs=1e-6)


def notch_peak_loop(f):
    """T = 2 (1 + s/(6 wz) + (s/wz)^2) / ((1 + s/wp1)^3 (1 + s/(12 wr) + (s/wr)^2)), with wp1, wz
    and wr 2 pi x 1, 3 and 7 MHz: three poles at 1 MHz, a notch at 3 MHz (zeros of Q 6) and a
    resonance at 7 MHz (poles of Q 12)."""
    s = 1j * np.asarray(f)
    return (2.0 * (1 + s / (6 * 3e6) + (s / 3e6) ** 2)
            / ((1 + s / 1e6) ** 3 * (1 + s / (12 * 7e6) + (s / 7e6) ** 2)))


def notch_peak_phase(f):
    """The phase of notch_peak_loop in radians, the sum of its factors' angles."""
    z, p = f / 3e6, f / 7e6
    return (-3 * math.atan(f / 1e6) + math.atan2(z / 6, 1 - z * z)
            - math.atan2(p / 12, 1 - p * p))


def test_resonance_above_the_crossover_sets_the_upper_gain_margin():
    # The three poles take the phase through -180 deg near 2 MHz (|T| about -19 dB); the notch's
    # zeros lift it back above -180 deg near 2.6 MHz (about -30 dB), and the resonance's poles take
    # it through -180 deg again near 7 MHz, where the peak of Q 12 brings |T| up to about -11 dB:
    # the last crossing is the nearest to 0 dB, more than 5 dB nearer than the first. Each crossing
    # by Brent's method on the phase written above, each margin from |T| there.
    from scipy.optimize import brentq
    f = np.logspace(0, 10, 20001)
    r = m.loop_margins(f, notch_peak_loop(f))
    fc = brentq(lambda x: math.log(abs(notch_peak_loop(x))), 1e5, 1.5e6)
    grid = np.logspace(math.log10(fc), 9, 4001)
    ph = [notch_peak_phase(x) + math.pi for x in grid]
    crossings = [brentq(lambda x: notch_peak_phase(x) + math.pi, a, b)
                 for a, b, pa, pb in zip(grid[:-1], grid[1:], ph[:-1], ph[1:]) if pa * pb < 0]
    gms = [-20 * math.log10(abs(notch_peak_loop(x))) for x in crossings]
    assert len(gms) == 3 and gms[2] < gms[0] - 5 < gms[1] - 5
    assert r["ugf_mhz"] == pytest.approx(fc / 1e6, rel=1e-4)
    assert r["pm_deg"] == pytest.approx(180 + math.degrees(notch_peak_phase(fc)), abs=0.01)
    assert r["gm_upper_db"] == pytest.approx(gms[2], abs=0.02)
    assert r["gm_lower_db"] is None


def test_reversed_probe_fails():
    f = np.logspace(0, 9, 361)
    with pytest.raises(m.MeasureError, match="negative feedback"):
        m.loop_margins(f, -two_pole(f, 1e4, 100.0, 2e6))


def test_loop_that_never_reaches_unity_fails():
    f = np.logspace(0, 5, 201)
    with pytest.raises(m.MeasureError, match="0 dB"):
        m.loop_margins(f, two_pole(f, 1e4, 100.0, 2e6))


def test_loop_below_unity_at_start_fails():
    f = np.logspace(0, 9, 361)
    with pytest.raises(m.MeasureError, match="start"):
        m.loop_margins(f, two_pole(f, 0.5, 100.0, 2e6))


# Loops whose phase rises (lead) instead of falling, drawn straight in the Bode plane as above: |T| in dB
# falls as 60 - 20 x decade from 1 Hz (crossover at 3 decades, 1 kHz), the phase is a straight line in
# log f. The margin is the angular distance of T from -1 at the crossover: 180 - |phase|.
@pytest.mark.parametrize("ph_end, pm, f_cross_dec", [
    # the phase rises from 0 to +30 deg at 1 kHz: 150 deg from -1, no crossing of +-180 deg
    (60.0, 150.0, None),
    # the phase rises from 0 to +213 deg at 1 kHz: it passed +180 deg at 180/213 x 3 decades, where
    # |T| was 60 - 20 x 2.535 = 9.3 dB: 33 deg past -1 (margin -33), and a phase crossover below fc
    (426.0, -33.0, 3 * 180 / 213),
])
def test_rising_phase_margin_is_the_distance_from_minus_one(ph_end, pm, f_cross_dec):
    f = np.logspace(0, 6, 61)
    lf = np.log10(f)
    ph = ph_end * lf / 6
    mag_db = 60.0 - 20.0 * lf
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))
    r = m.loop_margins(f, t)
    assert r["ugf_mhz"] == pytest.approx(1e-3, rel=1e-9)
    assert r["pm_deg"] == pytest.approx(pm, abs=1e-6)
    if f_cross_dec is None:
        assert r["gm_lower_db"] is None
    else:
        assert r["gm_lower_db"] == pytest.approx(-(60.0 - 20.0 * f_cross_dec), abs=1e-6)
    # above the crossover the phase next reaches an odd multiple of 180 deg (+540, or +180 for the
    # first loop) only beyond the sweep's end (7.6 and 18 decades): no upper gain margin
    assert r["gm_upper_db"] is None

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
    assert r["gm_db"] is None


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
    assert r["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.02)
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

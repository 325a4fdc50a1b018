"""The two ranges' measurements (Susmon architecture, section 11) on synthetic records with known
answers: the range that a run's switch inputs selected, and the recovery and excursion of OUT in a
range change, each change's and the worse of the two."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

VCCD = 1.8
V1, V2 = 0.43, 0.75        # OUT settled in range 1 and in range 2 (4 uA, 20 and 100 kOhm)


# ---- selected_range ----------------------------------------------------------------------------

def level(v, n=81, wobble=1e-4):
    """n samples of a switch input held at v, with a small wobble as a sweep's samples have."""
    return v + wobble * np.sin(np.arange(n))


def test_range_1_and_range_2():
    assert m.selected_range(level(VCCD), level(0.0)) == 1
    assert m.selected_range(level(0.0), level(VCCD)) == 2
    # at the low end of VCCD (1.62 V) too
    assert m.selected_range(level(0.0), level(1.62)) == 2


@pytest.mark.parametrize("vf1, vf2", [(VCCD, VCCD), (VCCD, 1.0), (1.0, VCCD)])
def test_both_inputs_high_fails(vf1, vf2):
    # 1.0 V is above half of the other input's 1.8 V: high
    with pytest.raises(m.MeasureError, match="both"):
        m.selected_range(level(vf1), level(vf2))


@pytest.mark.parametrize("vf1, vf2", [(0.0, 0.0), (0.3, 0.2), (0.2, 0.3)])
def test_neither_input_high_fails(vf1, vf2):
    with pytest.raises(m.MeasureError, match="neither"):
        m.selected_range(level(vf1), level(vf2))


@pytest.mark.parametrize("which", ["F1", "F2"])
def test_an_input_that_changes_fails(which):
    step = np.where(np.arange(81) < 40, VCCD, 0.0)
    args = (step, level(0.0)) if which == "F1" else (level(VCCD), step[::-1])
    with pytest.raises(m.MeasureError, match=f"{which} changes"):
        m.selected_range(*args)


def test_missing_or_unequal_inputs_fail():
    with pytest.raises(m.MeasureError):
        m.selected_range([], [])
    with pytest.raises(m.MeasureError):
        m.selected_range(level(VCCD), level(0.0, n=80))


# ---- range_change ------------------------------------------------------------------------------

DT = 1e-9


def change(v_from, v_to, t0, delay, tau, t_end, spike=None):
    """OUT at v_from until t0 + delay, then a first-order approach to v_to with time constant tau; a
    spike (time, depth beyond v_from, in V) adds a triangle 20 ns wide whose peak is on a sample."""
    t = np.arange(0.0, t_end + DT / 2, DT)
    v = np.full_like(t, v_from)
    on = t >= t0 + delay
    v[on] = v_to + (v_from - v_to) * np.exp(-(t[on] - t0 - delay) / tau)
    if spike is not None:
        ts, depth = spike
        away = math.copysign(1.0, v_from - v_to)
        v += away * depth * np.clip(1 - np.abs(t - ts) / 10e-9, 0, None)
    return t, v


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_recovery_of_a_delayed_first_order_change(v_from, v_to):
    # from t0 = 1 us: 300 ns of wait, then tau ln 100 into 1% of the step, in either direction
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6)
    rec, exc = m.range_change(t, v, 1e-6, 6e-6)
    assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)
    assert exc == 0.0


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_excursion_beyond_the_old_level(v_from, v_to):
    # 15 mV beyond the old level during the wait: the excursion, with the recovery unchanged
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6, spike=(1.1e-6, 15e-3))
    rec, exc = m.range_change(t, v, 1e-6, 6e-6)
    assert exc == pytest.approx(15e-3, abs=1e-9)
    assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_beyond_the_new_level(sign):
    # a straight 100 ns move to 12 mV past the new level, then a decay with tau = 200 ns: the
    # excursion is 12 mV, and OUT last enters 1% of the 320 mV step when 12 exp(-x/tau) = 3.2 mV
    t0, tau, over = 1e-6, 200e-9, 12e-3
    v_from, v_to = (V1, V2) if sign > 0 else (V2, V1)
    t = np.arange(0.0, 6e-6 + DT / 2, DT)
    x = t - t0
    v = np.where(x < 0, v_from, 0.0)
    ramp = (x >= 0) & (x < 100e-9)
    v[ramp] = v_from + (v_to + sign * over - v_from) * x[ramp] / 100e-9
    tail = x >= 100e-9
    v[tail] = v_to + sign * over * np.exp(-(x[tail] - 100e-9) / tau)
    rec, exc = m.range_change(t, v, t0, 6e-6)
    assert exc == pytest.approx(over, abs=1e-9)
    assert rec == pytest.approx(100e-9 + tau * math.log(over / (0.01 * abs(V2 - V1))), abs=2e-9)


def test_range_change_refuses_a_window_outside_the_record_or_no_change():
    t, v = change(V1, V2, 1e-6, 300e-9, 200e-9, 6e-6)
    with pytest.raises(m.MeasureError, match="window"):
        m.range_change(t, v, 1e-6, 7e-6)
    with pytest.raises(m.MeasureError, match="window"):
        m.range_change(t, v, 4e-6, 3e-6)
    with pytest.raises(m.MeasureError, match="no change"):
        m.range_change(t, np.full_like(t, V1), 1e-6, 6e-6)


# ---- rangestep_figures -------------------------------------------------------------------------

TA, TB, T_END, TCK, TE = 2e-6, 8e-6, 14e-6, 100e-9, 1e-9


def pwl(t, points):
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


def rangestep_record(tau12, tau21, x12, x21, d12=300e-9, d21=200e-9):
    """The rangestep deck's switch inputs (one step a clock of 100 ns, one clock of wait) and an OUT
    that starts to move d12 after F2's rise (d21 after F1's rise back), approaches the new level with
    tau12 (tau21), and goes x12 (x21) beyond the old level 100 ns into the change."""
    t = np.arange(0.0, T_END + DT / 2, DT)
    t2, t4 = 2 * TCK, 4 * TCK
    vf2 = pwl(t, [(0, 0), (TA, 0), (TA + TE, VCCD), (TB + t4, VCCD), (TB + t4 + TE, 0), (T_END, 0)])
    vf1 = pwl(t, [(0, VCCD), (TA + t4, VCCD), (TA + t4 + TE, 0), (TB, 0), (TB + TE, VCCD),
                  (T_END, VCCD)])
    assert t2 < d12 and t2 <= d21
    v = np.full_like(t, V1)
    a = (t >= TA + d12) & (t < TB)
    v[a] = V2 + (V1 - V2) * np.exp(-(t[a] - TA - d12) / tau12)
    v[(t >= TB) & (t < TB + d21)] = V2 + (V1 - V2) * math.exp(-(TB - TA - d12) / tau12)
    b = t >= TB + d21
    v_b = V2 + (V1 - V2) * math.exp(-(TB - TA - d12) / tau12)
    v[b] = V1 + (v_b - V1) * np.exp(-(t[b] - TB - d21) / tau21)
    v -= x12 * np.clip(1 - np.abs(t - TA - 100e-9) / 10e-9, 0, None)
    v += x21 * np.clip(1 - np.abs(t - TB - 100e-9) / 10e-9, 0, None)
    return t, v, vf1, vf2


@pytest.mark.parametrize("tau12, tau21, x12, x21", [
    (300e-9, 100e-9, 5e-3, 15e-3),      # the worse recovery in 1 -> 2, the worse excursion in 2 -> 1
    (100e-9, 300e-9, 15e-3, 5e-3),      # and the other way round
])
def test_rangestep_figures_of_each_change_and_the_worse(tau12, tau21, x12, x21):
    t, v, vf1, vf2 = rangestep_record(tau12, tau21, x12, x21)
    f = m.rangestep_figures(t, v, vf1, vf2)
    r12 = 300e-9 + tau12 * math.log(100)
    r21 = 200e-9 + tau21 * math.log(100)
    assert f["recovery_12_us"] == pytest.approx(1e6 * r12, abs=2e-3)
    assert f["recovery_21_us"] == pytest.approx(1e6 * r21, abs=2e-3)
    assert f["excursion_12_mv"] == pytest.approx(1e3 * x12, abs=1e-6)
    assert f["excursion_21_mv"] == pytest.approx(1e3 * x21, abs=1e-6)
    assert f["recovery_us"] == pytest.approx(1e6 * max(r12, r21), abs=2e-3)
    assert f["excursion_mv"] == pytest.approx(15.0, abs=1e-6)


def test_rangestep_times_each_change_from_its_own_first_step():
    # each change from the first input that moves in it (F2's rise, then F1's rise), not from the
    # last (F1's fall, F2's fall 400 ns later): a recovery 400 ns short would show
    t, v, vf1, vf2 = rangestep_record(200e-9, 200e-9, 0.0, 0.0)
    f = m.rangestep_figures(t, v, vf1, vf2)
    assert f["recovery_12_us"] == pytest.approx(0.3 + 0.2 * math.log(100), abs=2e-3)
    assert f["recovery_21_us"] == pytest.approx(0.2 + 0.2 * math.log(100), abs=2e-3)


def test_rangestep_refuses_inputs_out_of_order():
    t, v, vf1, vf2 = rangestep_record(200e-9, 200e-9, 0.0, 0.0)
    with pytest.raises(m.MeasureError):
        m.rangestep_figures(t, v, np.full_like(t, VCCD), vf2)     # F1 never moves
    with pytest.raises(m.MeasureError, match="expected"):
        m.rangestep_figures(t, v, vf2, vf1)                        # F1 and F2 swapped
    with pytest.raises(m.MeasureError, match="expected"):
        m.rangestep_figures(t, v, VCCD - vf1, vf2)                 # F1 rises then falls
    # the change back (F1's rise) before the change to range 2 (F2's rise)
    late_f2 = pwl(t, [(0, 0), (11e-6, 0), (11e-6 + TE, VCCD), (12e-6, VCCD), (12e-6 + TE, 0), (T_END, 0)])
    with pytest.raises(m.MeasureError, match="before"):
        m.rangestep_figures(t, v, vf1, late_f2)

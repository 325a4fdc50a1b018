"""Settling and last-entry times on first-order responses with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

T_RISE, T_FALL, T_END = 5e-6, 10e-6, 15e-6


def record(tau_up, tau_dn, dt=1e-9, v_lo=0.45, v_hi=1.05):
    """Photocurrent 5 -> 35 -> 5 uA with 1 ps edges at 5 and 10 us, and an output that follows as
    a first-order RC with time constant tau_up after the rise and tau_dn after the fall."""
    t = np.arange(0.0, T_END + dt / 2, dt)
    t = np.union1d(t, [T_RISE + 1e-12, T_FALL + 1e-12])
    iph = np.where((t > T_RISE) & (t <= T_FALL), 35e-6, 5e-6)
    iph[t == T_RISE + 1e-12] = 35e-6
    iph[t == T_FALL + 1e-12] = 5e-6
    v = np.full_like(t, v_lo)
    up = (t > T_RISE) & (t <= T_FALL)
    v[up] = v_hi - (v_hi - v_lo) * np.exp(-(t[up] - T_RISE) / tau_up)
    v_top = v_hi - (v_hi - v_lo) * math.exp(-(T_FALL - T_RISE) / tau_up)
    dn = t > T_FALL
    v[dn] = v_lo + (v_top - v_lo) * np.exp(-(t[dn] - T_FALL) / tau_dn)
    return t, iph, v


def test_first_order_settles_in_ln100_tau():
    t, iph, v = record(200e-9, 200e-9)
    f = m.settle_figures(t, iph, v)
    assert f["rise_us"] == pytest.approx(math.log(100) * 0.2, rel=2e-3)
    assert f["fall_us"] == pytest.approx(math.log(100) * 0.2, rel=2e-3)


@pytest.mark.parametrize("tau_up, tau_dn", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_rise_and_fall_are_not_swapped(tau_up, tau_dn):
    t, iph, v = record(tau_up, tau_dn)
    f = m.settle_figures(t, iph, v)
    assert f["rise_us"] == pytest.approx(math.log(100) * tau_up * 1e6, rel=2e-3)
    assert f["fall_us"] == pytest.approx(math.log(100) * tau_dn * 1e6, rel=2e-3)


def test_inverted_output_settles_the_same():
    # an output that falls when the current rises: the band follows the step's size, not its sign
    t, iph, v = record(300e-9, 100e-9)
    f = m.settle_figures(t, iph, 1.5 - v)
    assert f["rise_us"] == pytest.approx(math.log(100) * 0.3, rel=2e-3)
    assert f["fall_us"] == pytest.approx(math.log(100) * 0.1, rel=2e-3)


def test_late_excursion_sets_the_last_entry():
    # settled at 0.92 us, then a 20 mV excursion from 3 to 3.5 us: the last entry is at 3.5 us
    t, iph, v = record(200e-9, 200e-9)
    late = (t >= T_RISE + 3e-6) & (t < T_RISE + 3.5e-6)
    v = v + np.where(late, 20e-3, 0.0)
    f = m.settle_figures(t, iph, v)
    assert f["rise_us"] == pytest.approx(3.5, abs=2e-3)
    assert f["fall_us"] == pytest.approx(math.log(100) * 0.2, rel=2e-3)


def test_edge_starts_find_ramp_corners():
    t = np.array([0, 1, 2, 2.5, 3, 6, 7, 7.5, 8, 10.0])
    x = np.array([5, 5, 5, 20, 35, 35, 35, 20, 5, 5.0])
    assert m.edge_starts(t, x) == [(2.0, 1), (7.0, -1)]


def test_last_entry_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([1.0, 0.5, 0.0, 0.0])
    # band 0 +- 0.25: crossed halfway between t = 1 and t = 2
    assert m.last_entry(t, y, 0.0, 3.0, 0.0, 0.25) == pytest.approx(1.5)
    assert m.last_entry(t, y, 2.0, 3.0, 0.0, 0.25) == 0.0


def test_record_without_both_edges_fails():
    t, iph, v = record(200e-9, 200e-9)
    keep = t < 8e-6
    with pytest.raises(m.MeasureError, match="edge"):
        m.settle_figures(t[keep], iph[keep], v[keep])


def test_output_that_does_not_move_fails():
    t, iph, v = record(200e-9, 200e-9)
    with pytest.raises(m.MeasureError, match="nothing to settle"):
        m.settle_figures(t, iph, np.full_like(v, 0.35))


def test_time_not_increasing_fails():
    t, iph, v = record(200e-9, 200e-9)
    t[10] = t[9]
    with pytest.raises(m.MeasureError, match="increasing"):
        m.settle_figures(t, iph, v)

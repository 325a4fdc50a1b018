"""Time averages (supply current) and start-up settling, on records with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402


def test_mean_over_weighs_time_not_samples():
    # 150 uA for the first half of the window and 50 uA for the second, but ten times as many samples
    # in the first half: the time mean is (150 + 50)/2 = 100 uA by hand (the plain mean of the
    # samples, about 141 uA, is what a sample-weighted average would give)
    t = np.concatenate((np.linspace(0, 1e-6, 1001), np.linspace(1.0001e-6, 2e-6, 100)))
    i = np.where(t <= 1e-6, 150e-6, 50e-6)
    assert m.mean_over(t, i, 0.0, 2e-6) == pytest.approx(100e-6, rel=1e-3)


def test_mean_over_a_window_of_a_sine():
    uneven = np.random.default_rng(1).uniform(0, 20e-6, 500)
    t = np.unique(np.concatenate((np.linspace(0, 20e-6, 2001), uneven)))
    y = 180e-6 + 20e-6 * np.sin(2 * math.pi * 1e6 * t)
    assert m.mean_over(t, y, 15e-6, 20e-6) == pytest.approx(180e-6, rel=1e-4)


def test_mean_over_window_outside_record_fails():
    t = np.linspace(0, 5e-6, 101)
    with pytest.raises(m.MeasureError, match="window"):
        m.mean_over(t, np.ones_like(t), 0.0, 10e-6)


def test_startup_settle_first_order():
    # V(OUT) = 0.75 (1 - exp(-(t - 10 us)/2 us)) after 10 us: within 8 mV from 10 + 2 ln(750/8) us
    t = np.linspace(0, 60e-6, 60001)
    v = np.where(t > 10e-6, 0.75 * (1 - np.exp(-(t - 10e-6) / 2e-6)), 0.0)
    got = m.startup_settle(t, v, 0.75, tol=8e-3)
    assert got * 1e6 == pytest.approx(10 + 2 * math.log(750 / 8), abs=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_startup_settle_takes_the_last_entry(sign):
    # in the band from 12 us, then out by 20 mV (above or below) from 25 to 26 us: settles at 26 us
    t = np.linspace(0, 60e-6, 60001)
    v = np.where(t > 12e-6, 0.35, 0.0) + np.where((t >= 25e-6) & (t < 26e-6), sign * 20e-3, 0.0)
    assert m.startup_settle(t, v, 0.35) * 1e6 == pytest.approx(26.0, abs=2e-3)


def test_startup_not_settled_at_the_end_fails():
    t = np.linspace(0, 60e-6, 601)
    v = np.full_like(t, 0.30)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.startup_settle(t, v, 0.35)



def test_startup_settle_from_the_ramp_end():
    # the first-order case above timed from t_from = 1 us (the power-on bench's end of the AVDD
    # ramp): 10 + 2 ln(750/8) - 1 us
    t = np.linspace(0, 60e-6, 60001)
    v = np.where(t > 10e-6, 0.75 * (1 - np.exp(-(t - 10e-6) / 2e-6)), 0.0)
    got = m.startup_settle(t, v, 0.75, tol=8e-3, t_from=1e-6)
    assert got * 1e6 == pytest.approx(9 + 2 * math.log(750 / 8), abs=2e-3)


def test_startup_settle_already_in_the_band_at_t_from_is_zero():
    # out of the band until 0.5 us, inside from then on: 0 from 1 us, 0.5 us from the start
    t = np.linspace(0, 60e-6, 6001)
    v = np.where(t < 0.5e-6, 0.0, 0.35)
    assert m.startup_settle(t, v, 0.35, t_from=1e-6) == 0.0
    assert m.startup_settle(t, v, 0.35) * 1e6 == pytest.approx(0.5, abs=0.011)


def test_startup_settle_origin_outside_the_record_fails():
    t = np.linspace(0, 60e-6, 601)
    with pytest.raises(m.MeasureError, match="outside the record"):
        m.startup_settle(t, np.full_like(t, 0.35), 0.35, t_from=70e-6)


def test_ramp_end_is_the_pwl_corner():
    # 0 to 1.8 V in 1 us, on uneven time steps with a point on the corner, as ngspice writes it
    t = np.concatenate([np.linspace(0, 1e-6, 7), np.geomspace(1.03e-6, 60e-6, 500)])
    v = np.interp(t, [0, 1e-6], [0, 1.8])
    assert m.ramp_end(t, v) == 1e-6


@pytest.mark.parametrize("v, match", [
    # a supply record that does not rise (a garbled or wrong column)
    (np.full(101, 1.8), "does not rise"),
    # a ramp that reaches its final value only at the record's end
    (np.linspace(0, 1.8, 101), "record's end"),
])
def test_ramp_end_fails(v, match):
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(m.MeasureError, match=match):
        m.ramp_end(t, v)

# The start-up bench's bias-pin figures

def bias_record():
    """AVDD ramps 0 to 1.8 V in 10 us; the pin rises to 1.0 V at 2 us (0.64 V above AVDD, which
    is at 0.36 V then), falls to 0.5 V at 3 us and climbs to its highest, 1.3 V, at 20 us, when it
    is 0.5 V below AVDD. The largest excess is at 2 us, the peak at 20 us: the two differ."""
    t = np.linspace(0, 30e-6, 3001)
    vavdd = np.minimum(t / 10e-6, 1.0) * 1.8
    vib = np.interp(t, [0, 2e-6, 3e-6, 20e-6, 30e-6], [0.0, 1.0, 0.5, 1.3, 1.2])
    return t, vib, vavdd


def test_bias_pin_peak_and_excess_over_avdd():
    t, vib, vavdd = bias_record()
    r = m.bias_pin_figures(t, vib, vavdd)
    assert r["ibias_peak_v"] == pytest.approx(1.3, abs=1e-12)
    assert r["ibias_over_avdd_mv"] == pytest.approx(1e3 * (1.0 - 0.36), abs=1e-9)


def test_bias_pin_below_avdd_gives_a_negative_excess():
    # the pin 0.4 V under AVDD throughout (AVDD steady at 1.8 V): the excess is -400 mV, not +400
    t = np.linspace(0, 10e-6, 101)
    vavdd = np.full(t.shape, 1.8)
    vib = vavdd - 0.4 - 0.1 * (t / 10e-6)
    r = m.bias_pin_figures(t, vib, vavdd)
    assert r["ibias_over_avdd_mv"] == pytest.approx(-400.0, abs=1e-9)
    assert r["ibias_peak_v"] == pytest.approx(1.4, abs=1e-12)


def test_bias_pin_records_must_match():
    t, vib, vavdd = bias_record()
    with pytest.raises(m.MeasureError, match="do not match"):
        m.bias_pin_figures(t, vib[:-1], vavdd[:-1])

"""Supply rejection, open-loop supply gain and DC gain on transfer functions with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

F = np.logspace(2, 7, 20 * 5 + 1)


def test_rejection_of_a_first_order_supply_path():
    # V(OUT)/V(AVDD) = 0.01 / (1 + j f/100 kHz): 40.04 dB at 10 kHz, 60.04 dB at 1 MHz
    vdd = np.full(F.shape, 0.98 + 0.05j)            # the pin's voltage, not 1: the ratio counts
    vout = vdd * 0.01 / (1 + 1j * F / 1e5)
    assert m.rejection_db(F, vout, vdd, 1e4) == pytest.approx(40 + 10 * math.log10(1.01), abs=1e-3)
    assert m.rejection_db(F, vout, vdd, 1e6) == pytest.approx(40 + 10 * math.log10(101), abs=1e-3)


def test_rejection_is_positive_for_attenuation_and_gain_is_not():
    vdd = np.ones(F.shape, complex)
    vout = np.full(F.shape, 0.1 + 0j)
    assert m.rejection_db(F, vout, vdd, 1e4) == pytest.approx(20.0)
    assert m.gain_db_at(F, vout, vdd, 1e4) == pytest.approx(-20.0)


def test_frequency_between_points_is_interpolated():
    f = np.array([1e3, 1e5])
    vout = np.array([1.0, 0.01])                    # -40 dB a decade
    assert m.gain_db_at(f, vout, np.ones(2), 1e4) == pytest.approx(-20.0)


def test_frequency_outside_sweep_fails():
    with pytest.raises(m.MeasureError, match="outside"):
        m.rejection_db(F, np.ones(F.shape), np.ones(F.shape), 1e8)


def test_dc_gain_of_a_one_pole_amplifier():
    f = np.logspace(-3, 1, 41)
    a0 = 3e5
    vin = np.full(f.shape, 0.9 + 0.1j)
    vout = -a0 * vin / (1 + 1j * f / 10.0)
    assert m.dc_gain_db(f, vout, vin) == pytest.approx(20 * math.log10(a0), abs=1e-4)


def test_dc_gain_needs_an_inverting_amplifier():
    f = np.logspace(-3, 1, 41)
    with pytest.raises(m.MeasureError, match="not inverting"):
        m.dc_gain_db(f, 1e5 * np.ones(f.shape), np.ones(f.shape))


def test_dc_gain_fails_when_the_sweep_starts_above_the_pole():
    f = np.logspace(-3, 1, 41)
    vout = -1e5 / (1 + 1j * f / 5e-3)
    with pytest.raises(m.MeasureError, match="dominant pole"):
        m.dc_gain_db(f, vout, np.ones(f.shape))


# Least rejection over a band (psrr's worst_db and worst_mhz, 1 to 200 MHz)

BAND = (1e6, 200e6)


def test_least_rejection_of_a_resonant_supply_path():
    # V(OUT)/V(AVDD) = 1e-3 / (1 - (f/f0)^2 + j f/(Q f0)), f0 = 20 MHz, Q = 5: the largest |H| is
    # 1e-3 Q / sqrt(1 - 1/(4 Q^2)) at f0 sqrt(1 - 1/(2 Q^2)) (a second-order low-pass's peak)
    f = np.logspace(1, 9, 8 * 400 + 1)
    f0, q = 20e6, 5.0
    vdd = np.full(f.shape, 0.97 - 0.02j)
    vout = vdd * 1e-3 / (1 - (f / f0) ** 2 + 1j * f / (q * f0))
    db, hz = m.least_rejection(f, vout, vdd, *BAND)
    # (the sweep's 400 points a decade fall within 0.002 dB of the peak)
    assert db == pytest.approx(-20 * math.log10(1e-3 * q / math.sqrt(1 - 1 / (4 * q * q))), abs=5e-3)
    assert hz == pytest.approx(f0 * math.sqrt(1 - 1 / (2 * q * q)), rel=3e-3)


def straight_rejection(f, knots_db):
    """A rejection in dB that is a straight line in log f between knots at 1 MHz, 10 MHz, 100 MHz
    and 1 GHz. Where the sweep holds every knot, the measurement's interpolation between sweep
    points (straight in log f) is exact."""
    return np.interp(np.log10(f), [6, 7, 8, 9], knots_db)


@pytest.mark.parametrize("knots, want_db, want_hz", [
    # rising with frequency: the least at the band's lower end, 1 MHz
    ([30.0, 40.0, 50.0, 60.0], 30.0, 1e6),
    # falling: the least at the upper end, 200 MHz, on the line from 60 dB at 100 MHz to 40 dB at
    # 1 GHz: 60 - 20 log10 2 dB
    ([80.0, 70.0, 60.0, 40.0], 60.0 - 20.0 * math.log10(2.0), 200e6),
    # a dip inside the band at 10 MHz, a sweep point here
    ([50.0, 35.0, 45.0, 60.0], 35.0, 1e7),
])
def test_least_rejection_takes_the_band_ends_and_the_least(knots, want_db, want_hz):
    # sweep points at 7 a decade from 100 kHz, plus the knots: the rejection is straight between
    # sweep points and the interpolated ends are exact
    f = np.unique(np.concatenate((np.logspace(5, 9, 4 * 7 + 1), [1e6, 1e7, 1e8])))
    vdd = np.full(f.shape, 1.0 + 0j)
    vout = vdd * 10 ** (-straight_rejection(f, knots) / 20)
    db, hz = m.least_rejection(f, vout, vdd, *BAND)
    assert db == pytest.approx(want_db, abs=1e-9)
    assert hz == pytest.approx(want_hz, rel=1e-9)


def test_least_rejection_band_end_between_sweep_points():
    # 200 MHz lies between the sweep points 193 MHz and 268 MHz (7 a decade): the rejection there is
    # interpolated, 60 - 20 log10 2 on the straight line from 60 dB at 100 MHz to 40 dB at 1 GHz,
    # which the sweep's points hold
    f = np.logspace(5, 9, 4 * 7 + 1)
    f = np.unique(np.concatenate((f, [1e8])))
    assert not np.any(np.isclose(f, 200e6))
    vdd = np.ones(f.shape, complex)
    vout = 10 ** (-straight_rejection(f, [80.0, 70.0, 60.0, 40.0]) / 20) + 0j
    db, hz = m.least_rejection(f, vout, vdd, *BAND)
    assert db == pytest.approx(60.0 - 20.0 * math.log10(2.0), abs=1e-9)
    assert hz == pytest.approx(200e6, rel=1e-12)


@pytest.mark.parametrize("f_lo, f_hi", [(10.0, 100e6), (2e6, 1e9)])
def test_least_rejection_fails_when_the_sweep_misses_the_band(f_lo, f_hi):
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), 101)
    with pytest.raises(m.MeasureError, match="not inside the sweep"):
        m.least_rejection(f, np.full(f.shape, 0.01 + 0j), np.ones(f.shape, complex), *BAND)

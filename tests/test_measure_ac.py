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

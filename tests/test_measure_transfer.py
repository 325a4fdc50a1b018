"""Slope and error fits of the transfer bench on sweeps with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402


SHUNT_MV = 1e3 * 0.35 / 50e6   # mV per Ohm of Rf: the photodiode shunt's 7 nA at V(IN) = 0.35 V


def sweep(rf=20e3, gain_err=0.0, step=0.5e-6):
    """A transimpedance sweep through a resistor rf: V(FB) = V(IN) + rf x I(FB), I(FB) = Iph +
    V(IN)/50 MOhm. V(IN) = 0.35 V + gain_err x rf x Iph, as a finite loop gain leaves it, so the
    output's slope against Iph is rf (1 + gain_err) (1 + rf/50 MOhm) while the resistor is rf.
    """
    iph = np.arange(0.0, 40e-6 + step / 2, step)
    vin = 0.35 + gain_err * rf * iph
    ifb = iph + vin / 50e6
    vfb = vin + rf * ifb
    return iph, vfb.copy(), vfb, vin, ifb


def test_ideal_resistor_gives_zero_slope_error():
    f = m.transfer_figures(*sweep(rf=20.6e3))
    assert f["rf_kohm"] == pytest.approx(20.6, abs=1e-9)
    assert f["slope_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # abs error against 20 kOhm: 40 uA x 600 Ohm = 24 mV plus the shunt's 7 nA x 20.6 kOhm
    assert f["abs_error_mv"] == pytest.approx(24.0 + SHUNT_MV * 20.6e3, rel=1e-6)
    # rel error against its own Rf: only the shunt's current, 0.1442 mV
    assert f["rel_error_mv"] == pytest.approx(SHUNT_MV * 20.6e3, rel=1e-6)


@pytest.mark.parametrize("gain_err", [-0.003, 0.003])
def test_slope_error_sign_and_size(gain_err):
    f = m.transfer_figures(*sweep(rf=20e3, gain_err=gain_err))
    assert f["rf_kohm"] == pytest.approx(20.0, rel=1e-9)
    assert f["slope_error_pct"] == pytest.approx(100 * gain_err * (1 + 20e3 / 50e6), rel=1e-6)


def test_slope_uses_only_5_to_35_uA():
    # a bend only outside 5..35 uA leaves the slope untouched
    iph, vout, vfb, vin, ifb = sweep(rf=20e3)
    bend = np.where(iph > 35.2e-6, (iph - 35e-6) * 2e3, 0.0)
    f = m.transfer_figures(iph, vout + bend, vfb, vin, ifb)
    assert f["slope_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert f["rel_error_mv"] == pytest.approx(1e3 * 5e-6 * 2e3 + SHUNT_MV * 20e3, rel=1e-6)


@pytest.mark.parametrize("where", ["start", "end"])
def test_worst_error_found_at_either_end(where):
    iph, vout, vfb, vin, ifb = sweep(rf=20e3)
    bump = np.zeros_like(iph)
    bump[0 if where == "start" else -1] = -5e-3
    bump[-1 if where == "start" else 0] = 2e-3
    f = m.transfer_figures(iph, vout + bump, vfb, vin, ifb)
    # -5 mV at one end and +2 mV at the other, on top of the shunt's +0.14 mV everywhere
    assert f["rel_error_mv"] == pytest.approx(5.0 - SHUNT_MV * 20e3, abs=1e-6)
    assert f["abs_error_mv"] == pytest.approx(5.0 - SHUNT_MV * 20e3, abs=1e-6)


def test_sweep_short_of_40_uA_fails():
    iph, vout, vfb, vin, ifb = sweep()
    keep = iph <= 30e-6
    with pytest.raises(m.MeasureError, match="covers"):
        m.transfer_figures(iph[keep], vout[keep], vfb[keep], vin[keep], ifb[keep])


def test_too_few_points_in_span_fails():
    iph, vout, vfb, vin, ifb = sweep(step=10e-6)
    with pytest.raises(m.MeasureError, match="points"):
        m.transfer_figures(iph, vout, vfb, vin, ifb)


def test_lsq_slope_known_line():
    x = np.array([1.0, 2.0, 3.0, 4.0])
    assert m.lsq_slope(x, 3 * x - 2 + np.array([0.1, -0.1, -0.1, 0.1])) == pytest.approx(3.0)
    with pytest.raises(m.MeasureError):
        m.lsq_slope(np.ones(4), x)

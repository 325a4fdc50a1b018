"""The model's fit and figures (model/fit.py) on responses of known parameters, built here, not the IP."""

import numpy as np
import pytest

from model import ModelError
from model.fit import (Block, bandwidth_3db, evaluate, first_order, fit_point, model_parameters,
                       rational, rejection_db, stable, unity_frequency, value_at, worst)

F = np.logspace(-1, 9, 201)          # 0.1 Hz to 1 GHz, 20 points a decade, as the bench's block runs
S = 2j * np.pi * F
C_LOAD, R_LOAD, C_PD = 5e-12, 100e3, 2e-12

# an amplifier of known parameters, of the shape the model has
KNOWN = dict(a0=1.2e6, tp1=1 / (2 * np.pi * 2.5), tp=1 / (2 * np.pi * 6e6) + 1 / (2 * np.pi * 18e6),
             tp2=1 / (2 * np.pi * 6e6) / (2 * np.pi * 18e6), tz=-1 / (2 * np.pi * 23e6) + 1 / (2 * np.pi * 5.5e6),
             tz2=-1 / (2 * np.pi * 23e6) / (2 * np.pi * 5.5e6), rout=870.0, gsin=-1.7e-5, gs=0.02,
             tsz=1 / (2 * np.pi * 1.5e6), tsp=1 / (2 * np.pi * 25e6), cin=0.6e-12, vos=-1.3e-4, vo=0.35,
             idd=146e-6)


def amplifier(p):
    """The block simulations of an ideal amplifier with parameters p, into the bench's load."""
    a_u = p["a0"] / (1 + S * p["tp1"]) * (1 + p["tz"] * S + p["tz2"] * S ** 2) / (1 + p["tp"] * S + p["tp2"] * S ** 2)
    direct = p["gs"] * (1 + S * p["tsz"]) / (1 + S * p["tsp"])
    y_load = 1 / R_LOAD + S * C_LOAD
    div = 1 + p["rout"] * y_load
    return Block(f=F, gain=a_u / div, supply=(p["gsin"] * a_u + direct) / div,
                 z_out=1 / (1 / p["rout"] + y_load), y_in=S * (p["cin"] + C_PD) + 1 / 50e6,
                 vo=p["vo"], vos=p["vos"], c_load=C_LOAD, r_load=R_LOAD, c_pd=C_PD, idd=p["idd"])


def test_fit_point_returns_known_parameters():
    pt = fit_point(amplifier(KNOWN))
    for name in ("a0", "tp1", "tp", "tp2", "tz", "tz2", "rout", "gsin", "gs", "tsz", "tsp", "cin", "vos", "idd"):
        got, want = getattr(pt, name), KNOWN[name]
        assert got == pytest.approx(want, rel=0.01), f"{name}: {got:.6g} against {want:.6g}"
    assert pt.fit_db < 0.05 and pt.fit_deg < 0.5 and pt.supply_fit_db < 0.05


def test_fit_point_tells_a_pole_moved_by_two_and_a_swapped_pole_and_zero():
    moved = dict(KNOWN, tp=1 / (2 * np.pi * 3e6) + 1 / (2 * np.pi * 18e6), tp2=1 / (2 * np.pi * 3e6) / (2 * np.pi * 18e6))
    pt = fit_point(amplifier(moved))
    assert pt.tp2 == pytest.approx(2 * KNOWN["tp2"], rel=0.01)
    assert pt.tp == pytest.approx(moved["tp"], rel=0.01)
    # the supply path's zero and pole swapped: the fit reads which is which
    swapped = dict(KNOWN, tsz=KNOWN["tsp"], tsp=KNOWN["tsz"])
    pt = fit_point(amplifier(swapped))
    assert pt.tsz == pytest.approx(KNOWN["tsp"], rel=0.01)
    assert pt.tsp == pytest.approx(KNOWN["tsz"], rel=0.01)
    # the gain doubled is read as doubled, the output resistance halved as halved
    pt = fit_point(amplifier(dict(KNOWN, a0=2 * KNOWN["a0"], rout=KNOWN["rout"] / 2)))
    assert pt.a0 == pytest.approx(2 * KNOWN["a0"], rel=0.01)
    assert pt.rout == pytest.approx(KNOWN["rout"] / 2, rel=0.01)


def test_fit_point_tells_the_pole_pair_from_the_zero_pair():
    # both pairs in the left half-plane (poles 6 and 18 MHz, zeros 4 and 40 MHz); swapping them gives a
    # response that the fit reads swapped, and a zero pair across the half-planes cannot become poles
    pairs = dict(tp=1 / (2 * np.pi * 6e6) + 1 / (2 * np.pi * 18e6), tp2=1 / (2 * np.pi * 6e6) / (2 * np.pi * 18e6),
                 tz=1 / (2 * np.pi * 4e6) + 1 / (2 * np.pi * 40e6), tz2=1 / (2 * np.pi * 4e6) / (2 * np.pi * 40e6))
    p = dict(KNOWN, **pairs)
    pt = fit_point(amplifier(p))
    assert (pt.tp2, pt.tz2) == (pytest.approx(p["tp2"], rel=0.01), pytest.approx(p["tz2"], rel=0.01))
    q = dict(p, tp=p["tz"], tp2=p["tz2"], tz=p["tp"], tz2=p["tp2"])
    pt = fit_point(amplifier(q))
    assert (pt.tp2, pt.tz2) == (pytest.approx(p["tz2"], rel=0.01), pytest.approx(p["tp2"], rel=0.01))
    assert (pt.tp, pt.tz) == (pytest.approx(p["tz"], rel=0.01), pytest.approx(p["tp"], rel=0.01))
    with pytest.raises(ModelError):
        fit_point(amplifier(dict(KNOWN, tp=KNOWN["tz"], tp2=KNOWN["tz2"], tz=KNOWN["tp"], tz2=KNOWN["tp2"])))


def test_rational_fits_a_two_pole_response_back():
    b, a = [1.0], [1.0, 1 / (2 * np.pi * 1e6) + 1 / (2 * np.pi * 10e6), 1 / (2 * np.pi * 1e6) / (2 * np.pi * 10e6)]
    f = np.logspace(3, 8, 101)
    gb, ga = rational(f, evaluate(b, a, f), 0, 2, b0=1.0)
    assert np.allclose(ga, a, rtol=1e-6)
    poles = sorted(-np.roots(ga[::-1]).real / (2 * np.pi))
    assert poles == pytest.approx([1e6, 10e6], rel=1e-6)
    assert stable(ga)
    assert not stable([1.0, -1e-7, 1e-15])


def test_first_order_and_unity_frequency():
    f = np.logspace(-1, 4, 51)
    h = 1e5 / (1 + 1j * f / 10.0)
    a0, tp1 = first_order(f, h, 1e3)
    assert a0 == pytest.approx(1e5, rel=1e-6)
    assert tp1 == pytest.approx(1 / (2 * np.pi * 10.0), rel=1e-6)   # the pole at 10 Hz
    f2 = np.logspace(0, 8, 161)
    assert unity_frequency(f2, 1e5 / (1 + 1j * f2 / 10.0)) == pytest.approx(1e6, rel=0.01)
    with pytest.raises(ModelError):
        unity_frequency(f2, 0.5 * np.ones_like(f2))


def test_bandwidth_of_one_and_two_poles():
    f = np.logspace(2, 9, 701)
    assert bandwidth_3db(f, 2e4 / (1 + 1j * f / 3e6), 1e3) == pytest.approx(3e6, rel=0.002)
    # a Butterworth pair (Q = 1/sqrt 2) at 2 MHz falls 3 dB at 2 MHz; the single pole at 2 MHz too,
    # and a pole at half the frequency halves the figure
    w0 = 2 * np.pi * 2e6
    s = 2j * np.pi * f
    assert bandwidth_3db(f, 1 / (1 + np.sqrt(2) * s / w0 + (s / w0) ** 2), 1e3) == pytest.approx(2e6, rel=0.002)
    assert bandwidth_3db(f, 1 / (1 + s / (w0 / 2)), 1e3) == pytest.approx(1e6, rel=0.002)
    with pytest.raises(ModelError):
        bandwidth_3db(f, np.ones_like(f), 1e3)


def test_rejection_and_worst():
    f = np.logspace(3, 8, 51)
    assert rejection_db(f, 0.01 * np.ones_like(f), np.ones_like(f) + 0j, 1e6) == pytest.approx(40.0)
    assert rejection_db(f, 0.1 * np.ones_like(f), 0.5 * np.ones_like(f) + 0j, 1e6) == pytest.approx(13.979, abs=1e-3)
    assert worst([2.0, -3.0, 1.0]) == -3.0
    assert worst([-3.0, 4.0]) == 4.0
    assert worst([4.0, -3.0]) == 4.0
    with pytest.raises(ModelError):
        worst([])
    with pytest.raises(ModelError):
        worst([1.0, float("nan")])


def test_value_at_interpolates_and_refuses_outside():
    f = np.array([1e3, 1e4, 1e5])
    h = np.array([1 + 0j, 2 + 2j, 3 + 0j])
    assert value_at(f, h, 1e4) == 2 + 2j
    assert value_at(f, h, np.sqrt(1e3 * 1e4)) == pytest.approx(1.5 + 1j)
    with pytest.raises(ModelError):
        value_at(f, h, 2e5)


def test_garbled_or_short_block_data_fail():
    b = amplifier(KNOWN)
    bad = Block(**{**b.__dict__, "gain": np.where(F > 1e6, np.nan, b.gain)})
    with pytest.raises(ModelError):
        fit_point(bad)
    short = Block(**{**b.__dict__, "f": F[:5], "gain": b.gain[:5], "supply": b.supply[:5],
                     "z_out": b.z_out[:5], "y_in": b.y_in[:5]})
    with pytest.raises(ModelError):
        fit_point(short)
    unsorted = Block(**{**b.__dict__, "f": F[::-1].copy()})
    with pytest.raises(ModelError):
        fit_point(unsorted)
    # an amplifier that never reaches unity gain in the data cannot be fitted
    weak = Block(**{**b.__dict__, "gain": b.gain * 1e-7})
    with pytest.raises(ModelError):
        fit_point(weak)


def test_model_parameters_need_three_rising_levels_inside_the_swing():
    pts = [fit_point(amplifier(dict(KNOWN, vo=v, idd=i))) for v, i in ((0.35, 146e-6), (0.75, 151e-6), (1.15, 156e-6))]
    par = model_parameters(pts, 1.8, 0.01, 1.7, 60e3)
    assert par["vo_0"] == 0.35 and par["vo_40"] == 1.15 and par["a0_20"] == pytest.approx(KNOWN["a0"], rel=0.01)
    assert (par["idd_0"], par["idd_20"], par["idd_40"]) == (146e-6, 151e-6, 156e-6)
    with pytest.raises(ModelError):
        model_parameters(pts[::-1], 1.8, 0.01, 1.7, 60e3)
    with pytest.raises(ModelError):
        model_parameters(pts, 1.8, 0.01, 1.0, 60e3)
    with pytest.raises(ModelError):
        model_parameters(pts[:2], 1.8, 0.01, 1.7, 60e3)

"""Noise integration and the feedback resistor's share, on spectra with known integrals."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

F = np.logspace(3, math.log10(3e6), 50 * 3 + 25)   # 1 kHz to 3 MHz, as the noise bench sweeps


def test_white_noise_integrates_to_known_rms():
    s0 = 0.91e-12                                   # A/rtHz
    got = m.integrate_density(F, np.full_like(F, s0), 1e3, 2e6)
    assert got == pytest.approx(s0 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_one_pole_spectrum():
    s0, fp = 1e-12, 300e3
    dens = s0 / np.sqrt(1 + (F / fp) ** 2)
    want = s0 * math.sqrt(fp * (math.atan(2e6 / fp) - math.atan(1e3 / fp)))
    assert m.integrate_density(F, dens, 1e3, 2e6) == pytest.approx(want, rel=2e-3)


def test_rising_spectrum_is_integrated_exactly():
    # density k f (e.g. en x 2 pi f Cin): power k^2 f^2 integrates to k^2 (f2^3 - f1^3)/3
    k = 1e-18
    want = k * math.sqrt((2e6 ** 3 - 1e3 ** 3) / 3)
    assert m.integrate_density(F, k * F, 1e3, 2e6) == pytest.approx(want, rel=1e-9)


def test_flicker_spectrum_is_integrated_exactly():
    # power c/f integrates to c ln(f2/f1)
    c = 1e-20
    want = math.sqrt(c * math.log(2e6 / 1e3))
    assert m.integrate_density(F, np.sqrt(c / F), 1e3, 2e6) == pytest.approx(want, rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(m.MeasureError, match="outside"):
        m.integrate_density(F[F < 1.5e6], np.ones(np.sum(F < 1.5e6)), 1e3, 2e6)


def test_device_totals_drop_parts():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_r.xdut.xcore.xfb.xr1.rbody", "onoise_r.xdut.xcore.xfb.xr1.rbody_thermal",
             "onoise_r.xdut.xcore.xfb.xr1.rbody_1overf", "onoise_m.xdut.xs1.m1",
             "onoise_m.xdut.xs1.m1_id", "onoise_rload"]
    tot = m.device_totals(names)
    assert tot == ["onoise_r.xdut.xcore.xfb.xr1.rbody", "onoise_m.xdut.xs1.m1", "onoise_rload"]
    assert [n for n in tot if m.in_path(n, "xfb")] == ["onoise_r.xdut.xcore.xfb.xr1.rbody"]
    assert not m.in_path("onoise_r.xdut.xfbx.r1", "xfb")


def test_share_is_referred_to_the_input():
    # a 20 kOhm feedback resistor in two 10 kOhm halves: in a transimpedance amplifier each half's
    # voltage noise, 4kT x 10 kOhm, reaches the output as it is; their sum referred to the input
    # through 20 kOhm is the resistor's current noise, sqrt(4kT/20 kOhm) = 0.91 pA/rtHz
    kt4 = 4 * 1.380649e-23 * 300.15
    gain = 20e3
    halves = [np.full_like(F, math.sqrt(kt4 * 10e3)) for _ in range(2)]
    inoise = np.full_like(F, 2e-12)
    onoise = inoise * gain
    got = m.share_density(F, halves, onoise, inoise, 1e4)
    assert got == pytest.approx(math.sqrt(kt4 * 20e3) / gain, rel=1e-9)
    assert got * 1e12 == pytest.approx(0.9104, abs=1e-3)


def test_feedback_units_are_found_in_an_extracted_netlist(tmp_path):
    # a stand-in of Magic's flat extraction: two Rf units, one end dummy, and a narrower bias resistor
    net = tmp_path / "cells.spice"
    net.write_text("\n".join([
        "* susmon_core, extracted by Magic",
        ".subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY",
        "X13 vbnc IBIAS AVSS sky130_fd_pr__res_high_po_0p69 l=21",
        "X29 FB net_1 AVSS sky130_fd_pr__res_high_po_2p85 l=20.69",
        "X111 IN net_1 AVSS sky130_fd_pr__res_high_po_2p85 l=20.69",
        "X164 AVSS AVSS AVSS sky130_fd_pr__res_high_po_2p85 l=20.69",
        ".ends"]))
    units = m.feedback_units(net)
    assert units == ["x29", "x111"]
    names = ["onoise_r.xdut.xcore.x13.x0.rbody", "onoise_r.xdut.xcore.x29.x0.rbody",
             "onoise_r.xdut.xcore.x111.x0.rbody", "onoise_r.xdut.xcore.x164.x0.rbody"]
    assert [n for n in names if any(m.in_path(n, u) for u in units)] == names[1:3]
    with pytest.raises(m.MeasureError):
        m.feedback_units(tmp_path / "missing.spice")
    net.write_text("X13 vbnc IBIAS AVSS sky130_fd_pr__res_high_po_0p69 l=21\n")
    with pytest.raises(m.MeasureError):
        m.feedback_units(net)

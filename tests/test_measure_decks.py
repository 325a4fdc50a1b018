"""The bench decks end to end: ngspice runs each deck of benches/ as it is, around a stand-in of
ideal elements (tests/cases/measure/standin_*.spice, not the IP) whose answer is written down here,
and post.py reads the deck's wrdata output. This checks the decks' wiring, signs and file formats and
the figures' arithmetic; it says nothing about the IP. A missing ngspice fails these tests.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"

REF, RSH, CPD = 0.35, 50e6, 2e-12
KT4 = 4 * 1.380649e-23 * 300.15          # ngspice's default temperature, 27 C


def run_bench(tmp_path, bench, standin, netlist, subst=(), params=""):
    """Run benches/BENCH.sp with a stand-in in place of netlist/NETLIST; return post.py's figures
    as a dict and its remark lines."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: these tests need it"
    (tmp_path / "benches").mkdir()
    (tmp_path / "netlist").mkdir()
    run = tmp_path / "run"
    run.mkdir()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if params:
        # as the sign-off run does: later .param lines override the deck's defaults
        deck = re.sub(r"^\.end\s*$", params + "\n.end", deck, flags=re.M)
    (tmp_path / "benches" / f"{bench}.sp").write_text(deck)
    text = (CASES / standin).read_text()
    for old, new in subst:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "netlist" / netlist).write_text(text)
    sim = subprocess.run([ngspice, "-b", f"../benches/{bench}.sp"], cwd=run, capture_output=True,
                         text=True, timeout=300)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench, "--dir",
                           str(run)], capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figs, notes = {}, []
    for line in post.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figs[name] = float(value)
        else:
            notes.append(line)
    return figs, notes


def supply_and_ibias():
    """AVDD at the pin and the supply current of standin_ac_top (18 kOhm to AVSS, the bench's
    10 uA bias returning through 10 kOhm, 10 MOhm across the bias source, 1 Ohm in series)."""
    v = 1.8
    for _ in range(50):
        vb = (10e3 * (10e-6 + v / 10e6)) / (1 + 10e3 / 10e6)
        i = v / 18e3 + 10e-6 + (v - vb) / 10e6
        v = 1.8 - 1.0 * i
    return v, i


def test_transfer(tmp_path):
    figs, _ = run_bench(tmp_path, "transfer", "standin_transfer_core.spice", "susmon_core.spice")
    a, rf = 100.0, 21e3
    k = 1 + (1 + rf / RSH) / a

    def vout(i):
        return (REF * (1 + rf / RSH) + rf * i) / k

    assert figs["rf_kohm"] == pytest.approx(21.0, abs=1e-6)
    assert figs["slope_error_pct"] == pytest.approx(100 * (1 / k - 1), abs=1e-5)
    assert figs["abs_error_mv"] == pytest.approx(
        1e3 * max(abs(vout(i) - (REF + 20e3 * i)) for i in (0, 40e-6)), abs=1e-4)
    assert figs["rel_error_mv"] == pytest.approx(
        1e3 * max(abs(vout(i) - (REF + rf * i)) for i in (0, 40e-6)), abs=1e-4)


def settle_time(tau, tr=10e-9):
    """1% settling of a first-order lag after a ramp of tr, from the ramp's start."""
    return tr + tau * math.log(100 * tau / tr * (1 - math.exp(-tr / tau)))


@pytest.mark.parametrize("tau_up, tau_dn", [(200e-9, 100e-9), (100e-9, 300e-9)])
def test_settle(tmp_path, tau_up, tau_dn):
    figs, _ = run_bench(tmp_path, "settle", "standin_settle_top.spice", "susmon.spice",
                        subst=[(".param tau_up=200n tau_dn=100n",
                                f".param tau_up={tau_up} tau_dn={tau_dn}")])
    assert figs["rise_us"] == pytest.approx(1e6 * settle_time(tau_up), abs=3e-3)
    assert figs["fall_us"] == pytest.approx(1e6 * settle_time(tau_dn), abs=3e-3)


def test_loop_two_poles(tmp_path):
    figs, notes = run_bench(tmp_path, "loop", "standin_loop_core.spice", "susmon_core.spice")
    a0, f1, f2 = 1e4, 100.0, 2e6
    qa, qb, qc = 1 / (f1 * f1 * f2 * f2), 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    fc = math.sqrt((-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa))
    pm = 180 - math.degrees(math.atan(fc / f1)) - math.degrees(math.atan(fc / f2))
    assert figs["pm_deg"] == pytest.approx(pm, abs=0.05)
    assert figs["ugf_mhz"] == pytest.approx(fc / 1e6, rel=3e-3)
    # two poles: the phase never reaches -180 deg, and the output says so
    assert figs["gm_db"] == 999.0
    assert any("-180" in n for n in notes)


def test_loop_three_poles(tmp_path):
    # T = 2/(1 + s/p)^3 with p = 1 MHz: PM 67.60 deg, GM 20 log10 4 = 12.04 dB
    figs, _ = run_bench(tmp_path, "loop", "standin_loop_core.spice", "susmon_core.spice",
                        subst=[(".param a0=1e4 f1=100 f2=2meg f3=1e15",
                                ".param a0=2 f1=1meg f2=1meg f3=1meg")])
    x = math.sqrt(2 ** (2 / 3) - 1)
    assert figs["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert figs["ugf_mhz"] == pytest.approx(x, rel=3e-3)
    assert figs["gm_db"] == pytest.approx(20 * math.log10(4), abs=0.02)


def test_psrr(tmp_path):
    figs, _ = run_bench(tmp_path, "psrr", "standin_ac_top.spice", "susmon.spice",
                        params=".param iph=20u")
    assert figs["at_10k_db"] == pytest.approx(40 + 10 * math.log10(1.01), abs=2e-3)
    assert figs["at_1m_db"] == pytest.approx(40 + 10 * math.log10(101), abs=2e-3)


def test_offset(tmp_path):
    figs, _ = run_bench(tmp_path, "offset", "standin_ac_top.spice", "susmon.spice")
    v, _ = supply_and_ibias()
    # 3 mV + 1% of AVDD + 20 kOhm x the shunt's current at 0.35 V
    assert figs["out_mv"] == pytest.approx(3.0 + 10 * v + 1e3 * 20e3 * REF / RSH, abs=1e-3)


def test_supply(tmp_path):
    figs, _ = run_bench(tmp_path, "supply", "standin_ac_top.spice", "susmon.spice")
    _, i = supply_and_ibias()
    assert figs["idd_ua"] == pytest.approx(1e6 * i, abs=5e-3)


def test_ceiling(tmp_path):
    # the deck's own default photocurrent is 40 uA
    figs, _ = run_bench(tmp_path, "ceiling", "standin_ac_top.spice", "susmon.spice")
    v, _ = supply_and_ibias()
    vout = REF + 3e-3 + 0.01 * v + 20e3 * (40e-6 + REF / RSH)
    assert figs["out_vsd_mv"] == pytest.approx(1e3 * (v - vout), abs=1e-3)


def test_noise(tmp_path):
    figs, _ = run_bench(tmp_path, "noise", "standin_noise_top.spice", "susmon.spice")
    # ideal amplifier: Rf's and the shunt's current noise, and REF's 1 kOhm through 1/Rf + Y(IN)
    rf, rref, f1, f2 = 20e3, 1e3, 1e3, 2e6
    white = KT4 * (1 / rf + 1 / RSH) + KT4 * rref * (1 / rf + 1 / RSH) ** 2
    rising = KT4 * rref * (2 * math.pi * CPD) ** 2
    want = math.sqrt(white * (f2 - f1) + rising * (f2 ** 3 - f1 ** 3) / 3)
    assert figs["in_rms_na"] == pytest.approx(1e9 * want, rel=1e-3)
    assert figs["rf_noise_pa"] == pytest.approx(1e12 * math.sqrt(KT4 / rf), rel=1e-3)


def test_gain(tmp_path):
    figs, _ = run_bench(tmp_path, "gain", "standin_gain_core.spice", "susmon_core.spice")
    assert figs["dc_db"] == pytest.approx(20 * math.log10(3e5), abs=1e-3)


def test_olpsrr(tmp_path):
    figs, _ = run_bench(tmp_path, "olpsrr", "standin_gain_core.spice", "susmon_core.spice")
    g = 20 * math.log10(0.3)
    assert figs["gain_10k_db"] == pytest.approx(g - 10 * math.log10(1.01), abs=2e-3)
    assert figs["gain_1m_db"] == pytest.approx(g - 10 * math.log10(101), abs=2e-3)


def startup_time(iph, a=1e4, rf=20e3):
    """When the stand-in's output, following its reference's 10 us ramp to 0.35 V, comes within
    8 mV of 0.35 V + Iph Rf: V(OUT) = V(IN) (1 + Rf/Rsh) + Rf Iph + Rf Cpd dV(IN)/dt, with
    V(IN) = ref - V(OUT)/a."""
    slope = REF / 10e-6
    out = REF + iph * rf - 8e-3
    ref = (REF - 8e-3 - rf * CPD * slope) / (1 + rf / RSH) + out / a
    return ref / slope


@pytest.mark.parametrize("iph", [0.0, 20e-6])
def test_startup(tmp_path, iph):
    figs, notes = run_bench(tmp_path, "startup", "standin_startup_core.spice", "susmon_core.spice",
                            params=f".param iph={iph}" if iph else "")
    assert figs["settle_us"] == pytest.approx(1e6 * startup_time(iph), abs=5e-3)
    assert any("target" in n for n in notes)


def test_startup_takes_the_last_entry(tmp_path):
    # the stand-in's reference leaves the band from 20 to 21.01 us: the output settles at 21.01 us
    figs, _ = run_bench(tmp_path, "startup", "standin_startup_core.spice", "susmon_core.spice",
                        subst=[(".param bump=0", ".param bump=1")], params=".param iph=40u")
    assert figs["settle_us"] == pytest.approx(21.01, abs=5e-3)


def test_tail(tmp_path):
    figs, _ = run_bench(tmp_path, "tail", "standin_startup_core.spice", "susmon_core.spice")
    assert figs["tail_vsd_mv"] == pytest.approx(250.0, abs=1e-6)

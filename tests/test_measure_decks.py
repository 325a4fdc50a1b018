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

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
VVP = ROOT / "build" / "logic" / "susmon_ctrl_cosim.vvp"

REF, RSH, CPD = 0.35, 50e6, 2e-12
KT4 = 4 * 1.380649e-23 * 300.15          # ngspice's default temperature, 27 C


def run_bench(tmp_path, bench, standin, netlist, subst=(), params=""):
    """Run benches/BENCH.sp with a stand-in in place of netlist/NETLIST (the text of CASES/STANDIN with
    each (old, new) of subst replaced), the stand-in of the kit's buffer (standin_buf.spice) and the
    .param lines in params included at the deck's end; return post.py's figures as a dict and its
    remark lines. The run's folder holds run.sp, which includes the deck, as signoff's holds the
    netlist that it simulated."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: these tests need it"
    (tmp_path / "benches").mkdir()
    (tmp_path / "netlist").mkdir()
    run = tmp_path / "run"
    run.mkdir()
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    if "$ROOT" in deck:
        # the range controller for d_cosim, as `make logic` compiles it (signoff gives $ROOT)
        assert VVP.is_file(), f"{VVP} is missing: run `make logic` first"
        deck = deck.replace("$ROOT", str(ROOT))
    # the stand-in of the kit's buffer (the sign-off run brings the kit's cells), then the parameters:
    # as the sign-off run does, later .param lines override the deck's defaults
    extra = f".include {CASES / 'standin_buf.spice'}\n" + (params + "\n" if params else "")
    deck, n = re.subn(r"^\.end\s*$", extra + ".end", deck, flags=re.M)
    assert n == 1, f"benches/{bench}.sp has {n} .end lines"
    (tmp_path / "benches" / f"{bench}.sp").write_text(deck)
    for inc in ("common.inc", "range.inc"):
        shutil.copy(ROOT / "benches" / inc, tmp_path / "benches" / inc)
    text = (CASES / standin).read_text()
    for old, new in subst:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "netlist" / netlist).write_text(text)
    (run / "run.sp").write_text(f".include ../benches/{bench}.sp\n")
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


RON = 210.0       # the stand-ins' switches (transfer, gain, noise, startup): 1% of the transfer stand-in's rf1


# IN's load at DC besides the photocurrent: the bench's photodiode junction (is = 1 pA), reverse-biased
# by about 0.35 V, leaks its is out of IN as a photocurrent would, and ngspice puts its gmin of 1e-12 S
# across the junction, in parallel with Rsh. Through 103 kOhm, is alone moves V(OUT) by 0.1 uV.
IS_PD, GMIN = 1e-12, 1e-12
RSH_DC = 1 / (1 / RSH + GMIN)


def kelvin_vout(i, rf, a=100.0, ron=RON):
    """V(OUT) of the transfer stand-in at Iph = i in the range whose resistor is rf, sensed at its
    foot (the stand-in's comment derives it), with IN's load as above: Rs = Rsh + ron,
    Vout (1 + (1 + Rf/Rs)/A) = REF (1 + Rf/Rs) + Rf (Rsh/Rs) (Iph + is)."""
    rs = RSH_DC + ron
    return (REF * (1 + rf / rs) + rf * RSH_DC / rs * (i + IS_PD)) / (1 + (1 + rf / rs) / a)


def kelvin_slope(rf, a=100.0, ron=RON):
    """dV(OUT)/dIph of the same: Rf (Rsh/Rs) / (1 + (1 + Rf/Rs)/A)."""
    rs = RSH_DC + ron
    return rf * RSH_DC / rs / (1 + (1 + rf / rs) / a)


def check_transfer(figs, rf, r_nominal, full, vout, slope):
    """The transfer figures against a stand-in's V(OUT) (a straight line in Iph, so its worst
    distances from the two lines are at the sweep's ends) and its slope."""
    assert figs["rf_kohm"] == pytest.approx(rf / 1e3, abs=1e-6)
    assert figs["slope_error_pct"] == pytest.approx(100 * (slope / rf - 1), abs=1e-5)
    assert figs["abs_error_mv"] == pytest.approx(
        1e3 * max(abs(vout(i) - (REF + r_nominal * i)) for i in (0, full)), abs=1e-4)
    assert figs["rel_error_mv"] == pytest.approx(
        1e3 * max(abs(vout(i) - (REF + rf * i)) for i in (0, full)), abs=1e-4)


def test_transfer(tmp_path):
    # range 1 (the deck's default): 21 kOhm from FB to X1, 0 to 40 uA, against 20 kOhm
    figs, notes = run_bench(tmp_path, "transfer", "standin_transfer_core.spice", "susmon_core.spice")
    rf = 21e3
    check_transfer(figs, rf, 20e3, 40e-6, lambda i: kelvin_vout(i, rf), kelvin_slope(rf))
    assert "transfer: range 1, Rf measured from FB to X1" in notes


def test_transfer_range_2(tmp_path):
    # range 2 from the parameter: 103 kOhm from FB to X2, 0 to 8 uA, against 100 kOhm
    figs, notes = run_bench(tmp_path, "transfer", "standin_transfer_core.spice", "susmon_core.spice",
                            params=".param range=2")
    rf = 103e3
    check_transfer(figs, rf, 100e3, 8e-6, lambda i: kelvin_vout(i, rf), kelvin_slope(rf))
    assert "transfer: range 2, Rf measured from FB to X2" in notes


def test_transfer_without_kelvin_reads_the_force_switch(tmp_path):
    """The amplifier on IN instead of INA: the force switch's 210 Ohm enters the transimpedance but not
    Rf (FB to X1), and the slope error rises by about ron/Rf = 1% over the Kelvin stand-in's."""
    subst = [("eamp OUT AVSS REF INA 100", "eamp OUT AVSS REF IN 100")]
    figs, _ = run_bench(tmp_path, "transfer", "standin_transfer_core.spice", "susmon_core.spice",
                        subst=subst)
    rf, a = 21e3, 100.0
    rt = rf + RON
    k2 = 1 + (1 + rt / RSH_DC) / a

    def vout(i):
        return (REF * (1 + rt / RSH_DC) + rt * (i + IS_PD)) / k2

    check_transfer(figs, rf, 20e3, 40e-6, vout, rt / k2)
    kelvin = 100 * (kelvin_slope(rf) / rf - 1)
    assert figs["slope_error_pct"] - kelvin == pytest.approx(100 * RON / rf, rel=0.02)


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


def ctrl_count(name):
    """A count parameter of the range controller, as logic/susmon_ctrl.sv sets it."""
    text = (ROOT / "logic" / "susmon_ctrl.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert len(found) == 1, f"{name} is set {len(found)} times in logic/susmon_ctrl.sv"
    return int(found[0])


def test_rangestep_assumes_the_controllers_counts():
    deck = (ROOT / "benches" / "rangestep.sp").read_text()
    assert re.findall(r"nsettle=(\d+)", deck) == [str(ctrl_count("SETTLE_COUNT"))]
    assert re.findall(r"nstart=(\d+)", deck) == [str(ctrl_count("START_COUNT"))]


@pytest.mark.parametrize("tau_up, tau_dn, bump", [(300e-9, 100e-9, 20e-3), (100e-9, 300e-9, -20e-3)])
def test_rangestep(tmp_path, tau_up, tau_dn, bump):
    """The range controller (Icarus, d_cosim) steps the inputs one a clock (100 ns): 1 -> 2 from F2's
    rise, S2 on WAIT_COUNT + 1 clocks later, S1 off one clock after that, F1 off one more; 2 -> 1 from
    F1's rise, S1 on WAIT_COUNT + 1 clocks later. valid rises SETTLE_COUNT + 2 clocks after each
    change's last step. The stand-in's target moves when S1 crosses, then settles to 1% in tau ln 100:
    rising from 0.43 to 0.75 V (4 uA, 20 then 100 kOhm), falling back. Its bump, while F1 and F2 are
    both high, lies beyond the old level in one change only: below 0.43 V in 1 -> 2 where it is
    negative, above 0.75 V in 2 -> 1 where it is positive. The two cases swap which change is worse,
    and the worse recovery and the worse excursion come from different changes."""
    figs, _ = run_bench(tmp_path, "rangestep", "standin_rangestep_core.spice", "susmon_core.spice",
                        subst=[(".param tau_up=300n tau_dn=100n bump=20m",
                                f".param tau_up={tau_up} tau_dn={tau_dn} bump={bump}")])
    tck, wait, settle = 100e-9, ctrl_count("WAIT_COUNT"), ctrl_count("SETTLE_COUNT")
    r12 = (wait + 2) * tck + tau_up * math.log(100)
    r21 = (wait + 1) * tck + tau_dn * math.log(100)
    last = (wait + 3) * tck                      # the old force switch off, from the change's first step
    x12, x21 = (abs(bump), 0.0) if bump < 0 else (0.0, bump)
    assert figs["recovery_12_us"] == pytest.approx(1e6 * r12, abs=3e-3)
    assert figs["recovery_21_us"] == pytest.approx(1e6 * r21, abs=3e-3)
    assert figs["excursion_12_mv"] == pytest.approx(1e3 * x12, abs=1e-3)
    assert figs["excursion_21_mv"] == pytest.approx(1e3 * x21, abs=1e-3)
    assert figs["recovery_us"] == pytest.approx(1e6 * max(r12, r21), abs=3e-3)
    assert figs["excursion_mv"] == pytest.approx(1e3 * abs(bump), abs=1e-3)
    assert figs["settle_12_us"] == pytest.approx(1e6 * (r12 - last), abs=3e-3)
    assert figs["settle_21_us"] == pytest.approx(1e6 * (r21 - last), abs=3e-3)
    valid = last + (settle + 2) * tck
    assert figs["valid_early_12_us"] == pytest.approx(1e6 * (r12 - valid), abs=3e-3)
    assert figs["valid_early_21_us"] == pytest.approx(1e6 * (r21 - valid), abs=3e-3)
    assert figs["valid_early_us"] == 0.0
    assert figs["valid_margin_us"] == pytest.approx(1e6 * (valid - max(r12, r21)), abs=3e-3)


CLK_EDGE0, TCK = 10.5e-9, 20e-9      # ctrlstart's clock: its rising edges cross 0.9 V at 10.5 + 20 k ns


def clock_cycle(t):
    """The cycle that time t lies in: the number of the ctrlstart clock's rising edges up to t."""
    return 0 if t < CLK_EDGE0 else math.floor((t - CLK_EDGE0) / TCK) + 1


@pytest.mark.parametrize("tx, iph", [(12e-6, 40e-6), (14e-6, 0.0)])
def test_ctrlstart(tmp_path, tx, iph):
    """The stand-in's RDY crosses 0.9 V at 11.5005 us; the controller (Icarus, d_cosim) synchronises it
    (two clocks), counts START_COUNT clocks, sets its started flag on the next and valid on the one after:
    valid rises START_COUNT + 3 clocks after the first rising edge past RDY's rise, plus half of the
    output bridge's 200 ps edge. While the stand-in's reference ramps (0.35 V in 10 ns from tx) the
    photodiode's 2 pF draws 70 uA through Rf (1.61 V at OUT), which decays through the force switch
    (210 Ohm x 2 pF) once the ramp ends: OUT enters its band (8 mV, around 0.35 V + Iph x 23 kOhm as
    measured) 0.42 ns x ln(1.61 V / 8 mV) after the ramp: before valid at 12 us, after it at 14 us."""
    figs, notes = run_bench(tmp_path, "ctrlstart", "standin_ctrlstart_core.spice", "susmon_core.spice",
                            subst=[(".param tx=14u", f".param tx={tx}")], params=f".param iph={iph}")
    t_rdy = 11.5005e-6
    first = CLK_EDGE0 + TCK * math.ceil((t_rdy - CLK_EDGE0) / TCK)
    t_valid = first + (ctrl_count("START_COUNT") + 3) * TCK + 0.1e-9
    t_out = tx + 10e-9 + 210 * 2e-12 * math.log(23e3 * 2e-12 * 0.35 / 10e-9 / 8e-3)
    assert figs["valid_delay_us"] == pytest.approx(1e6 * (t_valid - t_rdy), abs=1e-3)
    assert figs["rdy_settle_us"] == pytest.approx(1e6 * (t_out - t_rdy), abs=1e-3)
    assert figs["valid_margin_us"] == pytest.approx(1e6 * (t_valid - t_out), abs=1e-3)
    bad = clock_cycle(t_out) - clock_cycle(t_valid) + 1 if t_out > t_valid else 0
    assert figs["valid_bad_cycles"] == bad
    assert figs["valid_cycles"] == clock_cycle(20e-6) - clock_cycle(t_valid) + 1
    target = 0.35 + iph * 23e3
    assert any(f"target {target:.4f} V" in n for n in notes)


def bench_load(f):
    """Admittance of the common bench's load on OUT: 5 pF and 100 kOhm."""
    return 1 / 100e3 + 2j * math.pi * f * 5e-12


def poles(f, *fp):
    out = 1.0
    for p in fp:
        out = out / (1 + 1j * f / p)
    return out


def exact_margins(t_of_f):
    """Crossover, phase margin and gain margins of a loop gain given in closed form, by Brent's
    method on a grid of 2000 points a decade from 1 Hz to 10 GHz (the loop deck's sweep). One unity
    crossing is expected; the upper gain margin is the smallest over the -180 deg crossings above
    it, the lower the one nearest 0 dB below it (None where there is none)."""
    f = np.logspace(0, 10, 20001)
    t = t_of_f(f)
    ph = np.degrees(np.unwrap(np.angle(t)))

    def phase(x):
        i = min(int(np.searchsorted(f, x)) - 1, f.size - 2)
        return ph[i] + math.degrees(np.angle(t_of_f(x) / t[i]))

    lm = np.log(np.abs(t))
    ups = np.nonzero(np.sign(lm[1:]) != np.sign(lm[:-1]))[0]
    assert len(ups) == 1, "the case should cross unity once"
    i = ups[0]
    fc = brentq(lambda x: math.log(abs(t_of_f(x))), f[i], f[i + 1], xtol=1e-9 * f[i])
    pm = 180 + phase(fc)
    gms = []
    for i in np.nonzero(np.sign(ph[1:] + 180) != np.sign(ph[:-1] + 180))[0]:
        x = brentq(lambda y: phase(y) + 180, f[i], f[i + 1], xtol=1e-9 * f[i])
        gms.append((x, -20 * math.log10(abs(t_of_f(x)))))
    upper = [g for x, g in gms if x > fc]
    lower = [g for x, g in gms if x < fc]
    return {"pm_deg": pm, "ugf_mhz": fc / 1e6, "gm_upper_db": min(upper) if upper else None,
            "gm_lower_db": min(lower, key=abs) if lower else None}


def standin_loops(a0, f1, f2, f3, kcm=0.5, fcm=1e6, rout=2e3):
    """Probe 1's and probe 2's loop gains of standin_loop_core.spice in the loop bench, written
    down from its circuit: the amplifier -H (V(FB) + kcm V(hp)) behind rout drives the joined
    OUT, CM and FB, loaded by the bench, the CM path (10 kOhm and the high-pass capacitor) and the
    10 kOhm on FB. Probe 1 opens both paths: (1 + beta) H k. Probe 2 opens the FB path with the CM
    path closed around the amplifier: H k / (1 + beta H k)."""
    rcm = 10e3
    ccm = 1 / (2 * math.pi * fcm * rcm)

    def parts(f):
        s = 2j * math.pi * f
        ycm = 1 / (rcm + 1 / (s * ccm))
        y = bench_load(f) + ycm + 1 / 10e3
        k = (1 / y) / (rout + 1 / y)
        beta = kcm * rcm * ycm
        return a0 * poles(f, f1, f2, f3), k, beta

    def t1(f):
        h, k, beta = parts(f)
        return (1 + beta) * h * k

    def t2(f):
        h, k, beta = parts(f)
        return h * k / (1 + beta * h * k)

    return t1, t2


def check_loop(figs, want, prefix=""):
    assert figs[prefix + "pm_deg"] == pytest.approx(want["pm_deg"], abs=0.05)
    assert figs[prefix + "ugf_mhz"] == pytest.approx(want["ugf_mhz"], rel=3e-3)
    for key in ("gm_upper_db", "gm_lower_db"):
        if want[key] is None:
            assert prefix + key not in figs
        else:
            assert figs[prefix + key] == pytest.approx(want[key], abs=0.02)


def test_loop_two_probes(tmp_path):
    # a0 = 1e4 with poles at 100 Hz and 2 MHz, 2 kOhm out; the CM path closes a second loop above
    # 1 MHz, which probe 1 opens and probe 2 does not: the two margins differ
    figs, notes = run_bench(tmp_path, "loop", "standin_loop_core.spice", "susmon_core.spice")
    t1, t2 = standin_loops(1e4, 100.0, 2e6, 1e15)
    w1, w2 = exact_margins(t1), exact_margins(t2)
    assert abs(w1["pm_deg"] - w2["pm_deg"]) > 5
    check_loop(figs, w1)
    check_loop(figs, w2, "outer_")
    # no conditional stability here: each probe says so in a remark, with no number
    assert w1["gm_lower_db"] is None and w2["gm_lower_db"] is None
    assert sum("-180" in n and "below" in n for n in notes) == 2


def test_loop_three_poles(tmp_path):
    # a0 = 2 with three poles at 1 MHz, behind 2 kOhm and the CM path
    figs, _ = run_bench(tmp_path, "loop", "standin_loop_core.spice", "susmon_core.spice",
                        subst=[(".param a0=1e4 f1=100 f2=2meg f3=1e15",
                                ".param a0=2 f1=1meg f2=1meg f3=1meg")])
    t1, t2 = standin_loops(2.0, 1e6, 1e6, 1e6)
    w1, w2 = exact_margins(t1), exact_margins(t2)
    assert w1["gm_upper_db"] is not None and w2["gm_upper_db"] is not None
    check_loop(figs, w1)
    check_loop(figs, w2, "outer_")


def test_loop_without_the_cm_path_reads_the_same_at_both_probes(tmp_path):
    # kcm = 0: the CM path only loads the output, and both probes see one loop, H k
    figs, _ = run_bench(tmp_path, "loop", "standin_loop_core.spice", "susmon_core.spice",
                        subst=[("rout=2k kcm=0.5", "rout=2k kcm=0")])
    t1, t2 = standin_loops(1e4, 100.0, 2e6, 1e15, kcm=0.0)
    want = exact_margins(t1)
    check_loop(figs, want)
    check_loop(figs, want, "outer_")


def test_loop_conditionally_stable(tmp_path):
    # three lag sections take the phase below -180 deg while |T| is large, then back: a lower and
    # an upper gain margin
    figs, notes = run_bench(tmp_path, "loop", "standin_loop_conditional_core.spice",
                            "susmon_core.spice")

    def t(f):
        s = 2j * math.pi * f
        h = 1e7 * ((1 + s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 100.0))) ** 3 \
            * poles(f, 1e6, 50e6)
        y = bench_load(f) + 1 / 10e3
        return h * (1 / y) / (2e3 + 1 / y)

    want = exact_margins(t)
    assert want["gm_lower_db"] < -20 and want["gm_upper_db"] > 10
    check_loop(figs, want)
    check_loop(figs, want, "outer_")
    assert not notes


def test_psrr(tmp_path):
    figs, _ = run_bench(tmp_path, "psrr", "standin_ac_top.spice", "susmon.spice",
                        params=".param iph=20u")
    assert figs["at_10k_db"] == pytest.approx(40 + 10 * math.log10(1.01), abs=2e-3)
    assert figs["at_1m_db"] == pytest.approx(40 + 10 * math.log10(101), abs=2e-3)
    # the rejection of a first-order supply path rises with frequency: least at 1 MHz
    assert figs["worst_db"] == pytest.approx(40 + 10 * math.log10(101), abs=2e-3)
    assert figs["worst_mhz"] == pytest.approx(1.0, rel=1e-6)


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
    # ideal amplifier: Rf's and the shunt's current noise, and REF's 1 kOhm through the stand-in's
    # (1 + ron Y)/Rf + Y (its comment derives it), Rf's referred to the input by |1 + ron Y|; with
    # Y = 1/Rsh + j w Cpd each |.|^2 is a constant plus a term in f^2
    rf, rref, f1, f2 = 20e3, 1e3, 1e3, 2e6
    w = 2 * math.pi * CPD
    white = (KT4 * rref * (1 / rf + 1 / RSH + RON / (rf * RSH)) ** 2 + KT4 / RSH
             + KT4 / rf * (1 + RON / RSH) ** 2)
    rising = w ** 2 * (KT4 * rref * (1 + RON / rf) ** 2 + KT4 / rf * RON ** 2)
    want = math.sqrt(white * (f2 - f1) + rising * (f2 ** 3 - f1 ** 3) / 3)
    assert figs["in_rms_na"] == pytest.approx(1e9 * want, rel=1e-3)
    # the feedback's share at 10 kHz: Rf's alone (the switches are noiseless, range 2's foot is open)
    share = math.sqrt(KT4 / rf * ((1 + RON / RSH) ** 2 + (w * 1e4 * RON) ** 2))
    assert figs["rf_noise_pa"] == pytest.approx(1e12 * share, rel=1e-3)
    # the shares of the output noise power by role: each source above reaches OUT through the
    # transimpedance Rf / (1 + ron Y), Rf's own as 4kT Rf, the shunt's as 4kT/Rsh |Rf / (1 + ron Y)|^2,
    # REF's 1 kOhm as 4kT Rref |1 + Rf Y / (1 + ron Y)|^2; the stand-in's bias and RDY resistors,
    # range 2's Rf, the supply's and the bias source's resistors and the load do not reach it

    def y(f):
        return 1 / RSH + 1j * f * w

    p_rf = KT4 * rf * (f2 - f1)
    p_sh = quad(lambda f: KT4 / RSH * abs(rf / (1 + RON * y(f))) ** 2, f1, f2)[0]
    p_ref = quad(lambda f: KT4 * rref * abs(1 + rf * y(f) / (1 + RON * y(f))) ** 2, f1, f2)[0]
    total = p_rf + p_sh + p_ref
    assert figs["noise_share_rf_pct"] == pytest.approx(100 * p_rf / total, abs=1e-3)
    assert figs["noise_share_bench_pct"] == pytest.approx(100 * (p_sh + p_ref) / total, abs=1e-3)
    assert 100 * p_ref / total > 5                   # REF's resistor is not lost among the rest
    for role in ("bias", "ready", "switches", "pair", "stage3"):
        assert figs[f"noise_share_{role}_pct"] < 1e-6


def test_gain(tmp_path):
    figs, _ = run_bench(tmp_path, "gain", "standin_gain_core.spice", "susmon_core.spice")
    # a0 from INA; the bench reads from IN, and V(X1) = V(IN) (1 + ron / Rsh) (the stand-in's comment)
    assert figs["dc_db"] == pytest.approx(20 * math.log10(3e5 * (1 + RON / RSH_DC)), abs=1e-3)


def test_olpsrr(tmp_path):
    figs, _ = run_bench(tmp_path, "olpsrr", "standin_gain_core.spice", "susmon_core.spice")
    g = 20 * math.log10(0.3)
    assert figs["gain_10k_db"] == pytest.approx(g - 10 * math.log10(1.01), abs=2e-3)
    assert figs["gain_1m_db"] == pytest.approx(g - 10 * math.log10(101), abs=2e-3)


RF_STARTUP = 23e3   # the startup stand-in's feedback resistor


def startup_time(iph, a=1e4, rf=RF_STARTUP):
    """When the stand-in's output, following its reference's 10 us ramp to 0.35 V, comes within
    8 mV of 0.35 V + Iph Rf: V(OUT) = V(IN) (1 + Rf/Rsh) + Rf Iph + Rf Cpd dV(IN)/dt, with
    V(IN) = ref - V(OUT)/a (V(IN) stands for V(X1), which the amplifier senses: the two differ by the
    force switch's 210 Ohm x a current that is constant while the output ramps, which moves V(OUT) by
    under 3 uV, 0.1 ns on the ramp)."""
    slope = REF / 10e-6
    out = REF + iph * rf - 8e-3
    ref = (REF - 8e-3 - rf * CPD * slope) / (1 + rf / RSH) + out / a
    return ref / slope


def ibias_over_avdd_mv():
    """The stand-in holds IBIAS at 1.2 V at 4 us, when the supply source has ramped to 0.72 V;
    V(AVDD) is that less 1 Ohm x (the 100 kOhm from tail, 250 mV below AVDD, to AVSS, and the
    10 MOhm from AVDD to the pin); the bench's bias source gives no current with its pin above
    AVDD. Solved for V(AVDD)."""
    v = (0.72 + 0.25 / 100e3 + 1.2 / 10e6) / (1 + 1 / 100e3 + 1 / 10e6)
    return 1e3 * (1.2 - v)


@pytest.mark.parametrize("iph", [0.0, 20e-6])
def test_startup(tmp_path, iph):
    figs, notes = run_bench(tmp_path, "startup", "standin_startup_core.spice", "susmon_core.spice",
                            params=f".param iph={iph}" if iph else "")
    assert figs["settle_us"] == pytest.approx(1e6 * startup_time(iph), abs=5e-3)
    assert any("target" in n for n in notes)
    assert figs["ibias_peak_v"] == pytest.approx(1.2, abs=1e-9)
    assert figs["ibias_over_avdd_mv"] == pytest.approx(ibias_over_avdd_mv(), abs=1e-4)


def test_startup_takes_the_last_entry(tmp_path):
    # the stand-in's reference leaves the band from 20 to 21.01 us: the output settles at 21.01 us
    figs, _ = run_bench(tmp_path, "startup", "standin_startup_core.spice", "susmon_core.spice",
                        subst=[(".param bump=0", ".param bump=1")], params=".param iph=40u")
    assert figs["settle_us"] == pytest.approx(21.01, abs=5e-3)


@pytest.mark.parametrize("iph", [0.0, 20e-6])
def test_poweron(tmp_path, iph):
    # the stand-in ignores the REF pin and follows its own 10 us reference ramp, as in the startup
    # bench: the same moment, timed from the end of the power-on bench's 1 us AVDD ramp
    figs, notes = run_bench(tmp_path, "poweron", "standin_startup_core.spice", "susmon_core.spice",
                            params=f".param iph={iph}" if iph else "")
    assert figs["settle_us"] == pytest.approx(1e6 * startup_time(iph) - 1.0, abs=5e-3)
    assert any("ramp ends at 1.0000 us" in n for n in notes)


def test_poweron_takes_the_last_entry(tmp_path):
    # out of the band until 21.01 us: 20.01 us after the AVDD ramp's end
    figs, _ = run_bench(tmp_path, "poweron", "standin_startup_core.spice", "susmon_core.spice",
                        subst=[(".param bump=0", ".param bump=1")], params=".param iph=40u")
    assert figs["settle_us"] == pytest.approx(20.01, abs=5e-3)


def test_tail(tmp_path):
    figs, _ = run_bench(tmp_path, "tail", "standin_startup_core.spice", "susmon_core.spice")
    assert figs["tail_vsd_mv"] == pytest.approx(250.0, abs=1e-6)

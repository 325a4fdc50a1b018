"""susmon_amp (model/susmon_amp.va) in ngspice against its own equations, with parameters chosen here.
OpenVAF compiles it into the test's folder; without openvaf or ngspice these tests fail, never skip."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VA = ROOT / "model" / "susmon_amp.va"

# parameters equal at the three operating points (so that nothing moves with the level), open-loop
# gain small enough for an open-loop operating point
P = dict(a0=2000.0, tp1=1 / (2 * np.pi * 1e4), tp=1 / (2 * np.pi * 5e6) + 1 / (2 * np.pi * 20e6),
         tp2=1 / (2 * np.pi * 5e6) / (2 * np.pi * 20e6), tz=1 / (2 * np.pi * 8e6) - 1 / (2 * np.pi * 30e6),
         tz2=-1 / (2 * np.pi * 8e6) / (2 * np.pi * 30e6), vos=0.0, rout=1000.0, gsin=-1e-4, gs=0.03,
         tsz=1 / (2 * np.pi * 1e6), tsp=1 / (2 * np.pi * 30e6), idd=150e-6)
FIXED = dict(vo_0=0.4, vo_20=0.8, vo_40=1.2, cin=0.7e-12, vdd0=1.8, vlo=0.0, vhi=1.6, knee=0.05,
             rbias=60e3, top=1e-3)
R_LOAD = 100e3


def card(**over):
    par = {f"{k}_{s}": v for k, v in P.items() for s in ("0", "20", "40")}
    par.update(FIXED)
    par.update(over)
    return ".model amp susmon_amp\n" + "\n".join(f"+ {k}={v:.12g}" for k, v in par.items())


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    d = tmp_path_factory.mktemp("va")
    out = d / "susmon_amp.osdi"
    r = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    assert r.returncode == 0 and out.is_file(), r.stdout + r.stderr
    return out


def run(osdi, tmp_path, body, control, name="t"):
    deck = "\n".join([f"* susmon_amp test {name}", body, ".control", f"pre_osdi {osdi}",
                      "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      control, ".endc", ".end", ""])
    (tmp_path / f"{name}.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert not [ln for ln in r.stdout.splitlines() if ln.lower().startswith("error")], r.stdout[-2000:]
    return r.stdout


def read(path, n):
    a = np.loadtxt(path, skiprows=1)
    return a[:, 0], [a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k] for k in range(n)]


def circuit(model_card, vinp="0.35", vdd_ac=0, inp_ac=1):
    return "\n".join([
        f"vdd avdd 0 dc 1.8 ac {vdd_ac}",
        f"vinp inp_s 0 dc {vinp} ac {inp_ac}",
        "vmi inp_s inp 0",
        "vinn inn 0 dc 0.35",
        "vib ibias 0 dc 0.6",
        "namp avdd 0 inp inn ibias out amp",
        f"rload out 0 {R_LOAD:g}",
        model_card,
    ])


def expected_gain(f, p=P):
    s = 2j * np.pi * f
    a_u = p["a0"] / (1 + s * p["tp1"]) * (1 + p["tz"] * s + p["tz2"] * s ** 2) / (1 + p["tp"] * s + p["tp2"] * s ** 2)
    return a_u, 1 + p["rout"] / R_LOAD


def test_open_loop_response_is_the_models_equation(osdi, tmp_path):
    run(osdi, tmp_path, circuit(card()), "ac dec 10 10 1e9\nwrdata ac.dat v(out) i(vmi)")
    f, (vout, imi) = read(tmp_path / "ac.dat", 2)
    a_u, div = expected_gain(f)
    assert np.allclose(vout, a_u / div, rtol=1e-3, atol=0), "V(OUT)/V(INP) is not A(s) through rout into the load"
    # the input's capacitance: the current drawn from the INP source is s cin V(INP)
    assert np.allclose(-imi.imag / (2 * np.pi * f), FIXED["cin"], rtol=1e-3)


def test_supply_path_is_the_models_equation(osdi, tmp_path):
    run(osdi, tmp_path, circuit(card(), vdd_ac=1, inp_ac=0), "ac dec 10 10 1e9\nwrdata ac.dat v(out)")
    f, (vout,) = read(tmp_path / "ac.dat", 1)
    a_u, div = expected_gain(f)
    s = 2j * np.pi * f
    want = (P["gsin"] * a_u + P["gs"] * (1 + s * P["tsz"]) / (1 + s * P["tsp"])) / div
    assert np.allclose(vout, want, rtol=1e-3, atol=0)


def test_dc_sign_limits_and_supply_current(osdi, tmp_path):
    out = run(osdi, tmp_path, circuit(card()), "\n".join([
        "op", "print v(out) i(vdd) i(vib)",
        "alter vinp dc=0.45", "op", "print v(out)",
        "alter vinp dc=0.25", "op", "print v(out)"]))
    vals = [float(ln.split("=")[1]) for ln in out.splitlines() if ln.strip().startswith(("v(out) =", "i(vdd) =", "i(vib) ="))]
    mid, idd, ib, hi, lo = vals
    div = 1 + P["rout"] / R_LOAD
    assert mid == pytest.approx(0.8 / div, abs=1e-6)              # vd = 0: the middle of the swing
    # the supply carries the quiescent current and the current that OUT sources into the load
    assert -idd == pytest.approx(P["idd"] + mid / R_LOAD, rel=1e-6)
    assert -ib == pytest.approx(0.6 / FIXED["rbias"], rel=1e-6)
    # INP 0.1 V up drives OUT to its upper limit (less rout's drop into the load), 0.1 V down to the lower
    assert hi * div == pytest.approx(FIXED["vhi"], abs=2e-3)
    assert lo * div == pytest.approx(FIXED["vlo"], abs=2e-3)


def test_parameters_move_with_the_operating_level(osdi, tmp_path):
    # gain 1000, 2000 and 4000 at 0.4, 0.8 and 1.2 V; with vos = 1e-4 V the output settles where
    # 0.8 + a0(level) vos = level, that is at 1.2 V (a0 = 4000), and the small-signal gain there is a0_40
    c = card(a0_0=1000.0, a0_20=2000.0, a0_40=4000.0, vos_0=1e-4, vos_20=1e-4, vos_40=1e-4)
    body = circuit(c).replace(f"rload out 0 {R_LOAD:g}", "rload out 0 1e12")
    run(osdi, tmp_path, body, "op\nprint v(out)\nac dec 10 1e4 1e5\nwrdata ac.dat v(out)")
    f, (vout,) = read(tmp_path / "ac.dat", 1)
    k = np.argmin(abs(f - 1e4))
    a_u, _ = expected_gain(f[k:k + 1], dict(P, a0=4000.0))
    assert vout[k] == pytest.approx(a_u[0], rel=0.01)
    assert abs(vout[k]) == pytest.approx(4000 / abs(1 + 2j * np.pi * 1e4 * P["tp1"]), rel=0.01)


def test_small_steps_converge_in_few_iterations(osdi, tmp_path):
    # A follower (INN on OUT) with its parameters moving with the level, under 40 mV steps on the supply
    # (0.4 ns edges, through 1 Ohm), integrated with a largest step of 0.1 ns: every ddt of the model acts
    # on a node voltage, so Newton's method needs about two iterations a time point and no point is
    # rejected (2.0 and 1 when this test was written). The model with a ddt scaled by a moving
    # parameter (an implicit node holding a derivative) took 4.0 a point and rejected 67 points here.
    # the fit at tt on the extracted core, rounded (the model bench's card, 2026-12-25), at each level
    fit = dict(a0=1.16e6, tp1=0.065, tp=2.6e-8, tp2=1.75e-16, tz=1.5e-8, tz2=-1.2e-16, rout=780.0,
               gsin=-1.7e-5, gs=0.026, tsz=3.2e-8, tsp=4.6e-9)
    c = card(**{f"{k}_{s}": v * (1 + 0.1 * i) for k, v in fit.items() for i, s in enumerate(("0", "20", "40"))})
    body = "\n".join([
        "vdd avdd_s 0 dc 1.8 pwl(0 1.8 50n 1.8 50.4n 1.76 150n 1.76 150.4n 1.8 250n 1.8 250.4n 1.76)",
        "rdd avdd_s avdd 1",
        "vinp inp 0 dc 0.8",
        "vib ibias 0 dc 0.6",
        "namp avdd 0 inp out ibias out amp",
        f"rload out 0 {R_LOAD:g}",
        "cload out 0 5p",
        c,
    ])
    out = run(osdi, tmp_path, body, "tran 0.1n 300n 0 0.1n\nrusage all")
    counts = {}
    for ln in out.splitlines():
        for key, name in (("Transient iterations =", "it"), ("Accepted timepoints =", "acc"),
                          ("Rejected timepoints =", "rej")):
            if ln.strip().startswith(key):
                counts[name] = float(ln.split("=")[1])
    assert set(counts) == {"it", "acc", "rej"}, out[-2000:]
    assert counts["acc"] >= 3000                                  # the 0.1 ns steps were taken
    assert counts["it"] / counts["acc"] < 3
    assert counts["rej"] <= 5

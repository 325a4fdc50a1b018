"""The DPI tool against ngspice .ac. These tests need ngspice (and, for the Miller opamp, the kit
at $PDK_ROOT): where either is missing they fail, they are never skipped."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dpi import DpiError
from dpi.analysis import loop_gain, margins, transfer, unity_crossing, voltage
from dpi.network import from_netlist
from dpi.spice import ngspice_path, read_wrdata, run_circuit, run_deck

CASES = Path(__file__).parent / "cases" / "dpi"
ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module", autouse=True)
def need_ngspice():
    ngspice_path()   # raises DpiError (a failure, not a skip) when ngspice is missing


def test_kit_miller_opamp_against_ngspice_ac(tmp_path):
    lib = Path(PDK_ROOT) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert lib.is_file(), f"the kit's models are not at {lib}"
    ckt = (CASES / "miller_kit.cir").read_text().replace("{PDK_ROOT}", PDK_ROOT)
    netl, op, (f, v) = run_circuit(ckt, tmp_path, ac=(20, 1.0, 1e9, ["v(out)"]))
    # the case runs one MOS in BSIM4's reverse mode and one resistor at 60 C with current in it
    assert op.get("m.xm7.msky130_fd_pr__nfet_01v8", "vds") < -0.5
    assert op.get("r.xrl.rbody", "temp") == 60.0
    net = from_netlist(netl, op)
    h = transfer(net, "vin", {"o": voltage("out")}, f).values["o"]
    hs = v["v(out)"]
    band = f <= 1e8
    err = np.abs(h[band] / hs[band] - 1)
    assert err.max() < 0.03, f"DPI differs from ngspice by {100 * err.max():.2f}%"
    assert 20 * np.log10(abs(hs[0])) > 40                       # a working opamp
    assert unity_crossing(f, h) == pytest.approx(unity_crossing(f, hs), rel=0.01)


def test_loop_gain_against_ngspice_double_injection(tmp_path):
    ckt = (CASES / "ideal_loop.cir").read_text().replace("{CASES}", str(CASES))
    netl, op, _ = run_circuit(ckt, tmp_path)
    net = from_netlist(netl, op)
    # ngspice: voltage injection (vprobe ac 1), then current injection (iinj ac 1 into fb)
    deck = ckt + "\n".join([
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "alter vprobe acmag=1", "ac dec 10 10 1g", f"wrdata {tmp_path}/v.txt v(out) v(fb)",
        "alter vprobe acmag=0", "alter iinj acmag=1", "ac dec 10 10 1g",
        f"wrdata {tmp_path}/i.txt i(vprobe) v(fb)", ".endc", ".end", ""])
    run_deck(deck, tmp_path, "inject")
    fv, vv = read_wrdata(tmp_path / "v.txt", ["v(out)", "v(fb)"])
    fi, ii = read_wrdata(tmp_path / "i.txt", ["i(vprobe)", "v(fb)"])
    assert len(fv) == 81 and np.allclose(fi, fv, rtol=1e-9)
    f = fv
    T, _ = loop_gain(net, "vprobe", f)
    Tv = -vv["v(out)"] / vv["v(fb)"]
    ix = ii["i(vprobe)"]               # from the OUT side through the probe into the joint
    iy = ix + 1.0                      # the joint also takes the 1 A injected
    Ti = -ix / iy
    Ts = (Tv * Ti - 1) / (Tv + Ti + 2)
    assert np.allclose(T, Ts, rtol=1e-4)
    fc, pm, _ = margins(f, T)
    fcs, pms, _ = margins(f, Ts)
    assert fc == pytest.approx(fcs, rel=1e-4) and pm == pytest.approx(pms, abs=0.05)
    assert 20 < pm < 90


def _bench_env(tmp_path, **over):
    env = dict(os.environ)
    env.update({"SIGNOFF_HEADER": str(CASES / "ideal_header.spice"),
                "SIGNOFF_NETLIST": str(CASES / "ideal_leaves.spice"),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "PYTHONPATH": str(ROOT)})
    env.update(over)
    (tmp_path / "run").mkdir(exist_ok=True)
    return env


def _root_with_core(tmp_path, core=True):
    root = tmp_path / "root"
    (root / "netlist").mkdir(parents=True)
    if core:
        shutil.copy(CASES / "ideal_core.spice", root / "netlist" / "susmon_core.spice")
    return root


@pytest.mark.parametrize("rng", [None, "2"])
def test_bench_prints_its_figures(tmp_path, rng):
    root = _root_with_core(tmp_path)
    env = _bench_env(tmp_path)
    env.pop("SIGNOFF_RANGE", None)
    if rng is not None:
        env["SIGNOFF_RANGE"] = rng
    p = subprocess.run([sys.executable, "-m", "dpi", "bench"], cwd=root, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode == 0, p.stderr
    figs = dict(ln.split(" = ") for ln in p.stdout.splitlines() if " = " in ln and not ln.startswith("*"))
    assert set(figs) == {"ugf_error_pct", "dpi_ugf_mhz", "spice_ugf_mhz"}
    assert abs(float(figs["ugf_error_pct"])) < 0.1
    # GBW of the ideal core is about gm1/Cm1 = 0.2 mS / 3 pF = 10.6 MHz
    assert 3 < float(figs["spice_ugf_mhz"]) < 15
    # the decks included both signoff files and the core by its place in the repository
    deck = (tmp_path / "run" / "op.sp").read_text()
    assert f".include {CASES / 'ideal_leaves.spice'}" in deck
    assert f".include {root / 'netlist' / 'susmon_core.spice'}" in deck
    # in the range that signoff set (1 where it set none), the switch inputs through the buffers
    assert f".param range={rng or 1}\n" in deck and deck.splitlines()[0].endswith(f", range {rng or 1}")
    assert "xbf1 f1_in 0 0 vccd vccd f1 sky130_fd_sc_hd__buf_2" in deck


@pytest.mark.parametrize("case", ["no_core", "no_netlist_env", "bad_header", "bad_range"])
def test_bench_fails_loudly(tmp_path, case):
    root = _root_with_core(tmp_path, core=(case != "no_core"))
    env = _bench_env(tmp_path)
    if case == "no_netlist_env":
        del env["SIGNOFF_NETLIST"]
    if case == "bad_range":
        env["SIGNOFF_RANGE"] = "3"
    if case == "bad_header":
        bad = tmp_path / "bad_header.spice"
        bad.write_text("* broken header\n.temp 27\n.param vdd=1.8\n.include /nonexistent/models.spice\n")
        env["SIGNOFF_HEADER"] = str(bad)
    p = subprocess.run([sys.executable, "-m", "dpi", "bench"], cwd=root, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0
    assert "ugf_error_pct" not in p.stdout
    assert "dpi: error:" in p.stderr


# Independent answers for the ideal cases (tests/cases/dpi): nodal equations written by hand and
# solved by numpy, frequency by frequency, with no part of the tool.
G1, R1, C1, G2, R2, C2, G3, R3, C3 = 0.2e-3, 10e6, 50e-15, 1e-3, 1e6, 100e-15, 1.2e-3, 200e3, 0.5e-12
CM2, RF, CF, CPD, RPD, CLOAD, RLOAD = 0.5e-12, 20e3, 2.5e-12, 2e-12, 50e6, 5e-12, 100e3


def ideal_loop_gain(f, cm1=3e-12):
    """Loop gain at a probe from OUT to FB of ideal_core.spice in its feedback loop (ideal_loop.cir,
    and the sizing circuit, whose REF resistor, supply and bias parts carry no signal; its bench
    diode, reverse-biased, is left out). Unknowns V(N1), V(N2), V(OUT), V(FB), V(IN) and the probe's
    current from OUT to FB; two runs: V(FB) - V(OUT) = 1 (voltage injection), then 1 A into OUT
    with the probe at 0 V (current injection); T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -V(OUT)/V(FB),
    Ti = (1 - i)/i (Middlebrook's double injection as Tian et al. write it)."""
    out = []
    for fx in np.atleast_1d(f):
        s = 2j * np.pi * fx
        n1, n2, o, fb, x, ip = range(6)
        y = np.zeros((6, 6), complex)

        def adm(a, b, v):
            y[a, a] += v
            if b is not None:
                y[b, b] += v
                y[a, b] -= v
                y[b, a] -= v

        adm(n1, None, 1 / R1 + s * C1)
        adm(n2, None, 1 / R2 + s * C2)
        adm(o, None, 1 / R3 + s * C3 + s * CLOAD + 1 / RLOAD)
        adm(o, n1, s * cm1)
        adm(n2, n1, s * CM2)
        adm(fb, x, 1 / RF + s * CF)
        adm(x, None, s * CPD + 1 / RPD)
        y[n1, x] -= G1          # g1 puts G1 V(IN) into N1 (REF at AC ground)
        y[n2, n1] += G2         # g2 draws G2 V(N1) out of N2
        y[o, n2] -= G3          # g3 puts G3 V(N2) into OUT
        y[o, ip] += 1           # the probe's current leaves OUT and enters FB
        y[fb, ip] -= 1
        y[ip, fb], y[ip, o] = 1, -1
        v1 = np.linalg.solve(y, np.array([0, 0, 0, 0, 0, 1], complex))
        v2 = np.linalg.solve(y, np.array([0, 0, 1, 0, 0, 0], complex))
        tv = -v1[o] / v1[fb]
        ti = (1 - v2[ip]) / v2[ip]
        out.append((tv * ti - 1) / (tv + ti + 2))
    return np.array(out)


def three_stage_gain(f):
    """V(OUT)/V(IN) of three_stage.cir from its three nodal equations."""
    out = []
    for fx in np.atleast_1d(f):
        s = 2j * np.pi * fx
        cm1 = 3e-12
        y = np.array([[1 / R1 + s * (C1 + cm1 + CM2), -s * CM2, -s * cm1],
                      [G2 - s * CM2, 1 / R2 + s * (C2 + CM2), 0],
                      [-s * cm1, -G3, 1 / R3 + s * (CLOAD + cm1)]], complex)
        out.append(np.linalg.solve(y, np.array([G1, 0, 0], complex))[2])
    return np.array(out)


def crossover(t_of_f, f_lo=1e3, f_hi=1e9):
    """Unity crossing and phase margin of a closed form, by Brent's method on log|T| and the phase
    unwrapped on a grid of 400 points a decade up to it."""
    from scipy.optimize import brentq
    fc = brentq(lambda x: np.log(abs(t_of_f(x)[0])), f_lo, f_hi, xtol=1e-6)
    grid = np.logspace(-2, np.log10(fc), 400 * int(np.log10(fc) + 3))
    ph = np.degrees(np.unwrap(np.angle(t_of_f(grid))))
    return fc, 180 + ph[-1]


# The DC loop gain of the ideal loop by hand: the product of each stage's gm and resistance, OUT
# loaded by r3, the load and Rf + Rpd in series, times the divider Rpd/(Rf + Rpd) from FB to IN.
R_OUT = 1 / (1 / R3 + 1 / RLOAD + 1 / (RF + RPD))
DC_LOOP_GAIN = (G1 * R1) * (G2 * R2) * (G3 * R_OUT) * RPD / (RF + RPD)


def test_command_line_run_loop_poles_ugf(tmp_path, capsys):
    from dpi.cli import main
    ckt = tmp_path / "loop.cir"
    ckt.write_text((CASES / "ideal_loop.cir").read_text().replace("{CASES}", str(CASES)))
    d = tmp_path / "run"
    assert main(["run", str(ckt), "--dir", str(d)]) == 0
    common = ["--netlist", str(d / "flat.spice"), "--op", str(d / "op.txt")]
    capsys.readouterr()

    def figures(argv):
        assert main(argv) == 0
        out = capsys.readouterr().out
        return dict(ln.split(" = ", 1) for ln in out.splitlines() if " = " in ln and not ln.startswith("*"))

    loop = figures(["loop", *common, "--probe", "vprobe"])
    # at DC, not at --fmin: the dominant pole of this loop is near 0.07 Hz, and |T(1 Hz)| is
    # 140.5 dB where the DC loop gain is 164.07 dB
    assert float(loop["dc_loop_gain_db"]) == pytest.approx(20 * np.log10(DC_LOOP_GAIN), abs=2e-3)
    fc, pm = crossover(ideal_loop_gain)
    assert float(loop["ugf_mhz"]) == pytest.approx(fc / 1e6, rel=2e-3)
    assert float(loop["pm_deg"]) == pytest.approx(pm, abs=0.1)
    assert loop["rhp_poles"] == "0"
    poles = figures(["poles", *common])
    assert poles["rhp_poles"] == "0"
    # Cm1 doubled by --set: the crossover and margin of the loop with 6 pF
    slow = figures(["loop", *common, "--probe", "vprobe", "--set", "c.xdut.cm1=6p"])
    fc6, pm6 = crossover(lambda x: ideal_loop_gain(x, cm1=6e-12))
    assert float(slow["ugf_mhz"]) == pytest.approx(fc6 / 1e6, rel=2e-3)
    assert float(slow["pm_deg"]) == pytest.approx(pm6, abs=0.1)
    assert main(["loop", *common, "--probe", "vprobe", "--set", "c.nothere=1p"]) == 1
    assert "no R, C, L or G" in capsys.readouterr().err


def test_command_line_ugf_prints_the_gain_at_dc(tmp_path, capsys):
    from dpi.cli import main
    d = tmp_path / "run"
    assert main(["run", str(CASES / "three_stage.cir"), "--dir", str(d)]) == 0
    capsys.readouterr()
    assert main(["ugf", "--netlist", str(d / "flat.spice"), "--op", str(d / "op.txt"),
                 "--input", "vin", "--out", "out"]) == 0
    out = capsys.readouterr().out
    figs = dict(ln.split(" = ", 1) for ln in out.splitlines() if " = " in ln and not ln.startswith("*"))
    # (g1 r1)(g2 r2)(g3 r3) = 2000 x 1000 x 240 = 4.8e8, 173.62 dB; at 1 Hz, far above the
    # dominant pole (near 20 uHz), |H| is about 140.5 dB
    assert float(figs["dc_gain_db"]) == pytest.approx(20 * np.log10(G1 * R1 * G2 * R2 * G3 * R3),
                                                      abs=1e-4)
    fc, _ = crossover(three_stage_gain)
    assert float(figs["ugf_mhz"]) == pytest.approx(fc / 1e6, rel=1e-5)


def test_size_table(tmp_path, capsys):
    from dpi.cli import main
    argv = ["size", "--header", str(CASES / "ideal_header.spice"), "--leaves", str(CASES / "ideal_leaves.spice"),
            "--core", str(CASES / "ideal_core.spice"), "--dir", str(tmp_path), "--iph", "0,20u",
            "--vary", "Cm1=c.xdut.cm1:1,2", "--points", "40"]
    assert main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    rows = [ln.strip("|").split("|") for ln in out if ln.startswith("| ") and "Iph" not in ln]
    assert len(rows) == 4
    # each row against the loop gain of the same circuit by its nodal equations (the core is
    # linear: the photocurrent changes nothing)
    want = {3.0: crossover(ideal_loop_gain), 6.0: crossover(lambda x: ideal_loop_gain(x, cm1=6e-12))}
    for r in rows:
        iph, cm1, fc, pm = (float(x) for x in r[:4])
        assert iph in (0.0, 20.0)
        assert fc == pytest.approx(want[cm1][0] / 1e6, rel=3e-3)
        assert pm == pytest.approx(want[cm1][1], abs=0.15)
        assert r[5].strip() == "0"


def test_size_table_units(tmp_path, capsys):
    """A resistor group is shown in kOhm, a capacitor group in pF; a pattern that names no element
    letter is refused."""
    from dpi.cli import main
    argv = ["size", "--header", str(CASES / "ideal_header.spice"), "--leaves", str(CASES / "ideal_leaves.spice"),
            "--core", str(CASES / "ideal_core.spice"), "--dir", str(tmp_path), "--iph", "0",
            "--vary", "Rf=r.xdut.rf:1,2", "--vary", "Cf=c.xdut.cf:1", "--points", "10"]
    assert main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert any("| Rf (kOhm) | Cf (pF) |" in ln for ln in out)
    rows = [ln.strip("|").split("|") for ln in out if ln.startswith("| ") and "Iph" not in ln]
    assert [float(r[1]) for r in rows] == pytest.approx([20.0, 40.0])
    assert [float(r[2]) for r in rows] == pytest.approx([2.5, 2.5])
    bad = argv[:-6] + ["--vary", "Rf=*rf:1", "--points", "10"]
    assert main(bad) == 1
    assert "element letter" in capsys.readouterr().err


def test_run_deck_that_outlasts_its_timeout_fails(tmp_path):
    # a transient of a million steps cannot end in a millisecond; the run fails, never passes
    deck = "* timeout\nv1 a 0 sin(0 1 1meg)\nr1 a 0 1k\n.control\ntran 1p 1u\n.endc\n.end\n"
    with pytest.raises(DpiError, match="did not finish"):
        run_deck(deck, tmp_path, "slow", timeout=1e-3)

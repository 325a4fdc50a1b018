"""The DPI tool against ngspice .ac. These tests need ngspice (and, for the Miller opamp, the kit
at $PDK_ROOT): where either is missing they fail, they are never skipped."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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


def test_bench_prints_its_figures(tmp_path):
    root = _root_with_core(tmp_path)
    p = subprocess.run([sys.executable, "-m", "dpi", "bench"], cwd=root, env=_bench_env(tmp_path),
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


@pytest.mark.parametrize("case", ["no_core", "no_netlist_env", "bad_header"])
def test_bench_fails_loudly(tmp_path, case):
    root = _root_with_core(tmp_path, core=(case != "no_core"))
    env = _bench_env(tmp_path)
    if case == "no_netlist_env":
        del env["SIGNOFF_NETLIST"]
    if case == "bad_header":
        bad = tmp_path / "bad_header.spice"
        bad.write_text("* broken header\n.temp 27\n.param vdd=1.8\n.include /nonexistent/models.spice\n")
        env["SIGNOFF_HEADER"] = str(bad)
    p = subprocess.run([sys.executable, "-m", "dpi", "bench"], cwd=root, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert p.returncode != 0
    assert "ugf_error_pct" not in p.stdout
    assert "dpi: error:" in p.stderr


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
    assert 20 < float(loop["pm_deg"]) < 90 and loop["rhp_poles"] == "0"
    poles = figures(["poles", *common])
    assert poles["rhp_poles"] == "0"
    # open loop: the probe driven, V(out)/V(fb) from the probe's source
    ugf = figures(["ugf", *common, "--input", "vprobe", "--out", "out", "--ref", "fb"])
    assert float(ugf["ugf_mhz"]) > 0.1
    # Cm1 doubled by --set: the amplifier's crossover drops
    slow = figures(["loop", *common, "--probe", "vprobe", "--set", "c.xdut.cm1=6p"])
    assert float(slow["ugf_mhz"]) < 0.8 * float(loop["ugf_mhz"])
    assert main(["loop", *common, "--probe", "vprobe", "--set", "c.nothere=1p"]) == 1
    assert "no R, C, L or G" in capsys.readouterr().err


def test_size_table(tmp_path, capsys):
    from dpi.cli import main
    argv = ["size", "--header", str(CASES / "ideal_header.spice"), "--leaves", str(CASES / "ideal_leaves.spice"),
            "--core", str(CASES / "ideal_core.spice"), "--dir", str(tmp_path), "--iph", "0,20u",
            "--vary", "Cm1=c.xdut.cm1:1,2", "--points", "10"]
    assert main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    rows = [ln.strip("|").split("|") for ln in out if ln.startswith("| ") and "Iph" not in ln]
    assert len(rows) == 4
    table = {(float(r[0]), float(r[1])): float(r[2]) for r in rows}
    assert table[(0.0, 6.0)] < 0.8 * table[(0.0, 3.0)]      # doubling Cm1 lowers the crossover
    assert table[(20.0, 3.0)] == pytest.approx(table[(0.0, 3.0)], rel=1e-3)   # a linear core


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

"""post.py's figures of the second range's leaf benches (driver, ready) from written-down waveforms:
piecewise-linear records whose crossings, means and charge are known by hand. This checks the
arithmetic and the reading of the records; it says nothing about the leaves."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post.py"


def pwl(t, points):
    xs, ys = zip(*points)
    return np.interp(t, xs, ys)


def write(path, t, cols):
    names = ["time", *cols]
    rows = np.column_stack([t, *cols.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.15e}" for v in r) for r in rows))


def run_post(bench, folder):
    r = subprocess.run([sys.executable, str(POST), bench, "--dir", str(folder)], capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    return {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines() if " = " in ln)}


def grid(end, breaks, n):
    return np.unique(np.round(np.concatenate([np.linspace(0, end, n), breaks]), 14))


def test_driver_figures(tmp_path):
    u = 1e-6
    # A crosses 0.9 V at 2.00005 us (rising) and 4.00005 us (falling); Y crosses 0.9 V at 2.001 us and
    # 4.002 us, its 10-90% edges 0.8 ns and 1.6 ns; 5 pA of AVDD current low, 70 pA high; the charge
    # into A on its rise is 4.5 fC (a triangle of 90 uA over 0.1 ns), 2.5 fF at 1.8 V.
    va = [(0, 0), (2 * u, 0), (2.0001 * u, 1.8), (4 * u, 1.8), (4.0001 * u, 0), (5 * u, 0)]
    vy = [(0, 0), (2.0005 * u, 0), (2.0015 * u, 1.8), (4.001 * u, 1.8), (4.003 * u, 0), (5 * u, 0)]
    ia = [(0, 0), (2 * u, 0), (2.00005 * u, 90e-6), (2.0001 * u, 0), (5 * u, 0)]
    idd = [(0, 5e-12), (2.0 * u, 5e-12), (2.0001 * u, 70e-12), (4 * u, 70e-12), (4.0001 * u, 5e-12),
           (5 * u, 5e-12)]
    breaks = np.array([p[0] for p in va + vy + ia + idd])
    t = grid(5 * u, breaks, 4001)
    write(tmp_path / "driver.dat", t, {"idd": pwl(t, idd), "ia": pwl(t, ia), "va": pwl(t, va),
                                       "vy": pwl(t, vy), "vdd_dut": np.full_like(t, 1.8),
                                       "vccd_dut": np.full_like(t, 1.8)})
    f = run_post("driver", tmp_path)
    assert f["idd_low_pa"] == pytest.approx(5, rel=1e-6)
    assert f["idd_high_pa"] == pytest.approx(70, rel=1e-6)
    assert f["tpd_rise_ns"] == pytest.approx(0.95, abs=1e-6)
    assert f["tpd_fall_ns"] == pytest.approx(1.95, abs=1e-6)
    assert f["y_rise_ns"] == pytest.approx(0.8, abs=1e-6)
    assert f["y_fall_ns"] == pytest.approx(1.6, abs=1e-6)
    assert f["y_low_mv"] == pytest.approx(0, abs=1e-9)
    assert f["y_high_drop_mv"] == pytest.approx(0, abs=1e-9)
    assert f["cin_a_ff"] == pytest.approx(2.5, rel=1e-6)


def ready_record(t, rdy_on=50e-6, rdy_off=212e-6, glitch=0.1):
    u = 1e-6
    vdd = pwl(t, [(0, 0), (1 * u, 1.8), (250 * u, 1.8), (251 * u, 0), (260 * u, 0), (261 * u, 1.8),
                  (280 * u, 1.8)])
    ib = pwl(t, [(0, 0.13e-6), (20 * u, 0.13e-6), (120 * u, 10.13e-6), (140 * u, 10.13e-6),
                 (240 * u, 0.13e-6), (255 * u, 0.13e-6), (255.1 * u, 10e-6), (280 * u, 10e-6)])
    rdy = pwl(t, [(0, 0), (0.5 * u, glitch), (1 * u, 0), (rdy_on - 0.1 * u, 0), (rdy_on + 0.1 * u, 1.8),
                  (rdy_off - 0.1 * u, 1.8), (rdy_off + 0.1 * u, 0), (260.6 * u, 0), (260.8 * u, 1.8),
                  (280 * u, 1.8)])
    rdy = np.minimum(rdy, vdd)
    idd = pwl(t, [(0, 0.6e-6), (20 * u, 0.6e-6), (120 * u, 1.7e-6), (280 * u, 1.7e-6)])
    return {"ib": ib, "vdd_dut": vdd, "vrdy": rdy, "idd": idd}


def test_ready_figures(tmp_path):
    u = 1e-6
    # RDY crosses 0.9 V at 50 us on the up ramp (the pin at 0.13 + 0.1 x 30 = 3.13 uA), at 212 us on
    # the down ramp (10.13 - 0.1 x 72 = 2.93 uA), and 0.7 us into the second supply ramp.
    t = grid(280 * u, np.array([0.5 * u, 49.9 * u, 50.1 * u, 211.9 * u, 212.1 * u, 260.6 * u,
                                260.8 * u, 255.1 * u]), 28001)
    write(tmp_path / "ready.dat", t, ready_record(t))
    f = run_post("ready", tmp_path)
    assert f["rdy_nobias_max_mv"] == pytest.approx(100, rel=1e-6)
    assert f["idd_nobias_na"] == pytest.approx(600, rel=1e-6)
    assert f["ib_on_ua"] == pytest.approx(3.13, abs=1e-6)
    assert f["ib_off_ua"] == pytest.approx(2.93, abs=1e-6)
    assert f["rdy_bias_drop_mv"] == pytest.approx(0, abs=1e-9)
    assert f["idd_bias_ua"] == pytest.approx(1.7, rel=1e-6)
    assert f["ramp_rdy_us"] == pytest.approx(0.7, abs=1e-6)
    assert f["ramp_ib_ua"] == pytest.approx(10, rel=1e-6)


def test_ready_fails_without_a_crossing(tmp_path):
    # RDY never rises on the up ramp: no switching point, and no figures.
    t = grid(280e-6, np.array([]), 28001)
    rec = ready_record(t, rdy_on=145e-6)
    write(tmp_path / "ready.dat", t, rec)
    r = subprocess.run([sys.executable, str(POST), "ready", "--dir", str(tmp_path)],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "no rising crossing" in r.stderr
    assert " = " not in r.stdout

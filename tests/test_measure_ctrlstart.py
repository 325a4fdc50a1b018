"""The start-up measurement with the range controller acting, on synthetic records with known answers:
the cycles in which valid is high while OUT is outside its band, the cycles with valid high, and the
times from RDY's rise to OUT's settling and from OUT's settling to valid's rise."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
CASES = Path(__file__).resolve().parent / "cases" / "measure"

VCCD = 1.8
TARGET = 1.15             # 0.35 V + 40 uA x 20 kOhm
N = 20000                 # samples, 1 ns apart: a 20 us record


def step(n_at, n=N):
    """0 before sample n_at, VCCD from it on (crossing VCCD/2 half a sample before n_at)."""
    return np.where(np.arange(n) >= n_at, VCCD, 0.0)


def clock(n=N):
    """A 50 MHz clock: high from sample 10 + 20 k for 10 samples, so its rising edges cross VCCD/2 at
    9.5 + 20 k ns."""
    k = np.arange(n)
    return np.where((k >= 10) & ((k - 10) % 20 < 10), VCCD, 0.0)


def cycle(n):
    """The cycle that sample n lies in: 0 before the first rising edge, then one more each edge."""
    return 0 if n < 10 else (n - 10) // 20 + 1


def record(n_rdy=11000, n_valid=16000, n_out=12000, over=20e-3, blip=None, n=N):
    """RDY rises at sample n_rdy, valid at n_valid; OUT ramps from 0 to TARGET + over by sample 2000
    and holds there until sample n_out, then sits at TARGET (it passes through its band on the ramp).
    blip = (first, last) puts OUT 20 mV under TARGET over those samples."""
    k = np.arange(n)
    t = k * 1e-9
    vout = np.where(k < n_out, np.minimum(k / 2000, 1.0) * (TARGET + over), TARGET)
    if blip is not None:
        vout[blip[0]:blip[1] + 1] = TARGET - 20e-3
    return {"t": t, "vout": vout, "vrdy": step(n_rdy, n), "vvalid": step(n_valid, n),
            "vclk": clock(n), "vccd": np.full(n, VCCD), "t_stop": np.full(n, (N - 1) * 1e-9)}


def figures(rec, target=TARGET):
    return m.ctrlstart_figures(rec["t"], rec["vout"], target, rec["vrdy"], rec["vvalid"], rec["vclk"],
                               rec["vccd"], rec["t_stop"])


def t_out(n_out, over=20e-3, tol=8e-3):
    """OUT's last moment outside its band: between sample n_out - 1 (over from the target) and n_out."""
    return (n_out - 1 + (over - tol) / over) * 1e-9


def test_valid_after_out_has_settled():
    f = figures(record(n_rdy=11000, n_valid=16000, n_out=12000))
    assert f["valid_bad_cycles"] == 0
    assert f["valid_cycles"] == cycle(N - 1) - cycle(16000) + 1
    assert f["rdy_settle_us"] == pytest.approx(1e6 * (t_out(12000) - 10999.5e-9), abs=1e-9)
    assert f["valid_margin_us"] == pytest.approx(1e6 * (15999.5e-9 - t_out(12000)), abs=1e-9)
    assert f["valid_delay_us"] == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("n_valid, n_out", [(5005, 5105), (5105, 5310)])
def test_valid_before_out_has_settled_counts_the_cycles(n_valid, n_out):
    # valid from sample 5005 (cycle 250), OUT outside its band to sample 5104 (cycle 255): 6 cycles;
    # and 5105 (cycle 255) to 5309 (cycle 265): 11 cycles
    f = figures(record(n_rdy=4000, n_valid=n_valid, n_out=n_out))
    assert f["valid_bad_cycles"] == cycle(n_out - 1) - cycle(n_valid) + 1
    assert f["valid_bad_cycles"] in (6, 11)
    assert f["valid_margin_us"] == pytest.approx(1e6 * ((n_valid - 0.5) * 1e-9 - t_out(n_out)),
                                                 abs=1e-9)
    assert f["valid_margin_us"] < 0


def test_out_leaving_its_band_after_valid_counts_those_cycles():
    # OUT settles before valid, then leaves its band over samples 17000 to 17050 (cycles 850 to 853)
    f = figures(record(n_rdy=11000, n_valid=16000, n_out=12000, blip=(17000, 17050)))
    assert f["valid_bad_cycles"] == cycle(17050) - cycle(17000) + 1 == 4
    assert f["valid_margin_us"] < 0                          # OUT's last moment outside is after valid
    assert f["rdy_settle_us"] == pytest.approx(1e6 * (17050.6e-9 - 10999.5e-9), abs=1e-9)


@pytest.mark.parametrize("first", [9000, 9990])
def test_rdy_rising_twice_is_timed_from_its_last_rise(first):
    # RDY up at sample first (a long or a short pulse), down at 10000, up again at 10500: the last
    # rise counts
    rec = record()
    k = np.arange(N)
    rec["vrdy"] = np.where(((k >= first) & (k < 10000)) | (k >= 10500), VCCD, 0.0)
    f = figures(rec)
    assert f["rdy_settle_us"] == pytest.approx(1e6 * (t_out(12000) - 10499.5e-9), abs=1e-9)


def test_valid_that_never_rises_fails():
    rec = record()
    rec["vvalid"] = np.zeros(N)
    with pytest.raises(m.MeasureError, match="valid never rises"):
        figures(rec)


def test_rdy_that_never_rises_or_falls_again_fails():
    rec = record()
    with pytest.raises(m.MeasureError, match="RDY never rises"):
        figures(dict(rec, vrdy=np.zeros(N)))
    k = np.arange(N)
    with pytest.raises(m.MeasureError, match="RDY is low"):
        figures(dict(rec, vrdy=np.where((k >= 11000) & (k < 19000), VCCD, 0.0)))


def test_a_cut_record_fails():
    rec = {key: v[:15000] for key, v in record().items()}     # stops at 15 us; the deck said 20 us
    with pytest.raises(m.MeasureError, match="stop time"):
        figures(rec)


def test_out_not_settled_at_the_end_fails():
    with pytest.raises(m.MeasureError, match="not settled"):
        figures(record(n_out=N + 10))


@pytest.mark.parametrize("n_out, n_valid, what", [(18500, 12000, "outside its band"),
                                                  (12000, 18500, "valid's rise")])
def test_a_record_that_ends_too_soon_after_settling_or_valid_fails(n_out, n_valid, what):
    # 1.5 us before the end: the record must run 2 us past both
    with pytest.raises(m.MeasureError, match=what):
        figures(record(n_out=n_out, n_valid=n_valid))


def test_out_off_the_target_given_fails():
    # OUT settles 30 mV from the target given: the band is held around that target
    with pytest.raises(m.MeasureError, match="not settled"):
        figures(record(), target=TARGET + 30e-3)


NAMES = ["time", "iph", "vout", "vfb", "vx1", "ifb", "vrdy", "vvalid", "vclk", "vvccd", "tstop"]


def write_file(folder, rec, iph=40e-6, rf=20e3):
    """The deck's record: OUT on FB through the sense source, X1 at 0.35 V, the feedback current Iph."""
    cols = {"time": rec["t"], "iph": np.full(N, iph), "vout": rec["vout"], "vfb": rec["vout"],
            "vx1": np.full(N, 0.35), "ifb": np.full(N, iph), "vrdy": rec["vrdy"],
            "vvalid": rec["vvalid"], "vclk": rec["vclk"], "vvccd": rec["vccd"],
            "tstop": rec["t_stop"]}
    cols["vfb"] = cols["vx1"] + iph * rf
    with open(folder / "ctrlstart.dat", "w") as fh:
        fh.write(" ".join(NAMES) + "\n")
        for row in zip(*(cols[n] for n in NAMES)):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, str(POST), "ctrlstart", "--dir", str(folder)],
                          capture_output=True, text=True, timeout=120)


def test_post_reads_the_record_and_measures_rf(tmp_path):
    # Rf from FB to X1 at the end: 20 kOhm, so the target is 0.35 + 40 uA x 20 kOhm = 1.15 V
    write_file(tmp_path, record(n_valid=5005, n_out=5105, n_rdy=4000))
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines() if " = " in line)
    assert float(figs["valid_bad_cycles"]) == 6
    assert "target 1.1500 V" in res.stdout


@pytest.mark.parametrize("case", ["garbled", "missing_column", "missing_file"])
def test_post_fails_on_a_garbled_or_missing_record(tmp_path, case):
    if case == "garbled":
        shutil.copy(CASES / "garbled.dat", tmp_path / "ctrlstart.dat")
    elif case == "missing_column":
        write_file(tmp_path, record())
        lines = (tmp_path / "ctrlstart.dat").read_text().splitlines()
        (tmp_path / "ctrlstart.dat").write_text("\n".join(" ".join(ln.split()[:-1]) for ln in lines))
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "cannot measure" in res.stderr

"""Reading the benches' wrdata files, and post.py's exit status on bad input."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
POST = ROOT / "benches" / "post.py"
sys.path.insert(0, str(ROOT / "benches"))

import measure as m  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    p = write(tmp_path / "a.dat", " time  iph  vout \n 0 1 2 \n 1 3 4.5e-3 \n")
    d = m.read_wrdata(p, ["vout", "time"], min_rows=2)
    assert np.array_equal(d["time"], [0.0, 1.0])
    assert np.array_equal(d["vout"], [2.0, 4.5e-3])


def test_repeated_scale_with_equal_data_is_accepted(tmp_path):
    p = write(tmp_path / "a.dat", " frequency frequency x \n 1 1 5 \n 2 2 6 \n")
    assert np.array_equal(m.read_wrdata(p, ["frequency"])["frequency"], [1.0, 2.0])


@pytest.mark.parametrize("name, why", [
    ("empty.dat", "empty"),
    ("header_only.dat", "data rows"),
    ("garbled.dat", "not numeric"),
    ("short_row.dat", "fields"),
    ("nan.dat", "non-finite"),
    ("twice.dat", "twice"),
    ("no_header.dat", "header"),
])
def test_bad_files_fail(name, why):
    with pytest.raises(m.MeasureError, match=why):
        m.read_wrdata(CASES / name, ["frequency"] if name == "twice.dat" else ["time", "iph"],
                      min_rows=1)


def test_non_finite_value_outside_the_vectors_asked_for_is_ignored():
    assert list(m.read_wrdata(CASES / "nan.dat", ["time"])["time"]) == [0.0, 1.0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        m.read_wrdata(tmp_path / "none.dat", ["time"])


def test_missing_vector_fails(tmp_path):
    p = write(tmp_path / "a.dat", " time iph \n 0 1 \n 1 2 \n")
    with pytest.raises(m.MeasureError, match="vout"):
        m.read_wrdata(p, ["time", "vout"])


def test_too_short_fails(tmp_path):
    p = write(tmp_path / "a.dat", " time iph \n 0 1 \n 1 2 \n")
    with pytest.raises(m.MeasureError, match="at least 3"):
        m.read_wrdata(p, ["time"], min_rows=3)


def run_post(*args, env=None):
    return subprocess.run([sys.executable, str(POST), *args], capture_output=True, text=True,
                          env=env, timeout=60)


@pytest.mark.parametrize("bench", ["transfer", "settle", "loop", "psrr", "offset", "supply", "noise",
                                   "gain", "startup", "tail", "ceiling", "olpsrr", "driver", "ready"])
def test_post_fails_on_missing_file(tmp_path, bench):
    r = run_post(bench, "--dir", str(tmp_path))
    assert r.returncode != 0
    assert "missing" in r.stderr
    assert " = " not in r.stdout


@pytest.mark.parametrize("bench", ["settle", "supply", "offset"])
def test_post_fails_on_garbled_file(tmp_path, bench):
    (tmp_path / f"{bench}.dat").write_text((CASES / "garbled.dat").read_text())
    r = run_post(bench, "--dir", str(tmp_path))
    assert r.returncode != 0
    assert " = " not in r.stdout


def test_post_fails_on_empty_file(tmp_path):
    (tmp_path / "loop.dat").write_text("")
    r = run_post("loop", "--dir", str(tmp_path))
    assert r.returncode != 0 and "empty" in r.stderr


def test_post_fails_on_short_record(tmp_path):
    rows = "".join(f" {k} {k * 1e-9} 0.35\n" for k in range(10))
    (tmp_path / "settle.dat").write_text(" time iph vout\n" + rows)
    r = run_post("settle", "--dir", str(tmp_path))
    assert r.returncode != 0 and "at least" in r.stderr


def test_post_needs_a_folder(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = run_post("offset", env=env)
    assert r.returncode == 2


def test_post_reads_signoff_dir(tmp_path):
    (tmp_path / "offset.dat").write_text(" v(out) vout \n 0.3621 0.3621 \n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = run_post("offset", env=env)
    assert r.returncode == 0, r.stderr
    assert r.stdout.strip() == "out_mv = 12.100000"


@pytest.mark.parametrize("bench, case, missing", [
    # a loop.dat with probe 1's columns alone (the single-probe deck's file): probe 2's are missing
    ("loop", "loop_one_probe.dat", "ova1_re"),
    # a startup.dat without the bias pin's and the supply's records
    ("startup", "startup_no_bias.dat", "vibias"),
])
def test_post_fails_on_a_file_without_the_new_columns(tmp_path, bench, case, missing):
    (tmp_path / f"{bench}.dat").write_text((CASES / case).read_text())
    r = run_post(bench, "--dir", str(tmp_path))
    assert r.returncode != 0
    assert missing in r.stderr
    assert " = " not in r.stdout

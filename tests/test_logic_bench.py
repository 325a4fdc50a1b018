"""The logic bench's checks and record reader (model/logic.py) on records with known answers."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import ModelError
from model import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
C = logic.Counts(wait=1, settle=6, start=10)
RF = {1: 20e3, 2: 100e3}
VCCD = 1.8
R1, R2 = "1100", "0011"


def clean(c=C, swap=None):
    """A clean controller clock by clock: reset held 3 clocks, released, the sequence to range 1 (sense 2
    off, force 2 off), then range 2 requested at clock 40 and served make-before-break from clock 44
    (or by the states in swap). Each row: rst_n, range_req, rdy, f1 s1 f2 s2, valid, range_ack; valid
    where one range's pair has stood settle + 2 clocks and rdy start + 4."""
    steps = swap if swap is not None else ["1110", "1111", "1011", R2]
    rows, sw, ack = [], "1111", 1
    for n in range(120):
        if n == 6:
            sw = "1110"
        elif n == 7:
            sw, ack = R1, 0
        elif 44 <= n < 44 + len(steps):
            sw = steps[n - 44]
            if sw == R2:
                ack = 1
        rows.append([int(n >= 3), int(n >= 40), 1, sw, 0, ack])
    for n, r in enumerate(rows):
        stable = n > c.settle + 2 and all(rows[m][3] == r[3] for m in range(n - c.settle - 2, n + 1))
        r[4] = int(r[3] in (R1, R2) and stable and n >= c.start + 4 and r[5] == int(r[3] == R2))
    return rows


def samples(rows, iph=5e-6, out_err=0.0):
    n = len(rows)
    col = lambda j: np.array([r[j] for r in rows], dtype=int)  # noqa: E731
    sw = np.array([[int(ch) for ch in r[3]] for r in rows])
    ack = col(5)
    out = 0.35 + iph * np.where(ack == 1, RF[2], RF[1]) + out_err
    return logic.Samples(t=np.arange(n) * 20e-9, rst_n=col(0), req=col(1), rdy=col(2), f1=sw[:, 0],
                         s1=sw[:, 1], f2=sw[:, 2], s2=sw[:, 3], valid=col(4), ack=ack,
                         rst_seen=col(0) == 0, bad=np.zeros(n, dtype=bool), out=out,
                         ref=np.full(n, 0.35), iph=np.full(n, iph))


def test_counts_are_read_from_the_rtl():
    c = logic.counts(ROOT / "logic" / "susmon_ctrl.sv")
    text = (ROOT / "logic" / "susmon_ctrl.sv").read_text()
    for name, v in (("WAIT_COUNT", c.wait), ("SETTLE_COUNT", c.settle), ("START_COUNT", c.start)):
        assert f"{name} = {v}" in text.replace("  ", " ").replace("  ", " ")
    assert c.settle > 10 and c.start > 10


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("SETTLE_COUNT = ", "SETTLE_CNT = "),                       # missing
    lambda s: re.sub(r"parameter int START_COUNT\s*=\s*\d+",
                     lambda m: m[0] + ",\n    parameter int START_COUNT = 9", s),      # twice
])
def test_counts_missing_or_twice_fail(tmp_path, edit):
    src = (ROOT / "logic" / "susmon_ctrl.sv").read_text()
    p = tmp_path / "ctrl.sv"
    p.write_text(edit(src))
    assert p.read_text() != src
    with pytest.raises(ModelError):
        logic.counts(p)
    with pytest.raises(ModelError):
        logic.counts(tmp_path / "none.sv")


def test_clean_sequence_has_no_failure():
    rows = clean()
    r = logic.check(samples(rows), C, RF)
    assert r.n_failures == 0, r.messages
    assert r.checks["reset"] == 3 and r.checks["transition"] == len(rows) - 1
    assert r.checks["out"] == 2 and r.checks["valid"] > 10 and r.checks["served"] > 0
    assert len(r.out_errors) == 2 and max(abs(e) for e in r.out_errors) < 1e-9


def test_one_clock_swap_is_counted():
    r = logic.check(samples(clean(swap=[R2])), C, RF)
    assert r.failures["transition"] == 1
    assert r.failures["invariant"] == 0
    assert any("4 switches changed" in m for m in r.messages)


def test_break_before_make_is_counted():
    # sense 1 off before sense 2 on: s1 falls with s2 off (and INA floats a clock)
    r = logic.check(samples(clean(swap=["1110", "1010", "1011", R2])), C, RF)
    assert r.failures["transition"] >= 1
    assert any("s1 fell with s2 off" in m for m in r.messages)
    # force 1 off before force 2 on
    r = logic.check(samples(clean(swap=["1000", "0000", "0010", R2])), C, RF)
    assert r.failures["transition"] >= 1 and r.failures["invariant"] >= 1


def test_valid_early_is_counted():
    rows = clean()
    first = next(n for n, r in enumerate(rows) if r[4] and n > 44)
    # valid five clocks early: the check asks for SETTLE_COUNT clocks, the controller waits two more, so
    # the first three are early
    for n in range(first - 5, first):
        rows[n][4] = 1
    r = logic.check(samples(rows), C, RF)
    assert r.failures["valid"] == 3
    # valid with rdy not high long enough: rdy dropped 5 clocks before
    rows = clean()
    rows[first - 5][2] = 0
    r = logic.check(samples(rows), C, RF)
    assert r.failures["valid"] >= 1


@pytest.mark.parametrize("err,fails", [(7.9e-3, 0), (-7.9e-3, 0), (8.1e-3, 2), (-8.1e-3, 2)])
def test_out_against_ref_plus_iph_rf(err, fails):
    r = logic.check(samples(clean(), out_err=err), C, RF)
    assert r.failures["out"] == fails
    assert r.out_errors == pytest.approx([err, err], abs=1e-9)


def test_out_uses_the_range_that_range_ack_names():
    rows = clean()
    for row in rows:
        row[5] = 1 - row[5]                       # range_ack names the other range
    r = logic.check(samples(rows), C, RF)
    assert r.failures["valid"] > 0


def test_reset_held_must_close_every_switch():
    rows = clean()
    rows[1][3] = "1100"
    r = logic.check(samples(rows), C, RF)
    assert r.failures["reset"] == 1


def test_never_served_is_counted():
    rows = clean()
    for row in rows:
        row[1] = 1                                # range 2 asked from the start, never served
    r = logic.check(samples(rows), C, RF)
    assert r.failures["served"] > 0


def test_stimulus_is_seeded_and_in_span():
    c = logic.counts(ROOT / "logic" / "susmon_ctrl.sv")
    a, b = logic.stimulus(c), logic.stimulus(c)
    assert a.iph == b.iph and a.range_req == b.range_req and a.n_clocks == b.n_clocks
    assert a.iph != logic.stimulus(c, seed=logic.SEED + 1).iph
    assert max(v for _, v in a.iph) > logic.IPH_MAX[2] and max(v for _, v in a.iph) <= logic.IPH_MAX[1]
    assert len(a.rst_n) >= 6 and len(a.rdy) >= 6 and len(a.range_req) > 10
    # the photocurrent is within range 2's span from each request for range 2 until range 1 is back
    reqs = sorted(a.range_req)
    for t, v in a.iph:
        latest = [r for tr, r in reqs if tr <= t]
        if latest and latest[-1] == 1:
            assert v <= logic.IPH_MAX[2]


def _write_record(path, rows, names=logic.RECORD):
    lines = [" time " + " ".join(names)] + [" ".join(f"{x:.9e}" for x in r) for r in rows]
    path.write_text("\n".join(lines) + "\n")


def record_of(rows):
    """A transient record of the clock-level rows: every level changes 0.2 ns after each rising edge;
    points 1 ns apart."""
    n = len(rows)
    t = np.arange(0, logic.T_EDGE0 + n * logic.PERIOD + 1e-9, 1e-9)
    k = np.floor((t - logic.T_EDGE0 - 0.2e-9) / logic.PERIOD).astype(int) + 1   # rows after edge k-1
    k = np.clip(k, 0, n - 1)
    data = []
    for ti, ki in zip(t, k):
        r = rows[ki]
        sw = [int(ch) for ch in r[3]]
        out = 0.35 + 5e-6 * (RF[2] if r[5] else RF[1])
        data.append([ti, VCCD, VCCD * (((ti - logic.T_EDGE0) % logic.PERIOD) < 10e-9),
                     VCCD * r[0], VCCD * r[1], VCCD * r[2], *[VCCD * x for x in sw], VCCD * r[4],
                     VCCD * r[5], out, 0.35, 5e-6])
    return data


def test_record_end_to_end(tmp_path):
    rows = clean()
    p = tmp_path / "logic.dat"
    _write_record(p, record_of(rows))
    t, rec = logic.read_record(p, t_stop=logic.T_EDGE0 + (len(rows) - 1) * logic.PERIOD)
    s = logic.sample(t, rec, len(rows))
    assert list(s.valid) == [r[4] for r in rows]
    r = logic.check(s, C, RF)
    assert r.n_failures == 0, r.messages
    rows = clean(swap=[R2])
    _write_record(p, record_of(rows))
    t, rec = logic.read_record(p)
    assert logic.check(logic.sample(t, rec, len(rows)), C, RF).failures["transition"] == 1


def test_reset_between_samples_is_seen(tmp_path):
    rows = clean()
    data = record_of(rows)
    # rst_n low from 612 to 616 ns, between the samples of clocks 30 (609 ns) and 31 (629 ns)
    for d in data:
        if 612e-9 <= d[0] <= 616e-9:
            d[3] = 0.0
    p = tmp_path / "logic.dat"
    _write_record(p, data)
    t, rec = logic.read_record(p)
    s = logic.sample(t, rec, len(rows))
    assert s.rst_n[30] == s.rst_n[31] == s.rst_n[32] == 1
    assert list(s.rst_seen[29:33]) == [False, False, True, False]


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "header_only.dat", "garbled.dat",
                                  "short_row.dat", "nan.dat", "wrong_header.dat", "time_back.dat"])
def test_missing_or_garbled_record_fails(tmp_path, name):
    src = CASES / name
    if name != "missing.dat":
        assert src.is_file()
        shutil.copy(src, tmp_path / "logic.dat")
    with pytest.raises(ModelError):
        logic.read_record(tmp_path / "logic.dat", names=["v(a)", "v(b)"])


def test_short_record_fails(tmp_path):
    p = tmp_path / "logic.dat"
    p.write_text(" time v(a) v(b)\n 0 0 0\n 1e-9 1 1\n 2e-9 1 1\n")
    logic.read_record(p, names=["v(a)", "v(b)"], t_stop=2e-9)
    with pytest.raises(ModelError):
        logic.read_record(p, names=["v(a)", "v(b)"], t_stop=5e-9)


def test_sample_refuses_a_record_without_the_clocks(tmp_path):
    rows = clean()
    p = tmp_path / "logic.dat"
    _write_record(p, record_of(rows)[:500])
    t, rec = logic.read_record(p)
    with pytest.raises(ModelError):
        logic.sample(t, rec, len(rows))


def test_level_between_rails_is_counted(tmp_path):
    rows = clean()
    data = record_of(rows)
    for d in data:
        if 50 * 20e-9 < d[0] < 52 * 20e-9:
            d[10] = 0.9                            # valid at half VCCD
    p = tmp_path / "logic.dat"
    _write_record(p, data)
    t, rec = logic.read_record(p)
    r = logic.check(logic.sample(t, rec, len(rows)), C, RF)
    assert r.failures["level"] >= 1


def test_reset_between_samples_holds_the_served_check(tmp_path):
    # a reset shorter than a clock at clock 100 restarts the controller: no sample sees rst_n low, and
    # the served check must wait as after any reset
    rows = clean()
    for n in range(100, 120):
        rows[n][3], rows[n][4], rows[n][5] = "1111", 0, 1
    s = samples(rows)
    assert logic.check(s, C, RF).failures["served"] > 0
    s.rst_seen[100] = True
    r = logic.check(s, C, RF)
    assert r.failures["served"] == 0 and r.failures["transition"] == 0, r.messages


@pytest.mark.parametrize("line", [
    "/work/x/build/logic/susmon_ctrl_cosim.vvp: Unable to open input file.",
    "Instance: actl   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
])
def test_cosim_that_did_not_run_fails(line):
    good = ("Circuit: * logic bench\nInstance: actl   Message: WARNING: output scheduled with "
            "impossible delay (-2e-15) at 1.002e-12/0.\nNo. of Data Rows : 162163\n")
    logic.cosim_check(good)
    with pytest.raises(ModelError):
        logic.cosim_check(good + line + "\n")


def test_logic_bench_needs_signoffs_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        logic.run()
    with pytest.raises(ModelError):
        logic.main(["bench"])

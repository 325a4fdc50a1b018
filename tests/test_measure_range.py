"""The two ranges' measurements on synthetic records with known
answers: the range that a run's switch inputs selected, and the recovery and excursion of OUT in a
range change, each change's and the worse of the two."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure as m  # noqa: E402

VCCD = 1.8
V1, V2 = 0.43, 0.75        # OUT settled in range 1 and in range 2 (4 uA, 20 and 100 kOhm)


# ---- selected_range ----------------------------------------------------------------------------

def level(v, n=81, wobble=1e-4):
    """n samples of a switch input held at v, with a small wobble as a sweep's samples have."""
    return v + wobble * np.sin(np.arange(n))


def test_range_1_and_range_2():
    assert m.selected_range(level(VCCD), level(0.0)) == 1
    assert m.selected_range(level(0.0), level(VCCD)) == 2
    # at the low end of VCCD (1.62 V) too
    assert m.selected_range(level(0.0), level(1.62)) == 2


@pytest.mark.parametrize("vf1, vf2", [(VCCD, VCCD), (VCCD, 1.0), (1.0, VCCD)])
def test_both_inputs_high_fails(vf1, vf2):
    # 1.0 V is above half of the other input's 1.8 V: high
    with pytest.raises(m.MeasureError, match="both"):
        m.selected_range(level(vf1), level(vf2))


@pytest.mark.parametrize("vf1, vf2", [(0.0, 0.0), (0.3, 0.2), (0.2, 0.3)])
def test_neither_input_high_fails(vf1, vf2):
    with pytest.raises(m.MeasureError, match="neither"):
        m.selected_range(level(vf1), level(vf2))


@pytest.mark.parametrize("which", ["F1", "F2"])
def test_an_input_that_changes_fails(which):
    step = np.where(np.arange(81) < 40, VCCD, 0.0)
    args = (step, level(0.0)) if which == "F1" else (level(VCCD), step[::-1])
    with pytest.raises(m.MeasureError, match=f"{which} changes"):
        m.selected_range(*args)


def test_missing_or_unequal_inputs_fail():
    with pytest.raises(m.MeasureError):
        m.selected_range([], [])
    with pytest.raises(m.MeasureError):
        m.selected_range(level(VCCD), level(0.0, n=80))


# ---- range_change ------------------------------------------------------------------------------

DT = 1e-9


def change(v_from, v_to, t0, delay, tau, t_end, spike=None):
    """OUT at v_from until t0 + delay, then a first-order approach to v_to with time constant tau; a
    spike (time, depth beyond v_from, in V) adds a triangle 20 ns wide whose peak is on a sample."""
    t = np.arange(0.0, t_end + DT / 2, DT)
    v = np.full_like(t, v_from)
    on = t >= t0 + delay
    v[on] = v_to + (v_from - v_to) * np.exp(-(t[on] - t0 - delay) / tau)
    if spike is not None:
        ts, depth = spike
        away = math.copysign(1.0, v_from - v_to)
        v += away * depth * np.clip(1 - np.abs(t - ts) / 10e-9, 0, None)
    return t, v


def measure_change(t, v, t0, t_end, v_from, v_to, **kw):
    """range_change on a whole record that ends at the deck's stop time, its targets the two levels."""
    return m.range_change(t, v, t0, t_end, np.full_like(t, t[-1]), (v_from, v_to), **kw)


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_recovery_of_a_delayed_first_order_change(v_from, v_to):
    # from t0 = 1 us: 300 ns of wait, then tau ln 100 into 1% of the step, in either direction
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6)
    rec, exc = measure_change(t, v, 1e-6, 6e-6, v_from, v_to)
    assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)
    assert exc == 0.0


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_excursion_beyond_the_old_level(v_from, v_to):
    # 15 mV beyond the old level during the wait: the excursion, with the recovery unchanged
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6, spike=(1.1e-6, 15e-3))
    rec, exc = measure_change(t, v, 1e-6, 6e-6, v_from, v_to)
    assert exc == pytest.approx(15e-3, abs=1e-9)
    assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_beyond_the_new_level(sign):
    # a straight 100 ns move to 12 mV past the new level, then a decay with tau = 200 ns: the
    # excursion is 12 mV, and OUT last enters 1% of the 320 mV step when 12 exp(-x/tau) = 3.2 mV
    t0, tau, over = 1e-6, 200e-9, 12e-3
    v_from, v_to = (V1, V2) if sign > 0 else (V2, V1)
    t = np.arange(0.0, 6e-6 + DT / 2, DT)
    x = t - t0
    v = np.where(x < 0, v_from, 0.0)
    ramp = (x >= 0) & (x < 100e-9)
    v[ramp] = v_from + (v_to + sign * over - v_from) * x[ramp] / 100e-9
    tail = x >= 100e-9
    v[tail] = v_to + sign * over * np.exp(-(x[tail] - 100e-9) / tau)
    rec, exc = measure_change(t, v, t0, 6e-6, v_from, v_to)
    assert exc == pytest.approx(over, abs=1e-9)
    assert rec == pytest.approx(100e-9 + tau * math.log(over / (0.01 * abs(V2 - V1))), abs=2e-9)


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_old_level_read_before_the_first_step(v_from, v_to):
    # OUT jumps 20 mV away from the new level at t0 itself (a circuit that follows the edge at once):
    # read at t0 the old level would be 20 mV off, read a sample before it is the level that was settled
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6)
    away = math.copysign(20e-3, v_from - v_to)
    v[(t >= 1e-6 - DT / 2) & (t < 1.3e-6)] += away
    rec, exc = measure_change(t, v, 1e-6, 6e-6, v_from, v_to, t_level=1e-6 - DT)
    assert exc == pytest.approx(20e-3, abs=1e-9)
    assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)


def test_range_change_refuses_a_window_outside_the_record_or_no_change():
    t, v = change(V1, V2, 1e-6, 300e-9, 200e-9, 6e-6)
    with pytest.raises(m.MeasureError, match="window"):
        measure_change(t, v, 1e-6, 7e-6, V1, V2)
    with pytest.raises(m.MeasureError, match="window"):
        measure_change(t, v, 4e-6, 3e-6, V1, V2)
    with pytest.raises(m.MeasureError, match="no change"):
        measure_change(t, np.full_like(t, V1), 1e-6, 6e-6, V1, V1)


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_a_ringing_level_is_refused(v_from, v_to):
    # OUT rings at 1 MHz, 5 mV about the new level, to the window's end: outside its band of +-3.2 mV
    # (1% of the 320 mV step) within the last 1 us whatever the phase at which the window ends
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6)
    ring = 5e-3 * np.sin(2 * math.pi * 1e6 * t) * (t > 2e-6)
    with pytest.raises(m.MeasureError, match="not seen settled"):
        measure_change(t, v + ring, 1e-6, 6e-6, v_from, v_to)
    # the same ringing, decaying with a 200 ns time constant, is settled and measured
    decay = ring * np.exp(-np.clip(t - 2e-6, 0, None) / 200e-9)
    rec, _ = measure_change(t, v + decay, 1e-6, 6e-6, v_from, v_to)
    assert 1e-6 + rec < 5e-6


@pytest.mark.parametrize("v_from, v_to", [(V1, V2), (V2, V1)])
def test_a_creeping_level_is_refused(v_from, v_to):
    # the whole step with a 20 us time constant: 16 mV/us at the window's end, beyond its band
    t, v = change(v_from, v_to, 1e-6, 300e-9, 20e-6, 6e-6)
    with pytest.raises(m.MeasureError, match="not seen settled"):
        measure_change(t, v, 1e-6, 6e-6, v_from, v_to)
    # a fast step to 20 mV short of the new level, the rest with 20 us: it moves 0.8 mV over the last
    # 1 us, inside its band, but ends 15.6 mV short of its target, beyond the 8 mV allowed
    t, v = change(v_from, v_to, 1e-6, 300e-9, 200e-9, 6e-6)
    short = math.copysign(20e-3, v_from - v_to) * np.exp(-np.clip(t - 1.3e-6, 0, None) / 20e-6)
    v = np.where(t >= 1.3e-6, v + short, v)
    with pytest.raises(m.MeasureError, match="from its target"):
        measure_change(t, v, 1e-6, 6e-6, v_from, v_to)


@pytest.mark.parametrize("off, ok", [(7e-3, True), (-7e-3, True), (9e-3, False), (-9e-3, False)])
@pytest.mark.parametrize("which", [0, 1])
def test_each_level_within_8_mv_of_its_target(off, ok, which):
    # a settled change whose old (which = 0) or new (1) target lies off its level by off
    t, v = change(V1, V2, 1e-6, 300e-9, 200e-9, 6e-6)
    targets = [V1, V2]
    targets[which] += off
    args = (t, v, 1e-6, 6e-6, np.full_like(t, 6e-6), tuple(targets))
    if ok:
        rec, _ = m.range_change(*args)
        assert rec == pytest.approx(300e-9 + 200e-9 * math.log(100), abs=2e-9)
    else:
        with pytest.raises(m.MeasureError, match=("old" if which == 0 else "new") + " level"):
            m.range_change(*args)


def test_range_change_refuses_a_cut_record():
    # the record ends at 6 us, the deck's stop time is 7 us: the window may lie inside it, still refused
    t, v = change(V1, V2, 1e-6, 300e-9, 200e-9, 6e-6)
    with pytest.raises(m.MeasureError, match="stop time"):
        m.range_change(t, v, 1e-6, 6e-6, np.full_like(t, 7e-6), (V1, V2))
    with pytest.raises(m.MeasureError, match="stop time"):
        m.range_change(t, v, 1e-6, 6e-6, np.array([]), (V1, V2))


# ---- rangestep_figures -------------------------------------------------------------------------

TA, TB, T_END, TCK = 2e-6, 8e-6, 14e-6, 100e-9
POST = Path(__file__).resolve().parents[1] / "benches" / "post.py"
CASES = Path(__file__).resolve().parent / "cases" / "measure"


def logic(t, edges, start=0.0):
    """A controller output at VCCD levels: start, then toggling at each time of edges, each edge a
    1 ns ramp centred on its time (so that it crosses VCCD/2 there)."""
    pts = [(0.0, start * VCCD)]
    level = start
    for te in edges:
        pts += [(te - 0.5e-9, level * VCCD), (te + 0.5e-9, (1 - level) * VCCD)]
        level = 1 - level
    pts.append((T_END + 1e-6, level * VCCD))
    return pwl(t, pts)


def pwl(t, points):
    tp, vp = zip(*points)
    return np.interp(t, tp, vp)


def rangestep_record(tau12=200e-9, tau21=200e-9, x12=0.0, x21=0.0, d12=350e-9, d21=250e-9,
                     dv12=1.5e-6, dv21=1.5e-6, valid=None, t_end=T_END):
    """The rangestep deck's record as the controller makes it: its outputs low until the reset closes
    every switch (10 ns), the reset sequence (S2 off at 0.5 us, F2 off at 0.6 us), 1 -> 2 from F2's
    rise at TA (S2 on 2 clocks later, S1 off 3, F1 off 4), 2 -> 1 from F1's rise at TB (S1 on 2 clocks
    later, S2 off 3, F2 off 4). valid rises dv12 after F1's fall and dv21 after F2's fall and falls at
    TB (or the edges given in valid). OUT starts to move d12 after TA (d21 after TB), approaches the new
    level with tau12 (tau21), and goes x12 (x21) beyond the old level 100 ns into the change."""
    t = np.arange(0.0, t_end + DT / 2, DT)
    r = 10e-9
    vf1 = logic(t, [r, TA + 4 * TCK, TB])
    vs1 = logic(t, [r, TA + 3 * TCK, TB + 2 * TCK])
    vf2 = logic(t, [r, 0.6e-6, TA, TB + 4 * TCK])
    vs2 = logic(t, [r, 0.5e-6, TA + 2 * TCK, TB + 3 * TCK])
    if valid is None:
        valid = [TA + 4 * TCK + dv12, TB, TB + 4 * TCK + dv21]
    vvalid = logic(t, valid)
    v = np.full_like(t, V1)
    a = (t >= TA + d12) & (t < TB + d21)
    v[a] = V2 + (V1 - V2) * np.exp(-(t[a] - TA - d12) / tau12)
    v_b = V2 + (V1 - V2) * math.exp(-(TB - TA + d21 - d12) / tau12)
    b = t >= TB + d21
    v[b] = V1 + (v_b - V1) * np.exp(-(t[b] - TB - d21) / tau21)
    v -= x12 * np.clip(1 - np.abs(t - TA - 100e-9) / 10e-9, 0, None)
    v += x21 * np.clip(1 - np.abs(t - TB - 100e-9) / 10e-9, 0, None)
    return {"t": t, "vout": v, "vf1": vf1, "vs1": vs1, "vf2": vf2, "vs2": vs2, "vvalid": vvalid,
            "vccd": np.full_like(t, VCCD), "t_stop": np.full_like(t, T_END)}


def nominal(k, rng):
    """OUT's settled level in range rng (4 uA through 20 or 100 kOhm), wherever it is read."""
    return {1: V1, 2: V2}[rng]


def figures(rec, target=nominal):
    return m.rangestep_figures(rec["t"], rec["vout"], rec["vf1"], rec["vs1"], rec["vf2"], rec["vs2"],
                               rec["vvalid"], rec["vccd"], rec["t_stop"], target)


def settled(d, tau):
    """OUT's last moment outside 1% of the step, after the change's first step."""
    return d + tau * math.log(100)


@pytest.mark.parametrize("tau12, tau21, x12, x21", [
    (300e-9, 100e-9, 5e-3, 15e-3),      # the worse recovery in 1 -> 2, the worse excursion in 2 -> 1
    (100e-9, 300e-9, 15e-3, 5e-3),      # and the other way round
])
def test_rangestep_figures_of_each_change_and_the_worse(tau12, tau21, x12, x21):
    f = figures(rangestep_record(tau12, tau21, x12, x21))
    r12, r21 = settled(350e-9, tau12), settled(250e-9, tau21)
    assert f["recovery_12_us"] == pytest.approx(1e6 * r12, abs=2e-3)
    assert f["recovery_21_us"] == pytest.approx(1e6 * r21, abs=2e-3)
    assert f["excursion_12_mv"] == pytest.approx(1e3 * x12, abs=1e-6)
    assert f["excursion_21_mv"] == pytest.approx(1e3 * x21, abs=1e-6)
    assert f["recovery_us"] == pytest.approx(1e6 * max(r12, r21), abs=2e-3)
    assert f["excursion_mv"] == pytest.approx(15.0, abs=1e-6)
    # settling from each change's last step, 4 clocks after its first
    assert f["settle_12_us"] == pytest.approx(1e6 * (r12 - 4 * TCK), abs=2e-3)
    assert f["settle_21_us"] == pytest.approx(1e6 * (r21 - 4 * TCK), abs=2e-3)
    assert f["settle_us"] == pytest.approx(1e6 * (max(r12, r21) - 4 * TCK), abs=2e-3)


def test_rangestep_times_each_change_from_its_own_first_step():
    # each change from the first input that moves in it (F2's rise, then F1's rise), not from the
    # last (F1's fall, F2's fall 400 ns later), nor from the reset sequence's F2 fall
    f = figures(rangestep_record())
    assert f["recovery_12_us"] == pytest.approx(1e6 * settled(350e-9, 200e-9), abs=2e-3)
    assert f["recovery_21_us"] == pytest.approx(1e6 * settled(250e-9, 200e-9), abs=2e-3)


@pytest.mark.parametrize("early12, early21", [
    (0.3e-6, -0.5e-6),       # valid early in 1 -> 2 only
    (-0.5e-6, 0.2e-6),       # in 2 -> 1 only
    (0.3e-6, 0.1e-6),        # in both, the larger in 1 -> 2
    (0.1e-6, 0.3e-6),        # in both, the larger in 2 -> 1
])
def test_valid_early_by_a_known_time(early12, early21):
    # valid rises early (positive) or late (negative) against OUT's last moment outside its band
    r12, r21 = settled(350e-9, 200e-9), settled(250e-9, 200e-9)
    rec = rangestep_record(dv12=r12 - 4 * TCK - early12, dv21=r21 - 4 * TCK - early21)
    f = figures(rec)
    assert f["valid_early_12_us"] == pytest.approx(1e6 * early12, abs=2e-3)
    assert f["valid_early_21_us"] == pytest.approx(1e6 * early21, abs=2e-3)
    assert f["valid_early_us"] == pytest.approx(1e6 * max(early12, early21), abs=2e-3)
    assert f["valid_margin_us"] == pytest.approx(-1e6 * max(early12, early21), abs=2e-3)


@pytest.mark.parametrize("late12, late21", [(0.4e-6, 0.9e-6), (0.9e-6, 0.4e-6)])
def test_valid_late_in_both_reads_zero_and_the_least_margin(late12, late21):
    r12, r21 = settled(350e-9, 200e-9), settled(250e-9, 200e-9)
    f = figures(rangestep_record(dv12=r12 - 4 * TCK + late12, dv21=r21 - 4 * TCK + late21))
    assert f["valid_early_us"] == 0.0
    assert f["valid_margin_us"] == pytest.approx(0.4, abs=2e-3)
    assert f["valid_early_12_us"] == pytest.approx(-1e6 * late12, abs=2e-3)
    assert f["valid_early_21_us"] == pytest.approx(-1e6 * late21, abs=2e-3)


@pytest.mark.parametrize("valid", [
    [],                                          # valid never rises
    [TA + 1e-6, TB],                             # never after the change back
    [TA + 1e-6],                                 # rises once and stays high through the change back
])
def test_valid_that_never_rises_after_a_change_fails(valid):
    with pytest.raises(m.MeasureError, match="never rises"):
        figures(rangestep_record(valid=valid))


def test_valid_that_rises_twice_in_a_change_fails():
    valid = [TA + 1e-6, TA + 1.2e-6, TA + 1.5e-6, TB, TB + 2e-6]
    with pytest.raises(m.MeasureError, match="rises 2 times"):
        figures(rangestep_record(valid=valid))


def test_a_cut_record_fails():
    # the run stopped at 12 us; the deck's stop time is 14 us
    rec = rangestep_record(t_end=12e-6)
    rec["t_stop"] = np.full_like(rec["t"], T_END)
    with pytest.raises(m.MeasureError, match="stop time"):
        figures(rec)


def test_out_not_settled_before_the_record_ends_fails():
    # 2 -> 1 with tau 1.2 us: OUT is outside 1% of the step until 8.25 + 5.5 = 13.8 us, within 1 us of
    # the record's end, so the level it reads there is not known to be settled
    with pytest.raises(m.MeasureError, match="not seen settled"):
        figures(rangestep_record(tau21=1.2e-6))


@pytest.mark.parametrize("ring12", [True, False])
def test_a_ringing_record_is_refused(ring12):
    # OUT rings at 1 MHz, 5 mV, from 1.5 us into one change to its end (1 -> 2 or 2 -> 1)
    rec = rangestep_record()
    t = rec["t"]
    t0, t1 = (TA + 1.5e-6, TB) if ring12 else (TB + 1.5e-6, T_END + 1e-9)
    ring = 5e-3 * np.sin(2 * math.pi * 1e6 * (t - t0)) * ((t >= t0) & (t < t1))
    name = "1 -> 2" if ring12 else "2 -> 1"
    with pytest.raises(m.MeasureError, match=f"change {name}: .*not seen settled"):
        figures(dict(rec, vout=rec["vout"] + ring))


@pytest.mark.parametrize("tau12, tau21", [(20e-6, 200e-9), (200e-9, 20e-6)])
def test_a_creeping_record_is_refused(tau12, tau21):
    # one change creeps to its new level with a 20 us time constant
    with pytest.raises(m.MeasureError, match="not seen settled"):
        figures(rangestep_record(tau12=tau12, tau21=tau21))


@pytest.mark.parametrize("rng, off", [(1, 9e-3), (1, -9e-3), (2, 9e-3), (2, -9e-3)])
def test_a_level_off_its_target_is_refused(rng, off):
    # range rng's target 9 mV off OUT's settled level (7 mV off is still met)
    rec = rangestep_record()
    with pytest.raises(m.MeasureError, match="from its target"):
        figures(rec, lambda k, r: nominal(k, r) + (off if r == rng else 0.0))
    f = figures(rec, lambda k, r: nominal(k, r) + (off * 7 / 9 if r == rng else 0.0))
    assert f["recovery_12_us"] == pytest.approx(1e6 * settled(350e-9, 200e-9), abs=2e-3)


def test_targets_are_read_where_each_level_is():
    # the old level of 1 -> 2 just before F2's rise, its new one just before F1's rise, 2 -> 1's at
    # the record's end: each in its range
    seen = []
    rec = rangestep_record()

    def target(k, rng):
        seen.append((rec["t"][k], rng))
        return nominal(k, rng)

    figures(rec, target)
    want = [(TA, 1), (TB, 2), (TB, 2), (T_END, 1)]
    assert len(seen) == len(want)
    for (tk, rk), (tw, rw) in zip(seen, want):
        assert rk == rw
        assert tw - 2 * DT <= tk <= tw + DT / 2


def test_rangestep_refuses_inputs_out_of_order():
    rec = rangestep_record()
    bad = dict(rec, vf1=rec["vf2"], vf2=rec["vf1"])             # F1 and F2 swapped
    with pytest.raises(m.MeasureError, match="expected"):
        figures(bad)
    with pytest.raises(m.MeasureError, match="expected"):
        figures(dict(rec, vf1=np.full_like(rec["t"], VCCD)))   # F1 never moves
    with pytest.raises(m.MeasureError, match="expected"):
        figures(dict(rec, vf1=VCCD - rec["vf1"]))               # F1 rises then falls


def test_rangestep_refuses_a_record_without_vccd():
    rec = rangestep_record()
    with pytest.raises(m.MeasureError, match="VCCD"):
        figures(dict(rec, vccd=np.zeros_like(rec["t"])))


def write_record(path, rec, names):
    cols = [rec[n] for n in names]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in zip(*cols):
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


RS_NAMES = ["time", "vout", "vf1", "vs1", "vf2", "vs2", "vvalid", "vack", "vvccd", "tstop",
            "iph", "vfb", "vx1", "vx2", "ifb"]
IPH = 4e-6


def rangestep_file(path, rec=None, **cols):
    """The deck's record: Iph 4 uA, all of it through the feedback resistor (I(FB)), each foot where
    OUT less Iph x its resistor puts it (20 and 100 kOhm), so that each Rf measures its value."""
    rec = rangestep_record() if rec is None else rec
    iph = np.full_like(rec["t"], IPH)
    rec = dict(rec, time=rec["t"], vack=rec["vf2"], vvccd=rec["vccd"], tstop=rec["t_stop"], iph=iph,
               vfb=rec["vout"], vx1=rec["vout"] - IPH * 20e3, vx2=rec["vout"] - IPH * 100e3, ifb=iph)
    rec.update(cols)
    write_record(path / "rangestep.dat", rec, RS_NAMES)


def run_post(folder, bench):
    return subprocess.run([sys.executable, str(POST), bench, "--dir", str(folder)],
                          capture_output=True, text=True, timeout=120)


def test_post_reads_the_record(tmp_path):
    rangestep_file(tmp_path)
    res = run_post(tmp_path, "rangestep")
    assert res.returncode == 0, res.stderr
    figs = dict(line.split(" = ") for line in res.stdout.splitlines() if " = " in line)
    assert float(figs["recovery_12_us"]) == pytest.approx(1e6 * settled(350e-9, 200e-9), abs=2e-3)


@pytest.mark.parametrize("case", ["garbled", "missing_column", "missing_file", "no_rf"])
def test_post_fails_on_a_garbled_or_missing_record(tmp_path, case):
    if case == "garbled":
        shutil.copy(CASES / "garbled.dat", tmp_path / "rangestep.dat")
    elif case in ("missing_column", "no_rf"):
        rangestep_file(tmp_path)
        lines = (tmp_path / "rangestep.dat").read_text().splitlines()
        # the old bench's records: no valid, range_ack, VCCD or stop time; no Iph, FB, feet or I(FB)
        keep = 6 if case == "missing_column" else 10
        cut = [" ".join(ln.split()[:keep]) for ln in lines]
        (tmp_path / "rangestep.dat").write_text("\n".join(cut) + "\n")
    res = run_post(tmp_path, "rangestep")
    assert res.returncode != 0
    assert "cannot measure" in res.stderr
    if case == "no_rf":
        assert "iph" in res.stderr


def test_post_measures_rf_where_each_level_is_read(tmp_path):
    # the feet swapped: range 1's Rf measures 100 kOhm, its target 0.75 V against OUT's 0.43 V
    rec = rangestep_record()
    rangestep_file(tmp_path, vx1=rec["vout"] - IPH * 100e3, vx2=rec["vout"] - IPH * 20e3)
    res = run_post(tmp_path, "rangestep")
    assert res.returncode != 0
    assert "from its target 0.7500 V" in res.stderr
    # range 2's foot 9 mV high: Rf2 measures 97.75 kOhm, the target 9 mV below OUT's 0.75 V
    rangestep_file(tmp_path, vx2=rec["vout"] - IPH * 100e3 + 9e-3)
    res = run_post(tmp_path, "rangestep")
    assert res.returncode != 0
    assert "change 1 -> 2: OUT's new level 0.7500 V is 9.00 mV from its target 0.7410 V" in res.stderr


def test_post_refuses_a_record_cut_before_the_stop_time(tmp_path):
    rec = rangestep_record(t_end=13e-6)
    rangestep_file(tmp_path, rec, tstop=np.full_like(rec["t"], T_END))
    res = run_post(tmp_path, "rangestep")
    assert res.returncode != 0
    assert "before the deck's stop time" in res.stderr

"""Measurements of the Susmon benches, numpy only.

Each function takes plain arrays written by an ngspice deck and returns numbers in SI units unless its
name says otherwise. Anything that cannot be measured (a missing or garbled file, a sweep that does not
cover the span asked for, a loop that never crosses unity gain) raises MeasureError: a figure comes from
a measurement that ran, never from a default.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

class MeasureError(Exception):
    """A measurement could not be made from the data given."""


# ----------------------------------------------------------------------------------------------------
# Reading ngspice wrdata output
# ----------------------------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, min_rows=1):
    """Read a file written by ngspice `wrdata` with `wr_vecnames` and `wr_singlescale` set.

    The first line holds the vector names, every other line one number per name. Returns a dict of
    float arrays for the names asked for. Raises MeasureError on a missing or empty file, a missing
    name, a short or non-numeric row, fewer than min_rows rows, a non-finite value in a vector asked
    for, or a name written twice with different data (wrdata repeats the scale; identical repeats
    are accepted).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    header = lines[0].split()
    if any(_is_number(h) for h in header):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {k} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise MeasureError(f"{path}: line {k} is not numeric ({exc})") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.array(rows, dtype=float)
    out = {}
    for name in names:
        cols = [i for i, h in enumerate(header) if h == name]
        if not cols:
            raise MeasureError(f"{path}: vector {name!r} is not in the file")
        for c in cols[1:]:
            if not np.array_equal(data[:, c], data[:, cols[0]]):
                raise MeasureError(f"{path}: vector {name!r} is written twice with different data")
        if not np.all(np.isfinite(data[:, cols[0]])):
            raise MeasureError(f"{path}: non-finite value in vector {name!r}")
        out[name] = data[:, cols[0]].copy()
    return out


def wrdata_names(path):
    """The vector names in the header of a wrdata file (MeasureError if missing or empty)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file is missing")
    with path.open(errors="replace") as fh:
        for ln in fh:
            if ln.strip():
                return ln.split()
    raise MeasureError(f"{path}: file is empty")


# ----------------------------------------------------------------------------------------------------
# Small helpers
# ----------------------------------------------------------------------------------------------------

def _check_increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
    return x


def value_at(x, y, xq):
    """y linearly interpolated at xq; xq must lie within x (MeasureError otherwise)."""
    x = _check_increasing(x, "abscissa")
    if xq < x[0] or xq > x[-1]:
        raise MeasureError(f"{xq:g} is outside the data ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(xq, x, y))


def lsq_slope(x, y):
    """Least-squares straight-line slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3:
        raise MeasureError(f"a line fit needs at least 3 points, got {x.size}")
    xm = x - x.mean()
    den = float(np.sum(xm * xm))
    if den == 0.0:
        raise MeasureError("a line fit needs more than one abscissa value")
    return float(np.sum(xm * (y - y.mean())) / den)


def mean_over(t, y, t_from, t_to):
    """Time average of y over [t_from, t_to] (trapezoid rule, ends interpolated).

    A transient's time steps are uneven, so a plain mean of the samples would weigh the busy parts.
    """
    t = _check_increasing(t, "time")
    y = np.asarray(y, dtype=float)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError(f"averaging window {t_from:g} to {t_to:g} s is not inside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    inner = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inner], [t_to]))
    yy = np.concatenate(([np.interp(t_from, t, y)], y[inner], [np.interp(t_to, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t_to - t_from))


def selected_range(vf1, vf2):
    """The range (1 or 2) that a run's switch inputs F1 and F2 selected: each input's samples must all
    sit in one half of the larger of the two inputs' highest levels, exactly one of them high."""
    vf1 = np.asarray(vf1, dtype=float)
    vf2 = np.asarray(vf2, dtype=float)
    if vf1.size == 0 or vf1.size != vf2.size:
        raise MeasureError("the switch inputs F1 and F2 have no samples, or unequal counts")
    top = max(float(vf1.max()), float(vf2.max()))
    if not top > 0.5:
        raise MeasureError(f"neither switch input is high (highest {top:g} V)")
    high = []
    for name, v in (("F1", vf1), ("F2", vf2)):
        hi = v > 0.5 * top
        if hi.any() and not hi.all():
            raise MeasureError(f"switch input {name} changes during the run")
        high.append(bool(hi.all()))
    if high == [True, False]:
        return 1
    if high == [False, True]:
        return 2
    raise MeasureError("both switch inputs F1 and F2 are high: no single range is selected")


# ----------------------------------------------------------------------------------------------------
# transfer: DC sweep of the photocurrent
# ----------------------------------------------------------------------------------------------------

def transfer_figures(iph, vout, vfb, vfoot, ifb, ref=0.35, r_nominal=20e3,
                     span=(5e-6, 35e-6), full=(0.0, 40e-6)):
    """Figures of the transfer bench.

    Rf is the least-squares slope of V(FB) - V(foot) against the feedback current I(FB) over the span,
    the resistor's own value in the circuit (its foot Xk inside the feedback network, never IN).
    slope_error_pct compares the least-squares slope of V(OUT) against Iph over the same span with it; abs_error_mv is the worst distance from
    0.35 V + Iph x 20 kOhm over the full sweep, rel_error_mv from 0.35 V + Iph x Rf.
    """
    iph, vout, vfb, vfoot, ifb = (np.asarray(a, dtype=float) for a in (iph, vout, vfb, vfoot, ifb))
    tol = 1e-9
    if iph.min() > full[0] + tol or iph.max() < full[1] - tol:
        raise MeasureError(f"the sweep covers {iph.min():g} to {iph.max():g} A, "
                           f"not {full[0]:g} to {full[1]:g} A")
    fit = (iph >= span[0] - tol) & (iph <= span[1] + tol)
    if fit.sum() < 5:
        raise MeasureError(f"only {fit.sum()} sweep points between {span[0]:g} and {span[1]:g} A")
    rf = lsq_slope(ifb[fit], (vfb - vfoot)[fit])
    if not rf > 0:
        raise MeasureError(f"the feedback resistor measures {rf:g} Ohm")
    slope = lsq_slope(iph[fit], vout[fit])
    inside = (iph >= full[0] - tol) & (iph <= full[1] + tol)
    abs_err = np.max(np.abs(vout[inside] - (ref + iph[inside] * r_nominal)))
    rel_err = np.max(np.abs(vout[inside] - (ref + iph[inside] * rf)))
    return {
        "slope_error_pct": 100.0 * (slope / rf - 1.0),
        "abs_error_mv": 1e3 * float(abs_err),
        "rel_error_mv": 1e3 * float(rel_err),
        "rf_kohm": rf / 1e3,
    }


# ----------------------------------------------------------------------------------------------------
# settle: photocurrent steps
# ----------------------------------------------------------------------------------------------------

def edge_starts(t, x, rest=1e-3):
    """Start times and directions (+1 rising, -1 falling) of the edges of a two-level waveform.

    An edge is found where x crosses the middle of its range; its start is the last sample before
    that crossing still within rest x (full step) of the level it leaves (a PWL source puts a time
    point on each of its corners, so this is the corner).
    """
    t = _check_increasing(t, "time")
    x = np.asarray(x, dtype=float)
    lo, hi = float(x.min()), float(x.max())
    step = hi - lo
    if step <= 0:
        raise MeasureError("the input waveform has no edge")
    mid = 0.5 * (lo + hi)
    above = x > mid
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        direction = 1 if above[k + 1] else -1
        level = lo if direction > 0 else hi
        j = k
        while j > 0 and abs(x[j] - level) > rest * step:
            j -= 1
        edges.append((float(t[j]), direction))
    return edges


def last_entry(t, y, t0, t1, centre, half_band):
    """Time after t0 of the last entry of y into centre +- half_band within [t0, t1].

    The crossing of the band edge is interpolated between the last sample outside the band and the
    next one. Returns 0 if y is inside the band at every sample of the window.
    """
    t = _check_increasing(t, "time")
    y = np.asarray(y, dtype=float)
    if half_band <= 0:
        raise MeasureError("the settling band is empty")
    w = np.nonzero((t >= t0) & (t <= t1))[0]
    if w.size < 2:
        raise MeasureError(f"fewer than 2 samples between {t0:g} and {t1:g} s")
    err = np.abs(y[w] - centre)
    out = np.nonzero(err > half_band)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i == w.size - 1:
        return float(t[w[-1]] - t0)
    a, b = w[i], w[i + 1]
    ea, eb = err[i], err[i + 1]
    frac = (ea - half_band) / (ea - eb) if ea != eb else 0.0
    return float(t[a] + frac * (t[b] - t[a]) - t0)


def settle_figures(t, iph, vout, band=0.01, min_step=1e-3):
    """rise_us and fall_us of a low-high-low photocurrent record.

    From the start of each edge to the last entry of V(OUT) into a band of +- band x the output step,
    centred on the value settled at the end of that level (the next edge's start, or the record's
    end). The step is the difference of the values settled at the ends of the two levels.
    """
    t = _check_increasing(t, "time")
    edges = edge_starts(t, iph)
    if [d for _, d in edges] != [1, -1]:
        raise MeasureError(f"expected one rising then one falling edge, found {edges}")
    (t_rise, _), (t_fall, _) = edges
    t_end = float(t[-1])
    v_low0 = value_at(t, vout, t_rise)
    v_high = value_at(t, vout, t_fall)
    v_low1 = float(vout[-1])
    up = v_high - v_low0
    down = v_low1 - v_high
    for name, step in (("rising", up), ("falling", down)):
        if abs(step) < min_step:
            raise MeasureError(f"the {name} output step is {1e3 * step:g} mV: nothing to settle")
    rise = last_entry(t, vout, t_rise, t_fall, v_high, band * abs(up))
    fall = last_entry(t, vout, t_fall, t_end, v_low1, band * abs(down))
    return {"rise_us": 1e6 * rise, "fall_us": 1e6 * fall}


def range_change(t, vout, t0, t_end, t_stop, targets, band=0.01, min_step=1e-3, t_level=None,
                 tol=8e-3, flat=1e-6):
    """Recovery (s) and excursion (V) of OUT after a range change that starts at t0, up to t_end.

    The two levels are OUT at t_level (default t0; settled in the old range) and at t_end (settled in
    the new one). The recovery is the time from t0 until OUT last enters +- band x the step between
    the levels around the new level; the excursion is how far OUT goes beyond the two levels (0 if it
    stays between them).
    The new level must be shown settled, else MeasureError: OUT within its band of it over the window's
    last `flat` seconds (a ringing or creeping OUT leaves it there), and each level within tol of its
    target, targets = (old, new), REF + Iph x Rf of its range (a creep too slow to leave the band in
    `flat` still ends away from it). The record must reach the deck's stop time t_stop (the level
    that the deck records for it: check_record_end).
    """
    t = _check_increasing(t, "time")
    vout = np.asarray(vout, dtype=float)
    check_record_end(t, t_stop)
    if not t[0] <= t0 < t_end <= t[-1]:
        raise MeasureError(f"the change's window {t0:g} to {t_end:g} s is not inside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    if not 0 < flat < t_end - t0:
        raise MeasureError(f"the change's window ({1e6 * (t_end - t0):g} us) is not longer than the "
                           f"stretch over which OUT must be flat ({1e6 * flat:g} us)")
    v_from = value_at(t, vout, t0 if t_level is None else t_level)
    v_to = value_at(t, vout, t_end)
    step = v_to - v_from
    if abs(step) < min_step:
        raise MeasureError(f"the output moves {1e3 * step:g} mV in the range change: no change seen")
    recovery = last_entry(t, vout, t0, t_end, v_to, band * abs(step))
    if t0 + recovery > t_end - flat:
        raise MeasureError(f"OUT is outside +-{1e3 * band * abs(step):.3g} mV of its new level "
                           f"{v_to:.4f} V until {1e6 * (t0 + recovery):.4f} us, less than "
                           f"{1e6 * flat:g} us before the window's end at {1e6 * t_end:.4f} us: "
                           "not seen settled")
    for what, v, target in (("old", v_from, targets[0]), ("new", v_to, targets[1])):
        if not abs(v - target) <= tol:
            raise MeasureError(f"OUT's {what} level {v:.4f} V is {1e3 * (v - target):.2f} mV from its "
                               f"target {target:.4f} V (at most {1e3 * tol:g} mV): not settled there")
    seg = (t >= t0) & (t <= t_end)
    hi, lo = max(v_from, v_to), min(v_from, v_to)
    excursion = max(0.0, float(vout[seg].max()) - hi, lo - float(vout[seg].min()))
    return recovery, excursion


def logic_threshold(vccd):
    """Half of VCCD, the controller's logic threshold, from a record of VCCD (its median)."""
    vccd = np.asarray(vccd, dtype=float)
    if vccd.size == 0:
        raise MeasureError("no record of VCCD")
    v = float(np.median(vccd))
    if not 1.0 < v < 2.5:
        raise MeasureError(f"VCCD reads {v:g} V: not a logic supply")
    return 0.5 * v


def crossings(t, x, level):
    """Every crossing of level by x: a list of (time, +1 upward or -1 downward), the time linearly
    interpolated between the samples on either side."""
    t = _check_increasing(t, "time")
    x = np.asarray(x, dtype=float)
    if x.shape != t.shape:
        raise MeasureError("a record does not match the time record")
    above = x > level
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        frac = (level - x[k]) / (x[k + 1] - x[k])
        out.append((float(t[k] + frac * (t[k + 1] - t[k])), 1 if above[k + 1] else -1))
    return out


def check_record_end(t, t_stop, rel=1e-6):
    """MeasureError unless the record reaches the deck's stop time (t_stop: the level a deck records
    for it, one value throughout): a run that stopped early is not measured as if it were whole."""
    t = _check_increasing(t, "time")
    t_stop = np.asarray(t_stop, dtype=float)
    if t_stop.size == 0 or np.ptp(t_stop) > rel * abs(float(t_stop[0])) or not t_stop[0] > 0:
        raise MeasureError("the deck's stop time is not one positive value throughout the record")
    ts = float(t_stop[0])
    if t[-1] < ts * (1 - rel):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before the deck's stop time {ts:g} s")
    return ts


def _switch_edges(t, x, level):
    """Crossings of a controller output; a first rise from a record that starts low (the outputs
    before the reset has acted) is left out."""
    e = crossings(t, x, level)
    if e and float(np.asarray(x)[0]) <= level and e[0][1] > 0:
        e = e[1:]
    return e


def rangestep_figures(t, vout, vf1, vs1, vf2, vs2, vvalid, vccd, t_stop, target, band=0.01,
                      hold=1e-6, tol=8e-3):
    """Figures of the rangestep bench, the range controller driving the switch inputs.

    The record: the controller's reset sequence (F2 falls: range 1), the change 1 -> 2 from F2's rise,
    then 2 -> 1 from F1's rise (after any first rise from a record that starts low, F1 falls and rises
    once, F2 falls, rises and falls). Each change lasts until the next change's first step or the
    record's end, which must be the deck's stop time. The old level is read at the last sample before
    the change's first step crosses VCCD/2, and the change 1 -> 2 ends at the last sample before the
    change back's (the circuit may follow an edge at once). For each change: its recovery and excursion
    as range_change measures them from its first step; settle, from its last switch step (the latest edge
    of F1 S1 F2 S2 in the change) to OUT's last moment outside the band; valid_early, the time from
    valid's rise to that moment (positive when valid rises first). valid must rise exactly once in
    each change.
    Each level must be shown settled (range_change): OUT inside its band for hold before the change's
    end, and within tol of target(k, rng), OUT's settled level REF + Iph x Rf_rng at sample k in range
    rng (post.py: Rf as measured there). hold is 1 us: a whole period of a 1 MHz ringing and five of
    the closed loop's time constant (about 0.2 us); the bench's shortest window (4.2 us, at a 20 ns
    clock) leaves it after the row's 3 us limit of recovery. Thresholds at VCCD/2.
    """
    t = _check_increasing(t, "time")
    check_record_end(t, t_stop)
    th = logic_threshold(vccd)
    e1 = _switch_edges(t, vf1, th)
    e2 = _switch_edges(t, vf2, th)
    if [d for _, d in e1] != [-1, 1] or [d for _, d in e2] != [-1, 1, -1]:
        raise MeasureError(f"expected F1 to fall and rise once and F2 to fall (reset), rise and fall, "
                           f"found F1 {e1}, F2 {e2}")
    ta, tb = e2[1][0], e1[1][0]
    if not e2[0][0] < ta < e1[0][0] < tb < e2[2][0]:
        raise MeasureError(f"the switch inputs are out of order: F2 {e2}, F1 {e1}")
    steps = sorted(tc for x in (vf1, vs1, vf2, vs2) for tc, _ in _switch_edges(t, x, th))
    ups = [tc for tc, d in crossings(t, vvalid, th) if d > 0]
    figs = {}
    worst = {"recovery_us": -math.inf, "excursion_mv": -math.inf, "settle_us": -math.inf,
             "valid_early": -math.inf}
    def before(tc):
        return float(t[np.searchsorted(t, tc, side="left") - 1])

    def index(tq):
        return int(np.searchsorted(t, tq, side="left"))

    for name, t0, t_end in (("12", ta, before(tb)), ("21", tb, float(t[-1]))):
        old, new = int(name[0]), int(name[1])
        t_level = before(t0)
        try:
            rec, exc = range_change(t, vout, t0, t_end, t_stop,
                                    (target(index(t_level), old), target(index(t_end), new)),
                                    band=band, t_level=t_level, tol=tol, flat=hold)
        except MeasureError as exc_:
            raise MeasureError(f"change {old} -> {new}: {exc_}") from None
        t_out = t0 + rec
        t_last = max(tc for tc in steps if t0 <= tc < t_end)
        rises = [tc for tc in ups if t0 < tc <= t_end]
        if not rises:
            raise MeasureError(f"change {name[0]} -> {name[1]}: valid never rises after it")
        if len(rises) > 1:
            raise MeasureError(f"change {name[0]} -> {name[1]}: valid rises {len(rises)} times "
                               f"(at {rises})")
        early = t_out - rises[0]
        settle = max(t_out - t_last, 0.0)
        figs.update({f"recovery_{name}_us": 1e6 * rec, f"excursion_{name}_mv": 1e3 * exc,
                     f"settle_{name}_us": 1e6 * settle, f"valid_early_{name}_us": 1e6 * early})
        for key, v in (("recovery_us", 1e6 * rec), ("excursion_mv", 1e3 * exc),
                       ("settle_us", 1e6 * settle), ("valid_early", 1e6 * early)):
            worst[key] = max(worst[key], v)
    # the row's figure: how much earlier than OUT's settling valid rose, 0 where it rose after (a
    # negative figure would meet the row's lone maximum only by its sign); the signed ones are above
    return {"recovery_us": worst["recovery_us"], "excursion_mv": worst["excursion_mv"],
            "valid_early_us": max(worst["valid_early"], 0.0),
            "valid_margin_us": -worst["valid_early"], "settle_us": worst["settle_us"], **figs}


def ctrlstart_figures(t, vout, target, vrdy, vvalid, vclk, vccd, t_stop, tol=8e-3, hold=2e-6):
    """Figures of the ctrlstart bench, the range controller acting through start-up.

    Cycles run from one rising clock edge to the next (those before the first edge are one more).
    valid_bad_cycles: cycles holding a sample with valid high and OUT more than tol from target;
    valid_cycles: cycles holding a sample with valid high. t_out is OUT's last moment outside
    target +- tol; rdy_settle_us is t_out less RDY's last rise (as the controller sees it),
    valid_margin_us valid's first rise less t_out (positive when valid rises after OUT has settled),
    valid_delay_us valid's first rise less RDY's last rise. Thresholds at VCCD/2. MeasureError if the
    record does not reach the deck's stop time, valid never rises, RDY never rises or is low at the
    end, OUT is outside its band at the end, or the record ends less than hold after t_out or after
    valid's rise.
    """
    t = _check_increasing(t, "time")
    vout = np.asarray(vout, dtype=float)
    check_record_end(t, t_stop)
    th = logic_threshold(vccd)
    edges = np.array([tc for tc, d in crossings(t, vclk, th) if d > 0])
    if edges.size < 2:
        raise MeasureError(f"the clock has {edges.size} rising edges in the record")
    ups = [tc for tc, d in crossings(t, vvalid, th) if d > 0]
    if not ups:
        raise MeasureError("valid never rises")
    rdy_ups = [tc for tc, d in crossings(t, vrdy, th) if d > 0]
    if not rdy_ups:
        raise MeasureError("RDY never rises")
    if float(np.asarray(vrdy)[-1]) <= th:
        raise MeasureError("RDY is low at the record's end")
    err = np.abs(vout - target)
    if err[-1] > tol:
        raise MeasureError(f"V(OUT) is {1e3 * (vout[-1] - target):.2f} mV from its target "
                           f"{target:.4f} V at the record's end: not settled")
    outside = np.nonzero(err > tol)[0]
    if outside.size:
        i = outside[-1]
        t_out = float(t[i] + (err[i] - tol) / (err[i] - err[i + 1]) * (t[i + 1] - t[i]))
    else:
        t_out = float(t[0])
    for what, tq in (("OUT's last moment outside its band", t_out), ("valid's rise", ups[0])):
        if t[-1] - tq < hold:
            raise MeasureError(f"the record ends {1e6 * (t[-1] - tq):.3f} us after {what}; "
                               f"at least {1e6 * hold:g} us are needed")
    cycle = np.searchsorted(edges, t, side="right")
    high = np.asarray(vvalid, dtype=float) > th
    return {
        "valid_bad_cycles": float(np.unique(cycle[high & (err > tol)]).size),
        "valid_cycles": float(np.unique(cycle[high]).size),
        "rdy_settle_us": 1e6 * (t_out - rdy_ups[-1]),
        "valid_margin_us": 1e6 * (ups[0] - t_out),
        "valid_delay_us": 1e6 * (ups[0] - rdy_ups[-1]),
    }


# ----------------------------------------------------------------------------------------------------
# loop: Tian probe
# ----------------------------------------------------------------------------------------------------

def tian_loop_gain(va1, vb1, ix2):
    """Loop gain T from the two runs of a Tian probe (T positive at DC for negative feedback).

    The probe sits between node a (the amplifier output) and node b (the feedback network): a
    voltage source with V(b) - V(a) = vt, and a current source injecting it into node a.
    Run 1, vt = 1 and it = 0: va1 = V(a), vb1 = V(b). Run 2, vt = 0 and it = 1: ix2 is the current
    through the voltage source from a to b. With Tv = -V(a)/V(b) from run 1 and Ti = I(into a's
    side)/I(into b's side) = (1 - ix2)/ix2 from run 2, T = (Tv Ti - 1)/(Tv + Ti + 2), the return
    ratio of a single-loop circuit whatever the impedances on either side of the break
    (Middlebrook's double injection in the form Tian et al. use).
    """
    va1, vb1, ix2 = (np.asarray(a, dtype=complex) for a in (va1, vb1, ix2))
    if np.any(vb1 == 0) or np.any(ix2 == 0):
        raise MeasureError("the Tian probe's runs give a zero voltage or current at the break")
    tv = -va1 / vb1
    ti = (1.0 - ix2) / ix2
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def _log_interp(x0, x1, y0, y1, level):
    """Abscissa where y crosses level between (x0, y0) and (x1, y1), x interpolated in log."""
    frac = (level - y0) / (y1 - y0)
    return float(np.exp(np.log(x0) + frac * (np.log(x1) - np.log(x0))))


def unwrapped_phase_deg(h):
    """Phase of h in degrees, unwrapped along the sweep, its first point in (-180, 180]."""
    ph = np.degrees(np.unwrap(np.angle(np.asarray(h, dtype=complex))))
    shift = 360.0 * math.floor((180.0 - ph[0]) / 360.0)
    return ph + shift


def loop_margins(f, t_loop):
    """Phase margin, crossover frequency and gain margins of a loop gain T(f).

    pm_deg: 180 - |phase of T| where |T| crosses 1, the phase unwrapped from its value at the sweep's
    start: the angular distance of T from -1, negative once the phase has passed -180 deg (or +180
    deg, where a loop's phase rises) on its way from DC. For an ordinary lagging loop it is 180 +
    phase. Where |T| crosses 1 more than once, the smallest margin, and ugf_mhz is that crossing
    (the crossover fc).
    gm_upper_db: the smallest -20 log10 |T| over every crossing of an odd multiple of 180 deg by the
    phase above fc (how much the gain may rise before the loop oscillates: where |T| rises again, a
    later crossing can be nearer 0 dB than the first); None when there is none between fc and the
    sweep's end.
    gm_lower_db: of the -20 log10 |T| at every such crossing below fc, a conditionally stable loop,
    the one nearest 0 dB (negative: how much the gain may fall; the first crossing can be nearer
    than the last); None when there is no such crossing in the sweep.
    The phase must start within 120 deg of zero: a loop gain near -1 at DC is positive feedback,
    or a probe wired the wrong way round.
    """
    f = _check_increasing(f, "frequency")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    t_loop = np.asarray(t_loop, dtype=complex)
    if t_loop.shape != f.shape:
        raise MeasureError(f"{t_loop.size} loop-gain values for {f.size} frequencies")
    if np.any(t_loop == 0) or not np.all(np.isfinite(t_loop)):
        raise MeasureError("the loop gain is zero or not finite somewhere in the sweep")
    mag_db = 20.0 * np.log10(np.abs(t_loop))
    ph = unwrapped_phase_deg(t_loop)
    if abs(ph[0]) > 120.0:
        raise MeasureError(f"the loop gain's phase is {ph[0]:.1f} deg at {f[0]:g} Hz: not negative "
                           "feedback, or the probe is reversed")
    if mag_db[0] <= 0:
        raise MeasureError(f"the loop gain is {mag_db[0]:.1f} dB at {f[0]:g} Hz, the sweep's start")
    margins = []
    for i in np.nonzero(np.sign(mag_db[1:]) != np.sign(mag_db[:-1]))[0]:
        fc = _log_interp(f[i], f[i + 1], mag_db[i], mag_db[i + 1], 0.0)
        frac = (np.log(fc) - np.log(f[i])) / (np.log(f[i + 1]) - np.log(f[i]))
        margins.append((180.0 - abs(ph[i] + frac * (ph[i + 1] - ph[i])), fc))
    if not margins:
        raise MeasureError(f"the loop gain does not fall to 0 dB by {f[-1]:g} Hz, the sweep's end")
    pm, fc = min(margins)
    crossings = []          # (frequency, -20 log10 |T|) where the phase crosses an odd multiple of 180
    turns = np.floor((ph + 180.0) / 360.0)          # changes where the phase crosses 180 (2k + 1)
    for i in np.nonzero(turns[1:] != turns[:-1])[0]:
        step = 1 if turns[i + 1] > turns[i] else -1
        for k in range(int(turns[i]), int(turns[i + 1]), step):
            level = 360.0 * (k + (1 if step > 0 else 0)) - 180.0
            f180 = _log_interp(f[i], f[i + 1], ph[i], ph[i + 1], level)
            frac = (np.log(f180) - np.log(f[i])) / (np.log(f[i + 1]) - np.log(f[i]))
            crossings.append((f180, -float(mag_db[i] + frac * (mag_db[i + 1] - mag_db[i]))))
    upper = [g for fx, g in crossings if fx > fc]
    lower = [g for fx, g in crossings if fx < fc]
    return {"pm_deg": float(pm), "ugf_mhz": fc / 1e6,
            "gm_upper_db": min(upper) if upper else None,
            "gm_lower_db": min(lower, key=abs) if lower else None}


# ----------------------------------------------------------------------------------------------------
# psrr, olpsrr, gain: AC ratios
# ----------------------------------------------------------------------------------------------------

def gain_db_at(f, num, den, fq):
    """20 log10 |num/den| at fq, interpolated linearly in dB against log frequency."""
    f = _check_increasing(f, "frequency")
    if not (f[0] <= fq <= f[-1]):
        raise MeasureError(f"{fq:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    num = np.asarray(num, dtype=complex)
    den = np.asarray(den, dtype=complex)
    if np.any(den == 0):
        raise MeasureError("zero reference signal in the sweep")
    g = 20.0 * np.log10(np.abs(num / den))
    return float(np.interp(np.log(fq), np.log(f), g))


def rejection_db(f, vout, vdd, fq):
    """Supply rejection -20 log10 |V(OUT)/V(AVDD)| at fq."""
    return -gain_db_at(f, vout, vdd, fq)


def least_rejection(f, vout, vdd, f1, f2):
    """The least supply rejection -20 log10 |V(OUT)/V(AVDD)| from f1 to f2 and where it is.

    Taken over the sweep's points inside the band and the band's two ends, which are interpolated
    linearly in dB against log frequency. The sweep must cover the band. Returns (dB, Hz).
    """
    f = _check_increasing(f, "frequency")
    if not 0 < f1 < f2:
        raise MeasureError(f"the band {f1:g} to {f2:g} Hz is empty")
    if f1 < f[0] or f2 > f[-1]:
        raise MeasureError(f"the band {f1:g} to {f2:g} Hz is not inside the sweep "
                           f"({f[0]:g} to {f[-1]:g} Hz)")
    vout = np.asarray(vout, dtype=complex)
    vdd = np.asarray(vdd, dtype=complex)
    if np.any(vdd == 0) or np.any(vout == 0):
        raise MeasureError("zero signal in the sweep")
    rej = -20.0 * np.log10(np.abs(vout / vdd))
    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    rr = np.concatenate(([rejection_db(f, vout, vdd, f1)], rej[inner],
                         [rejection_db(f, vout, vdd, f2)]))
    k = int(np.argmin(rr))
    return float(rr[k]), float(ff[k])


def dc_gain_db(f, vout, vin, flat_db=0.05):
    """Open-loop DC gain |V(OUT)/V(IN)| in dB at the lowest frequency of the sweep.

    The gain must be inverting there (the amplifier's input IN is its inverting input), and the
    lowest two decades' first points must agree within flat_db, so that the lowest frequency lies
    well below the dominant pole.
    """
    f = _check_increasing(f, "frequency")
    h = np.asarray(vout, dtype=complex) / np.asarray(vin, dtype=complex)
    if not h[0].real < 0:
        raise MeasureError(f"V(OUT)/V(IN) is {h[0]:g} at {f[0]:g} Hz: not inverting")
    g = 20.0 * np.log10(np.abs(h))
    k = int(np.searchsorted(f, 10.0 * f[0] * (1 - 1e-9)))
    if k >= f.size:
        raise MeasureError("the sweep spans less than a decade")
    if abs(g[k] - g[0]) > flat_db:
        raise MeasureError(f"the gain falls by {g[0] - g[k]:.3f} dB in the sweep's first decade: "
                           "its start is not well below the dominant pole")
    return float(g[0])


# ----------------------------------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------------------------------

def band_power(f, power, f1, f2):
    """The integral of a power density (units^2/Hz) from f1 to f2.

    Each interval between sweep points is taken as a power law (a straight line in log-log), which
    is exact for white, 1/f and f-squared spectra; the band's ends are interpolated the same way. An
    interval with a zero end (a device that makes no noise there) is taken as a straight line.
    """
    f = _check_increasing(f, "frequency")
    p = np.asarray(power, dtype=float)
    if p.shape != f.shape:
        raise MeasureError(f"{p.size} noise values for {f.size} frequencies")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if not (f[0] * (1 - 1e-9) <= f1 < f2 <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"band {f1:g} to {f2:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    if np.any(p < 0) or not np.all(np.isfinite(p)):
        raise MeasureError("a negative or non-finite noise density in the sweep")

    def at(fq):
        k = min(max(int(np.searchsorted(f, fq)), 1), f.size - 1)
        fa, fb, pa, pb = f[k - 1], f[k], p[k - 1], p[k]
        if pa > 0 and pb > 0:
            return float(pa * (pb / pa) ** (math.log(fq / fa) / math.log(fb / fa)))
        return float(pa + (pb - pa) * (fq - fa) / (fb - fa))

    inner = (f > f1) & (f < f2)
    ff = np.concatenate(([f1], f[inner], [f2]))
    pp = np.concatenate(([at(f1)], p[inner], [at(f2)]))
    total = 0.0
    for fa, fb, pa, pb in zip(ff[:-1], ff[1:], pp[:-1], pp[1:]):
        if pa <= 0 or pb <= 0:
            total += 0.5 * (pa + pb) * (fb - fa)
            continue
        k = math.log(pb / pa) / math.log(fb / fa)
        if abs(k + 1.0) < 1e-9:
            total += pa * fa * math.log(fb / fa)
        else:
            total += pa * fa / (k + 1.0) * ((fb / fa) ** (k + 1.0) - 1.0)
    return total


def integrate_density(f, density, f1, f2):
    """sqrt of the integral of density**2 from f1 to f2 (density in units/sqrt(Hz)), as band_power
    integrates it; a zero density anywhere in the sweep is refused (a noise figure of nothing)."""
    p = np.asarray(density, dtype=float) ** 2
    if np.any(p <= 0):
        raise MeasureError("zero noise density in the sweep")
    return math.sqrt(band_power(f, p, f1, f2))


def device_totals(names):
    """Of ngspice's per-device noise vectors, the devices' totals, without their parts.

    ngspice names a device's total onoise_DEVICE (a resistor's, a diode's: onoise_r.PATH.rbody,
    onoise_rload) or onoise.DEVICE (a MOS's: onoise.m.PATH.msky130_fd_pr__nfet_01v8), and each part
    of it that name with _PART or .PART added (rbody_thermal, .id, .1overf). A name is a part when
    the name with its last _suffix or .suffix removed is also in the list.
    """
    dev = [n for n in names if n.startswith(("onoise_", "onoise.")) and n != "onoise_spectrum"]
    have = set(dev)

    def part(n):
        return any(sep in n[7:] and n.rsplit(sep, 1)[0] in have for sep in "_.")

    return [n for n in dev if not part(n)]


def share_density(f, parts, onoise, inoise, fq):
    """Input-referred density at fq of the output noise densities in parts (a list of arrays).

    Their output powers add; the input referral divides by the gain onoise/inoise at fq.
    """
    f = _check_increasing(f, "frequency")
    if not parts:
        raise MeasureError("no noise vectors to sum")
    out_p = np.sum([np.asarray(p, dtype=float) ** 2 for p in parts], axis=0)
    gain = np.asarray(onoise, dtype=float) / np.asarray(inoise, dtype=float)
    if not (f[0] <= fq <= f[-1]):
        raise MeasureError(f"{fq:g} Hz is outside the sweep")
    lf = np.log(f)
    return float(math.sqrt(np.exp(np.interp(math.log(fq), lf, np.log(out_p))))
                 / np.exp(np.interp(math.log(fq), lf, np.log(gain))))


# The noise contributions by role. Each device of the netlist that a run simulated is classed by the
# nets that its terminals touch, named as seen from the core: the core's own nets (vbp, n1, ina ...),
# a leaf's inner nets with the leaf's instance before them (xs1_tail, xbias_ng: Magic's names in the
# flat extraction, the hierarchy's in the schematic), and the bench's nets where a port of the core
# meets them (avdd, 0, out, in, f1 ...; OUT, CM and FB are one net on the bench). A rule names nets
# (a trailing * matches a prefix) that a device must touch: "channel", by a MOS's drain or source or
# a resistor's or diode's ends; "gate"; "any", by any terminal; "none", by no terminal; with "kind"
# ("mos", "res": a resistor) and "where" ("core", the default; "bench", outside the core; "any").
# Exactly one rule must claim a device. A device whose terminals all sit on one net (a dummy) makes
# no noise and is a dummy. One that no rule claims takes the role of the claimed devices that it
# reaches through unnamed nets of the core (Magic's net_..., between a resistor's units), if they
# agree; else the run fails. VBPF, the bias line filtered from VBP, is named with VBP throughout.
NOISE_ROLES = (
    ("bias", "the bias: reference, mirrors, VBP's diode and its filter to VBPF",
     {"channel": ("ibias", "vbp", "vbpf", "vbn", "vbnc", "xbias_*")}),
    ("pair", "stage 1's input pair and its tail", {"channel": ("xs1_tail",)}),
    ("load1", "stage 1's mirror load", {"gate": ("xs1_d1",)}),
    ("driver2", "stage 2's driver", {"gate": ("n1",)}),
    ("load2", "stage 2's load", {"channel": ("n2",), "gate": ("vbp", "vbpf", "xbias_*")}),
    ("stage3", "stage 3: transconductor, PMOS mirror, sink", {"any": ("xs3_*",)}),
    ("rf", "the feedback resistors Rf1 and Rf2", {"kind": "res", "any": ("xfb_*",)}),
    ("rz", "Rz", {"kind": "res", "any": ("nz",)}),
    ("switches", "the range switches, their drivers and the bench's buffers of F1 S1 F2 S2",
     {"where": "any", "any": ("f1", "s1", "f2", "s2", "g1f", "g1s", "g2f", "g2s",
                              "xdf1_*", "xds1_*", "xdf2_*", "xds2_*")}),
    ("ready", "the bias-ready detector", {"any": ("rdy", "xrdy_*")}),
    ("bench", "the bench: the photodiode and its shunt, the source resistors, the load",
     {"where": "bench", "none": ("f1", "s1", "f2", "s2")}),
)
DUMMY = ("dummy", "dummies: every terminal on one net")
# The subcircuit whose nets the rules name: the core, or where a bench's stand-in replaces the whole
# amplifier, that.
CORE_CELLS = ("susmon_core", "susmon")


def _spice_cards(path, seen=None):
    """The cards of a SPICE file and of the files that it includes by a relative path (the kit's, by
    an absolute path, are left out: models and standard cells), lower case, continuation lines joined,
    comments, quoted and braced expressions and .control blocks dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: the run's netlist is missing")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cards, control = [], False
    for line in lines:
        line = line.strip()
        low = line.lower()
        if not line or line.startswith("*"):
            continue
        if low.startswith(".control"):
            control = True
        elif low.startswith(".endc"):
            control = False
        elif control:
            continue
        elif low.split()[0] in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if not Path(target).is_absolute():
                cards += _spice_cards(path.parent / target, seen)
        elif low.split()[0] == ".end":
            break
        else:
            low = re.sub(r"'[^']*'", "''", low)
            cards.append(re.sub(r"\{[^}]*\}", "{}", low).split())
    return cards


def _netlist(path):
    """Subcircuits {name: (ports, cards)} and the top level's cards of a SPICE file and its includes."""
    subckts, top, inside = {}, [], None
    for card in _spice_cards(path):
        if card[0] == ".subckt":
            if inside is not None:
                raise MeasureError(f"{path}: .subckt {inside[0]} has no .ends before the next")
            if len(card) < 2:
                raise MeasureError(f"{path}: a .subckt card without a name")
            ports = []
            for tok in card[2:]:
                if "=" in tok or tok == "params:":
                    break
                ports.append(tok)
            inside = (card[1], ports, [])
        elif card[0] == ".ends":
            if inside is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subckts.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif not card[0].startswith("."):
            (top if inside is None else inside[2]).append(card)
    if inside is not None:
        raise MeasureError(f"{path}: .subckt {inside[0]} has no .ends")
    return subckts, top


def _instance(card):
    """Nodes and subcircuit of an X card (its parameters, name=value, left out)."""
    toks = []
    for tok in card[1:]:
        if "=" in tok:
            if tok.startswith("="):         # "w = 1": the parameter's name is no node
                toks = toks[:-1]
            break
        toks.append(tok)
    if len(toks) < 2:
        raise MeasureError(f"instance {card[0]}: no nodes or no subcircuit")
    return toks[:-1], toks[-1]


def _leaf(kind_of, nets):
    """Terminal names of a leaf device by its kind."""
    if kind_of == "mos":
        return dict(zip(("d", "g", "s", "b"), nets))
    if kind_of == "res":
        return dict(zip(("a", "b", "sub"), nets))
    return {f"t{k}": n for k, n in enumerate(nets)}


def netlist_devices(path):
    """Every device of the netlist that can make noise (MOS, resistors, diodes and cells of the kit),
    flattened: a dict {path: device} where path is the instance path as ngspice's noise vectors
    carry it (xdut.xcore.x116, rload) and device a dict of kind ("mos", "res", "d", "cell"), terms
    {terminal: net}, where ("core" or "bench") and label (the path inside the core). Nets are named
    as the role rules name them. MeasureError on a missing netlist, or one that holds none of
    CORE_CELLS."""
    subckts, top = _netlist(path)
    core = next((c for c in CORE_CELLS if c in subckts), None)
    if core is None:
        raise MeasureError(f"{path}: no subcircuit {' or '.join(CORE_CELLS)} in the run's netlist")

    def holds_core(name, depth=0):
        if name == core:
            return True
        if name not in subckts or depth > 20:
            return False
        return any(card[0][0] == "x" and holds_core(_instance(card)[1], depth + 1)
                   for card in subckts[name][1])

    devices, inner = {}, set()

    def walk(cards, prefix, netmap, scope, where, label):
        # prefix: the instance path ("xdut.xcore."); scope: how this level's own nets are named
        # ("xs1_"); label: the instance path inside the core ("xs1.")
        def net(n):
            if n in netmap or n == "0":
                return netmap.get(n, n)
            if where == "core":
                inner.add(scope + n)
            return scope + n

        for card in cards:
            name, letter = card[0], card[0][0]
            if letter == "x":
                nodes, sub = _instance(card)
                nets = [net(n) for n in nodes]
                if sub in subckts and (where == "core" or holds_core(sub)):
                    ports = subckts[sub][0]
                    if len(ports) != len(nets):
                        raise MeasureError(f"instance {prefix}{name}: {len(nets)} nodes, "
                                           f"subcircuit {sub} has {len(ports)} ports")
                    child = dict(zip(ports, nets))
                    if where == "core":
                        walk(subckts[sub][1], f"{prefix}{name}.", child, f"{scope}{name}_", "core",
                             f"{label}{name}.")
                    elif sub == core:
                        walk(subckts[sub][1], f"{prefix}{name}.", child, "", "core", "")
                    else:
                        walk(subckts[sub][1], f"{prefix}{name}.", child, f"{scope}{name}_", where,
                             f"{label}{name}.")
                    continue
                kind = ("mos" if re.search(r"[np]fet", sub) else "res" if "res_" in sub
                        else "cap" if "cap_" in sub else "cell")
                if kind == "cap":
                    continue
            elif letter in "rdm":
                count = {"r": 2, "d": 2, "m": 4}[letter]
                if len(card) < count + 1:
                    raise MeasureError(f"device {prefix}{name}: fewer than {count} nodes")
                kind = {"r": "res", "d": "d", "m": "mos"}[letter]
                nets = [net(n) for n in card[1:count + 1]]
            else:
                continue
            devices[prefix + name] = {"kind": kind, "terms": _leaf(kind, nets), "where": where,
                                      "label": label + name,
                                      "inner": sorted(set(nets) & inner)}

    walk(top, "", {}, "", "bench", "")
    if not any(d["where"] == "core" for d in devices.values()):
        raise MeasureError(f"{path}: no device inside {core}")
    return devices


def _match(net, patterns):
    return any(net == p or (p.endswith("*") and net.startswith(p[:-1])) for p in patterns)


def _claims(rule, dev):
    terms = dev["terms"]
    nets = list(terms.values())
    if dev["kind"] == "mos":
        channel, gate = [terms.get("d"), terms.get("s")], terms.get("g")
    elif dev["kind"] == "res":
        channel, gate = nets[:2], None
    else:
        channel, gate = nets, None
    where = rule.get("where", "core")
    if where != "any" and dev["where"] != where:
        return False
    if "kind" in rule and dev["kind"] != rule["kind"]:
        return False
    if "channel" in rule and not any(_match(n, rule["channel"]) for n in channel if n):
        return False
    if "gate" in rule and not (gate and _match(gate, rule["gate"])):
        return False
    if "any" in rule and not any(_match(n, rule["any"]) for n in nets):
        return False
    if "none" in rule and any(_match(n, rule["none"]) for n in nets):
        return False
    return True


def device_roles(devices, roles=NOISE_ROLES):
    """{path: role} for the devices of netlist_devices by the rules of roles (see NOISE_ROLES).
    MeasureError for a device that two rules claim, or that none claims and that reaches no claimed
    device, or devices of two roles, through the core's unnamed nets."""
    out, unclaimed = {}, []
    for path, dev in devices.items():
        if len(set(dev["terms"].values())) == 1:
            out[path] = DUMMY[0]
            continue
        hits = [name for name, _, rule in roles if _claims(rule, dev)]
        if len(hits) > 1:
            raise MeasureError(f"device {dev['label']} ({_nets(dev)}) is claimed by the roles "
                               f"{' and '.join(hits)}")
        if hits:
            out[path] = hits[0]
        else:
            unclaimed.append(path)
    if unclaimed:
        named = [pat for _, _, rule in roles for key in ("channel", "gate", "any", "none")
                 for pat in rule.get(key, ())]

        def unnamed(net, dev):
            return net in dev["inner"] and not _match(net, named)

        by_net = {}
        for path, dev in devices.items():
            for n in set(dev["terms"].values()):
                by_net.setdefault(n, []).append(path)
        found = {}
        for path in unclaimed:
            reached, todo, seen = set(), [path], {path}
            while todo:
                here = todo.pop()
                dev = devices[here]
                for n in set(dev["terms"].values()):
                    if not unnamed(n, dev):
                        continue
                    for other in by_net[n]:
                        if other in seen:
                            continue
                        seen.add(other)
                        if other in out and out[other] != DUMMY[0]:
                            reached.add(out[other])
                        elif other not in out:
                            todo.append(other)
            dev = devices[path]
            if len(reached) != 1:
                what = (f"it reaches the roles {' and '.join(sorted(reached))}" if reached
                        else "no role claims it")
                raise MeasureError(f"device {dev['label']} ({_nets(dev)}): {what}")
            found[path] = reached.pop()
        out.update(found)
    return out


def _nets(dev):
    return ", ".join(f"{t} {n}" for t, n in dev["terms"].items())


def vector_device(name, devices):
    """The device path of a noise vector's name: the longest leading part of the path that the name
    carries (onoise.m.xdut.xcore.x116.msky130_fd_pr__nfet_01v8: xdut.xcore.x116) that is a device;
    None if none is."""
    rest = name[7:]
    toks = rest.split(".")[1:] if "." in rest else [rest]
    for k in range(len(toks), 0, -1):
        path = ".".join(toks[:k])
        if path in devices:
            return path
    return None


def noise_by_role(f, vectors, onoise, devices, role_of, band, roles=NOISE_ROLES, rel=1e-3):
    """Each role's share (%) of the output noise power integrated over band, and each device's.

    vectors: {name: output noise density} of every device total (device_totals); onoise, the output
    noise density; devices, netlist_devices; role_of, device_roles. The devices' powers must add to
    the output's within rel at every point of the sweep (else a part was counted as a total, or a
    device missed); the shares are of their sum over the band, so that they add to 100. Returns
    ({role: %} in the order of roles, dummies last; {path: %}). MeasureError if there are no device
    vectors, a vector names no device, a MOS, resistor or diode has none, or a dummy makes noise.
    """
    if not vectors:
        raise MeasureError("no per-device noise vectors (the .noise line's last argument, 1, asks "
                           "for them)")
    power = {}
    for name, dens in vectors.items():
        path = vector_device(name, devices)
        if path is None:
            raise MeasureError(f"noise vector {name} names no device of the run's netlist")
        power[path] = power.get(path, 0.0) + band_power(f, np.asarray(dens, dtype=float) ** 2, *band)
    # every MOS, resistor and diode makes noise, and .noise writes a vector of each; a cell of the kit
    # that is not one of them (a standard cell) may be a stand-in of ideal elements, which make none
    silent = [d["label"] for p, d in devices.items() if p not in power and d["kind"] != "cell"]
    if silent:
        raise MeasureError(f"no noise vector of the device(s) {', '.join(silent[:8])}")
    out = np.asarray(onoise, dtype=float) ** 2
    dev = np.sum([np.asarray(v, dtype=float) ** 2 for v in vectors.values()], axis=0)
    if not np.all(out > 0) or np.max(np.abs(dev / out - 1.0)) > rel:
        worst = int(np.argmax(np.abs(dev / np.where(out > 0, out, np.inf) - 1.0)))
        raise MeasureError(f"the devices' noise adds to {100 * dev[worst] / out[worst]:.3f}% of the "
                           f"output's at {f[worst]:g} Hz")
    summed = sum(power.values())
    if not summed > 0:
        raise MeasureError(f"no noise power from {band[0]:g} to {band[1]:g} Hz")
    shares = {name: 0.0 for name, _, _ in roles}
    shares[DUMMY[0]] = 0.0
    for path, pw in power.items():
        shares[role_of[path]] += 100.0 * pw / summed
        if role_of[path] == DUMMY[0] and pw > 1e-12 * summed:
            raise MeasureError(f"device {devices[path]['label']}, every terminal on one net, makes "
                               f"{100 * pw / summed:.3g}% of the noise")
    return shares, {path: 100.0 * pw / summed for path, pw in power.items()}


# ----------------------------------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------------------------------

def startup_settle(t, vout, target, tol=8e-3, t_from=None):
    """Time from t_from (default: the record's start) after which |vout - target| <= tol to the
    record's end.

    The crossing into the band is interpolated; 0 if the output is inside the band from t_from on.
    MeasureError if the output is outside the band at the record's end (it has not settled, and no
    time can be given), or t_from is outside the record.
    """
    t = _check_increasing(t, "time")
    vout = np.asarray(vout, dtype=float)
    t0 = float(t[0]) if t_from is None else float(t_from)
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"the settling time's origin {t0:g} s is outside the record "
                           f"({t[0]:g} to {t[-1]:g} s)")
    err = np.abs(vout - target)
    if err[-1] > tol:
        raise MeasureError(f"V(OUT) is {1e3 * (vout[-1] - target):.2f} mV from its target "
                           f"{target:.4f} V at the record's end ({t[-1]:g} s): not settled")
    out = np.nonzero(err > tol)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    frac = (err[i] - tol) / (err[i] - err[i + 1])
    return max(float(t[i] + frac * (t[i + 1] - t[i]) - t0), 0.0)


def ramp_end(t, v, rest=1e-6):
    """Time of the first sample at which a rising ramp v is within rest x (its rise) of its final
    value: the end of a PWL ramp, on whose corner ngspice puts a time point.

    MeasureError if v does not rise over the record, or reaches its final value only at the last
    sample (nothing after the ramp to measure).
    """
    t = _check_increasing(t, "time")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasureError("the ramp's record does not match the time record")
    rise = float(v[-1] - v[0])
    if not rise > 0:
        raise MeasureError(f"the ramp does not rise ({v[0]:g} to {v[-1]:g})")
    k = int(np.nonzero(np.abs(v - v[-1]) <= rest * rise)[0][0])
    if k == t.size - 1:
        raise MeasureError(f"the ramp reaches its final value only at the record's end ({t[-1]:g} s)")
    return float(t[k])


def bias_pin_figures(t, vibias, vavdd):
    """ibias_peak_v, the highest V(IBIAS) of a record, and ibias_over_avdd_mv, the largest
    V(IBIAS) - V(AVDD) in mV, both over the record's samples."""
    t = _check_increasing(t, "time")
    vibias = np.asarray(vibias, dtype=float)
    vavdd = np.asarray(vavdd, dtype=float)
    if not (vibias.shape == vavdd.shape == t.shape):
        raise MeasureError("the bias-pin and supply records do not match the time record")
    return {"ibias_peak_v": float(np.max(vibias)),
            "ibias_over_avdd_mv": 1e3 * float(np.max(vibias - vavdd))}

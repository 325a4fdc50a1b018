"""Fitting susmon_amp's parameters from block simulations, and the figures that compare the model with
the transistors.

Every function takes measured responses (numpy arrays) and returns numbers; none runs a simulator. A
response that cannot give the asked parameter (too few points, a non-finite value, an unstable fit, a
band with no crossing) raises ModelError: a parameter is never guessed.

Conventions: f in Hz, complex responses on that grid, s = j 2 pi f. A rational fit returns coefficients
in seconds (b[k] multiplies s**k), so that they go into the Verilog-A model as they are.
"""

from __future__ import annotations

from dataclasses import dataclass, fields

import numpy as np

from . import ModelError


def _check(f, *hs, what="response"):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError(f"{what}: the frequency grid is not positive and strictly increasing")
    out = []
    for h in hs:
        h = np.asarray(h, dtype=complex)
        if h.shape != f.shape:
            raise ModelError(f"{what}: {h.size} values on a grid of {f.size} points")
        if not np.all(np.isfinite(h)):
            raise ModelError(f"{what}: a value is not finite")
        out.append(h)
    return f, out


def _band(f, f1, f2, least, what):
    sel = (f >= f1) & (f <= f2)
    if sel.sum() < least:
        raise ModelError(f"{what}: {sel.sum()} points between {f1:.3g} and {f2:.3g} Hz, "
                         f"at least {least} needed")
    return sel


def value_at(f, h, fq):
    """h at fq, interpolated in log frequency (real and imaginary parts apart)."""
    f, (h,) = _check(f, h)
    if not f[0] <= fq <= f[-1]:
        raise ModelError(f"{fq:.3g} Hz is outside the data ({f[0]:.3g} to {f[-1]:.3g} Hz)")
    lf = np.log(f)
    return complex(np.interp(np.log(fq), lf, h.real), np.interp(np.log(fq), lf, h.imag))


def unity_frequency(f, h):
    """The first frequency where |h| falls through 1, interpolated in log-log (ModelError if none)."""
    f, (h,) = _check(f, h)
    m = np.abs(h)
    for k in range(len(f) - 1):
        if m[k] >= 1.0 > m[k + 1]:
            t = np.log(m[k]) / (np.log(m[k]) - np.log(m[k + 1]))
            return float(np.exp(np.log(f[k]) + t * (np.log(f[k + 1]) - np.log(f[k]))))
    raise ModelError("|h| never falls through 1 in the data")


def first_order(f, h, f_max, least=5):
    """(a0, tp1) of h = a0 / (1 + s tp1), by least squares on 1/h = 1/a0 + s tp1/a0 over f <= f_max."""
    f, (h,) = _check(f, h)
    sel = _band(f, 0, f_max, least, "first-order fit")
    y = 1.0 / h[sel]
    w = 2 * np.pi * f[sel]
    inv_a0 = float(np.mean(y.real))
    k = float(np.sum(y.imag * w) / np.sum(w * w))
    if inv_a0 <= 0 or k <= 0:
        raise ModelError("first-order fit: the low-frequency gain or its pole is not positive "
                         f"(1/a0 = {inv_a0:.3g}, tp1/a0 = {k:.3g})")
    return 1.0 / inv_a0, k / inv_a0


def rational(f, h, nb, na, b0=None, f_norm=1e6, iterations=40):
    """Fit h(s) = (b0 + b1 s + ... + b_nb s^nb) / (1 + a1 s + ... + a_na s^na) on the points given,
    by Sanathanan-Koerner iteration (linear least squares weighted by the last denominator), in
    s / (2 pi f_norm) for conditioning. b0 fixed where given. Returns (b, a) in seconds: b[0] = b0,
    a[0] = 1."""
    f, (h,) = _check(f, h, what="rational fit")
    if len(f) < 2 * (nb + na + 1):
        raise ModelError(f"rational fit: {len(f)} points for {nb + na + 1} coefficients")
    sn = 1j * f / f_norm
    wt = np.ones(len(f))
    free_b0 = b0 is None
    for _ in range(iterations):
        cols = ([np.ones(len(f))] if free_b0 else []) + [sn ** k for k in range(1, nb + 1)] \
            + [-h * sn ** k for k in range(1, na + 1)]
        m = np.array(cols).T * wt[:, None]
        rhs = (h if free_b0 else h - b0) * wt
        mm = np.vstack([m.real, m.imag])
        rr = np.concatenate([rhs.real, rhs.imag])
        x, *_ = np.linalg.lstsq(mm, rr, rcond=None)
        if not np.all(np.isfinite(x)):
            raise ModelError("rational fit: the least-squares solution is not finite")
        bn = np.concatenate([[x[0]] if free_b0 else [b0], x[int(free_b0):int(free_b0) + nb]])
        an = np.concatenate([[1.0], x[int(free_b0) + nb:]])
        den = np.polyval(an[::-1], sn)
        wt = 1.0 / np.abs(den)
    scale = 2 * np.pi * f_norm
    b = np.array([bn[k] / scale ** k for k in range(nb + 1)])
    a = np.array([an[k] / scale ** k for k in range(na + 1)])
    return b, a


def evaluate(b, a, f):
    """(sum b_k s^k) / (sum a_k s^k) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return np.polyval(np.asarray(b)[::-1], s) / np.polyval(np.asarray(a)[::-1], s)


def stable(a):
    """True where every root of sum a_k s^k lies in the left half-plane."""
    roots = np.roots(np.asarray(a, dtype=float)[::-1])
    return bool(np.all(roots.real < 0))


def fit_error(f, h, model):
    """Largest magnitude error (dB) and phase error (degrees) of model against h."""
    r = np.asarray(model) / np.asarray(h)
    return float(np.max(np.abs(20 * np.log10(np.abs(r))))), float(np.max(np.abs(np.degrees(np.angle(r)))))


@dataclass
class Point:
    """susmon_amp's parameters at one operating point (names as in model/susmon_amp.va)."""
    vo: float      # output level (V)
    a0: float      # DC gain (V/V)
    tp1: float     # dominant pole (s)
    tp: float      # pole pair, s coefficient (s)
    tp2: float     # pole pair, s^2 coefficient (s^2)
    tz: float      # zero pair, s coefficient (s)
    tz2: float     # zero pair, s^2 coefficient (s^2)
    vos: float     # input offset, V(INN) - V(INP) at this point (V)
    rout: float    # output resistance (Ohm)
    gsin: float    # supply, input-referred gain (V/V)
    gs: float      # supply, direct path's gain (V/V)
    tsz: float     # supply, its zero (s)
    tsp: float     # supply, its pole (s)
    cin: float     # input capacitance (F)
    idd: float     # quiescent supply current, less the output's (A)
    fit_db: float  # largest error of the open-loop fit in its band (dB)
    fit_deg: float  # and of its phase (degrees)
    supply_fit_db: float  # largest error of the supply path's fit in its band (dB)


@dataclass
class Block:
    """One operating point's block simulations, on one frequency grid.

    gain: V(OUT) / (V(REF) - V(IN)), loop closed at DC only, CM on OUT, the bench's load on OUT.
    supply: V(OUT) / V(AVDD) in the same circuit with the AC on AVDD.
    z_out: V(OUT) for 1 A into OUT, inputs held, the load still on OUT.
    y_in: the current into IN over V(IN), with the gain run's stimulus, photodiode included.
    """
    f: np.ndarray
    gain: np.ndarray
    supply: np.ndarray
    z_out: np.ndarray
    y_in: np.ndarray
    vo: float           # V(OUT) at the operating point
    vos: float          # V(INA) - V(REF) at the operating point (INA: the model's INN in the loop)
    c_load: float       # the load on OUT in these runs (F and Ohm)
    r_load: float
    c_pd: float         # the photodiode's capacitance on IN (F)
    idd: float          # the core's supply current less the current it sources at OUT (A)


# Bands, relative to the open-loop unity-gain frequency fu: the dominant pole is fitted where the rest
# of the response is flat (below fu/1e4), the pole and zero pairs up to ten times fu, the supply's
# direct path from fu/300 up to ten times fu; the output resistance is read at 1 MHz (where the outer
# Miller loop holds the output, and near the closed loop's bandwidth), the input capacitance between
# fu/300 and fu/3.
LOW, HIGH, SUPPLY_LOW, ROUT_AT = 1e-4, 10.0, 1.0 / 300, 1e6


def fit_point(b: Block) -> Point:
    f, (gain, supply, z_out, y_in) = _check(b.f, b.gain, b.supply, b.z_out, b.y_in, what="block")
    s = 2j * np.pi * f
    y_load = 1.0 / b.r_load + s * b.c_load
    zo = 1.0 / (1.0 / z_out - y_load)
    rout = abs(value_at(f, zo, ROUT_AT))
    # the response of the model's internal voltage: what drives rout into the bench's load
    a_u = gain * (1 + rout * y_load)
    hs_u = supply * (1 + rout * y_load)
    fu = unity_frequency(f, a_u)
    a0, tp1 = first_order(f, a_u, LOW * fu)
    rest = a_u * (1 + s * tp1) / a0
    sel = _band(f, LOW * fu * 10, HIGH * fu, 12, "pole and zero pairs")
    bz, ap = rational(f[sel], rest[sel], 2, 2, b0=1.0)
    if not stable(ap) or ap[2] <= 0:
        raise ModelError(f"the pole pair's fit is not stable (1 + {ap[1]:.3g} s + {ap[2]:.3g} s^2)")
    a_fit = a0 / (1 + s * tp1) * evaluate(bz, ap, f)
    fit_db, fit_deg = fit_error(f[sel], a_u[sel], a_fit[sel])
    low = _band(f, 0, LOW * fu, 5, "input-referred supply gain")
    gsin = float(np.mean((hs_u[low] / a_u[low]).real))
    direct = hs_u - gsin * a_u
    sel_s = _band(f, SUPPLY_LOW * fu, HIGH * fu, 8, "supply path")
    bs, as_ = rational(f[sel_s], direct[sel_s], 1, 1)
    if as_[1] <= 0:
        raise ModelError(f"the supply path's pole is not in the left half-plane (tsp = {as_[1]:.3g} s)")
    supply_fit_db, _ = fit_error(f[sel_s], direct[sel_s], evaluate(bs, as_, f[sel_s]))
    sel_c = _band(f, SUPPLY_LOW * fu, fu / 3, 5, "input capacitance")
    cin = float(np.median(y_in[sel_c].imag / (2 * np.pi * f[sel_c]))) - b.c_pd
    if cin < 0:
        raise ModelError(f"input capacitance {cin:.3g} F is negative")
    return Point(vo=b.vo, a0=a0, tp1=tp1, tp=float(ap[1]), tp2=float(ap[2]), tz=float(bz[1]),
                 tz2=float(bz[2]), vos=b.vos, rout=rout, gsin=gsin, gs=float(bs[0]),
                 tsz=float(bs[1] / bs[0]), tsp=float(as_[1]), cin=cin, idd=b.idd, fit_db=fit_db,
                 fit_deg=fit_deg, supply_fit_db=supply_fit_db)


# the parameters that move with the operating point, by their names in the model (suffix _0, _20, _40)
MOVING = ("vo", "a0", "tp1", "tp", "tp2", "tz", "tz2", "vos", "rout", "gsin", "gs", "tsz", "tsp", "idd")
SUFFIX = ("0", "20", "40")


def model_parameters(points, vdd0, vlo, vhi, rbias):
    """The .model card's parameters from the three operating points (Iph = 0, 20, 40 uA, in order)."""
    if len(points) != 3:
        raise ModelError(f"{len(points)} operating points, three needed (0, 20 and 40 uA)")
    vos = [p.vo for p in points]
    if not vos[0] < vos[1] < vos[2]:
        raise ModelError(f"the output levels {vos} do not rise with the photocurrent")
    if not (vlo < min(vos) and max(vos) < vhi):
        raise ModelError(f"the swing {vlo:.3f} to {vhi:.3f} V does not hold the output levels {vos}")
    par = {}
    for name in MOVING:
        for sfx, p in zip(SUFFIX, points):
            par[f"{name}_{sfx}"] = getattr(p, name)
    par["cin"] = float(np.mean([p.cin for p in points]))
    par.update(vdd0=vdd0, vlo=vlo, vhi=vhi, rbias=rbias)
    return par


def model_card(name, par):
    """A .model line for ngspice (continued lines, one parameter each)."""
    return "\n".join([f".model {name} susmon_amp"] + [f"+ {k}={v:.9g}" for k, v in par.items()])


def bandwidth_3db(f, h, f_ref):
    """The first frequency above f_ref where |h| falls below |h(f_ref)| / sqrt 2 (log interpolation)."""
    f, (h,) = _check(f, h, what="bandwidth")
    ref = abs(value_at(f, h, f_ref))
    level = ref / np.sqrt(2)
    m = np.abs(h)
    for k in range(int(np.searchsorted(f, f_ref)), len(f) - 1):
        if m[k] >= level > m[k + 1]:
            t = (np.log(m[k]) - np.log(level)) / (np.log(m[k]) - np.log(m[k + 1]))
            return float(np.exp(np.log(f[k]) + t * (np.log(f[k + 1]) - np.log(f[k]))))
    raise ModelError(f"|h| never falls 3 dB below its value at {f_ref:.3g} Hz in the data")


def rejection_db(f, vout, vdd, fq):
    """-20 log10 |V(OUT) / V(AVDD)| at fq."""
    return float(-20 * np.log10(abs(value_at(f, vout, fq)) / abs(value_at(f, vdd, fq))))


def worst(values):
    """The value of largest magnitude (its sign kept); ModelError on an empty or non-finite list."""
    v = [float(x) for x in values]
    if not v or not all(np.isfinite(v)):
        raise ModelError(f"no finite values to pick the worst of: {v}")
    return max(v, key=abs)


def point_fields():
    return [x.name for x in fields(Point)]

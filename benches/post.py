"""Figures of the Susmon benches from the vectors their decks write.

    python benches/post.py BENCH [--dir DIR]

Each deck benches/BENCH.sp writes BENCH.dat with ngspice `wrdata` into the folder it runs in; this
script reads it from DIR (default: $SIGNOFF_DIR), prints one `name = number` line a figure, and exits
non-zero when the file is missing, empty, garbled or too short, or the measurement cannot be made.
Lines without '=' are remarks for the reader. The measurements are in measure.py.
"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import measure as m  # noqa: E402

REF = 0.35          # V, the bench reference
R_NOMINAL = 20e3    # Ohm, the nominal transimpedance of range 1
PSRR_HF_BAND = (1e6, 200e6)   # Hz, the band of worst_db (the project's row psrr_hf)
# The two ranges: nominal Rf, the slope's span and the full sweep.
RANGES = {
    1: {"rf": 20e3, "span": (5e-6, 35e-6), "full": (0.0, 40e-6)},
    2: {"rf": 100e3, "span": (1e-6, 7e-6), "full": (0.0, 8e-6)},
}


def _complex(d, stem):
    return d[stem + "_re"] + 1j * d[stem + "_im"]


def transfer(folder):
    d = m.read_wrdata(folder / "transfer.dat",
                      ["iph", "vout", "vfb", "vx1", "vx2", "ifb", "vf1", "vf2"], min_rows=21)
    rng = m.selected_range(d["vf1"], d["vf2"])
    r = RANGES[rng]
    foot = d["vx1"] if rng == 1 else d["vx2"]
    fig = m.transfer_figures(d["iph"], d["vout"], d["vfb"], foot, d["ifb"], ref=REF,
                             r_nominal=r["rf"], span=r["span"], full=r["full"])
    return list(fig.items()), [f"transfer: range {rng}, Rf measured from FB to X{rng}"]


def settle(folder):
    d = m.read_wrdata(folder / "settle.dat", ["time", "iph", "vout"], min_rows=500)
    return list(m.settle_figures(d["time"], d["iph"], d["vout"]).items()), []


def _margins(f, t_loop, prefix, what, notes):
    """The figures of one probe, each named with prefix; a gain margin with no phase crossing of an
    odd multiple of 180 deg on its side of the crossover is a remark, not a number."""
    fig = m.loop_margins(f, t_loop)
    figs = [(prefix + "pm_deg", fig["pm_deg"]), (prefix + "ugf_mhz", fig["ugf_mhz"])]
    for key, side in (("gm_upper_db", "above"), ("gm_lower_db", "below")):
        if fig[key] is None:
            notes.append(f"loop: {what}: the phase crosses no odd multiple of 180 deg (-180, +180, "
                         f"...) {side} the crossover ({fig['ugf_mhz']:.4g} MHz) within the sweep "
                         f"({f[0]:.3g} to {f[-1]:.3g} Hz); {prefix}{key} is not printed")
        else:
            figs.append((prefix + key, fig[key]))
    return figs


def loop(folder):
    stems = ["va1", "vb1", "ix2", "ova1", "ovb1", "oix2"]
    names = ["frequency"] + [s + part for s in stems for part in ("_re", "_im")]
    d = m.read_wrdata(folder / "loop.dat", names, min_rows=50)
    f = d["frequency"]
    notes = []
    # probe 1 (OUT | CM, FB): every loop through the output; probe 2 (OUT, CM | FB): the outer loop
    t1 = m.tian_loop_gain(_complex(d, "va1"), _complex(d, "vb1"), _complex(d, "ix2"))
    t2 = m.tian_loop_gain(_complex(d, "ova1"), _complex(d, "ovb1"), _complex(d, "oix2"))
    figs = _margins(f, t1, "", "probe 1 (OUT to CM and FB)", notes)
    figs += _margins(f, t2, "outer_", "probe 2 (OUT and CM to FB)", notes)
    return figs, notes


def _supply_sweep(path):
    """Frequency, V(out) and V(avdd) of a supply-path .ac sweep (wrdata of both complex vectors)."""
    d = m.read_wrdata(path, ["frequency", "vout_re", "vout_im", "vdd_re", "vdd_im"], min_rows=20)
    return d["frequency"], _complex(d, "vout"), _complex(d, "vdd")


def psrr(folder):
    f, vo, vd = _supply_sweep(folder / "psrr.dat")
    worst_db, worst_hz = m.least_rejection(f, vo, vd, *PSRR_HF_BAND)
    return [("at_10k_db", m.rejection_db(f, vo, vd, 1e4)),
            ("at_1m_db", m.rejection_db(f, vo, vd, 1e6)),
            ("worst_db", worst_db), ("worst_mhz", worst_hz / 1e6)], []


def olpsrr(folder):
    f, vo, vd = _supply_sweep(folder / "olpsrr.dat")
    return [("gain_10k_db", m.gain_db_at(f, vo, vd, 1e4)),
            ("gain_1m_db", m.gain_db_at(f, vo, vd, 1e6))], []


def offset(folder):
    d = m.read_wrdata(folder / "offset.dat", ["vout"], min_rows=1)
    return [("out_mv", 1e3 * (float(d["vout"][-1]) - REF))], []


def supply(folder):
    d = m.read_wrdata(folder / "supply.dat", ["time", "idd"], min_rows=100)
    t = d["time"]
    if t[-1] < 10e-6:
        raise m.MeasureError(f"the record ends at {t[-1]:g} s; at least 10 us are needed")
    idd = m.mean_over(t, d["idd"], t[-1] - 5e-6, t[-1])
    return [("idd_ua", 1e6 * idd)], []


NOISE_BAND = (1e3, 2e6)     # Hz, the band of in_rms_na (the row noise)


def noise(folder):
    path = folder / "noise.dat"
    totals = m.device_totals(m.wrdata_names(path))
    # the devices by role, classed by their nets in the netlist that the run simulated (signoff
    # writes it into the run's folder)
    devices = m.netlist_devices(folder / "run.sp")
    role_of = m.device_roles(devices)
    rf_names = [n for n in totals if role_of.get(m.vector_device(n, devices)) == "rf"]
    d = m.read_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"] + totals, min_rows=20)
    f = d["frequency"]
    figs = [("in_rms_na", 1e9 * m.integrate_density(f, d["inoise_spectrum"], *NOISE_BAND))]
    notes = []
    if rf_names:
        rf = m.share_density(f, [d[n] for n in rf_names], d["onoise_spectrum"],
                             d["inoise_spectrum"], 1e4)
        figs.append(("rf_noise_pa", 1e12 * rf))
    else:
        notes.append("noise: no noise vector of the feedback resistors (role rf) in the output; "
                     "rf_noise_pa is not printed")
    # each role's share of the output noise power over the row's band
    out = {n: d[n] for n in totals}
    shares, by_device = m.noise_by_role(f, out, d["onoise_spectrum"], devices, role_of, NOISE_BAND)
    # the same referred to the input (each density over the gain onoise/inoise), as the row counts
    gain = d["onoise_spectrum"] / d["inoise_spectrum"]
    shares_in, _ = m.noise_by_role(f, {n: v / gain for n, v in out.items()}, d["inoise_spectrum"],
                                   devices, role_of, NOISE_BAND)
    figs += [(f"noise_share_{role}_pct", pct) for role, pct in shares.items()]
    notes += _noise_table(shares, shares_in, by_device, devices, role_of)
    return figs, notes


def _noise_table(shares, shares_in, by_device, devices, role_of, top=5):
    """The remark lines of the noise bench's table by role: each role's share of the output noise
    power and of the input-referred, its devices' count, and its largest devices (by the output's)
    with their nets (in the extraction, Magic's names say nothing alone)."""
    what = {name: text for name, text, _ in m.NOISE_ROLES}
    what[m.DUMMY[0]] = m.DUMMY[1]
    lines = [f"noise: each role's share of the noise power from {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} "
             "Hz at the output (the figures noise_share_ROLE_pct) and referred to the input; each "
             "role's largest devices at the output",
             "noise: role        out %    in %"]
    for role, pct in shares.items():
        mine = sorted((p for p in by_device if role_of[p] == role), key=lambda p: -by_device[p])
        count = f"{len(mine)} device" + ("s" if len(mine) != 1 else "")
        lines.append(f"noise: {role:9s} {pct:7.2f} {shares_in[role]:7.2f}  {what[role]}; {count}")
        for p in mine[:top if role != m.DUMMY[0] else 0]:
            dev = devices[p]
            nets = ", ".join(f"{t} {n}" for t, n in dev["terms"].items())
            lines.append(f"noise:           {by_device[p]:7.2f}          {dev['label']} ({nets})")
    return lines


def gain(folder):
    names = ["frequency", "vout_re", "vout_im", "vin_re", "vin_im"]
    d = m.read_wrdata(folder / "gain.dat", names, min_rows=10)
    return [("dc_db", m.dc_gain_db(d["frequency"], _complex(d, "vout"), _complex(d, "vin")))], []


def _start_target(d, k=-1, rng=1):
    """The settled output at sample k (default: the record's end) in range rng, 0.35 V + Iph x Rf,
    and a remark on how it was had.

    Rf in the same circuit: (V(FB) - V(Xk)) / I(FB) at that sample, through the 0 V sense source from
    OUT to FB, Xk the foot of range k's resistor (vx1 or vx2; not IN: the force switch between Xk and
    IN is no part of the transimpedance). Below 10 nA of photocurrent, Iph x Rf is under 1 mV for Rf
    up to 100 kOhm, and the target is REF alone.
    """
    iph = float(d["iph"][k])
    if abs(iph) > 10e-9:
        rf = float((d["vfb"][k] - d[f"vx{rng}"][k]) / d["ifb"][k])
        if not rf > 0:
            raise m.MeasureError(f"the feedback resistor of range {rng} measures {rf:g} Ohm")
        return REF + iph * rf, f"Iph {1e6 * iph:.3f} uA, Rf {rf / 1e3:.4f} kOhm as measured"
    return REF, f"Iph {1e6 * iph:.3f} uA: Rf is not needed and not measured"


def startup(folder):
    d = m.read_wrdata(folder / "startup.dat",
                      ["time", "iph", "vout", "vfb", "vx1", "ifb", "vibias", "vavdd"], min_rows=200)
    t = d["time"]
    if t[-1] < 50e-6:
        raise m.MeasureError(f"the record ends at {t[-1]:g} s; at least 50 us are needed")
    target, note = _start_target(d)
    figs = [("settle_us", 1e6 * m.startup_settle(t, d["vout"], target, tol=8e-3))]
    figs += list(m.bias_pin_figures(t, d["vibias"], d["vavdd"]).items())
    notes = [f"startup: target {target:.4f} V ({note})"]
    return figs, notes


def rangestep(folder):
    names = ["time", "vout", "vf1", "vs1", "vf2", "vs2", "vvalid", "vack", "vvccd", "tstop",
             "iph", "vfb", "vx1", "vx2", "ifb"]
    d = m.read_wrdata(folder / "rangestep.dat", names, min_rows=500)
    used = []

    def target(k, rng):
        v, how = _start_target(d, k, rng)
        line = (f"range {rng} at {1e6 * d['time'][k]:.4f} us: target {v:.4f} V, "
                f"OUT {d['vout'][k]:.4f} V ({how})")
        if line not in used:        # the end of 1 -> 2 is also 2 -> 1's old level
            used.append(line)
        return v

    fig = m.rangestep_figures(d["time"], d["vout"], d["vf1"], d["vs1"], d["vf2"], d["vs2"],
                              d["vvalid"], d["vvccd"], d["tstop"], target)
    notes = ["rangestep: valid_early_us is the worse change's valid_early_12_us or valid_early_21_us, "
             "or 0 where valid rose after OUT had settled in both (valid_margin_us: by how much)",
             "rangestep: each level read within 8 mV of 0.35 V + Iph x Rf of its range (Rf measured "
             "from FB to its foot there), each new level flat within its band over its change's "
             "last 1 us"]
    notes += [f"rangestep: {u}" for u in used]
    return list(fig.items()), notes


def ctrlstart(folder):
    names = ["time", "iph", "vout", "vfb", "vx1", "ifb", "vrdy", "vvalid", "vclk", "vvccd", "tstop"]
    d = m.read_wrdata(folder / "ctrlstart.dat", names, min_rows=500)
    target, note = _start_target(d)
    fig = m.ctrlstart_figures(d["time"], d["vout"], target, d["vrdy"], d["vvalid"], d["vclk"],
                              d["vvccd"], d["tstop"])
    return list(fig.items()), [f"ctrlstart: target {target:.4f} V ({note})"]


def poweron(folder):
    d = m.read_wrdata(folder / "poweron.dat",
                      ["time", "iph", "vout", "vfb", "vx1", "ifb", "vsupply"], min_rows=200)
    t = d["time"]
    t_on = m.ramp_end(t, d["vsupply"])
    if t[-1] < t_on + 40e-6:
        raise m.MeasureError(f"the record ends {1e6 * (t[-1] - t_on):g} us after the AVDD ramp's "
                             "end; at least 40 us are needed")
    target, note = _start_target(d)
    figs = [("settle_us", 1e6 * m.startup_settle(t, d["vout"], target, tol=8e-3, t_from=t_on))]
    notes = [f"poweron: AVDD ramp ends at {1e6 * t_on:.4f} us; target {target:.4f} V ({note})"]
    return figs, notes


def tail(folder):
    d = m.read_wrdata(folder / "tail.dat", ["vdd_dut", "vtail"], min_rows=1)
    return [("tail_vsd_mv", 1e3 * float(d["vdd_dut"][-1] - d["vtail"][-1]))], []


def ceiling(folder):
    d = m.read_wrdata(folder / "ceiling.dat", ["vdd_dut", "vout"], min_rows=1)
    return [("out_vsd_mv", 1e3 * float(d["vdd_dut"][-1] - d["vout"][-1]))], []


BENCHES = {
    "transfer": transfer, "settle": settle, "loop": loop, "psrr": psrr, "offset": offset,
    "supply": supply, "noise": noise, "gain": gain, "startup": startup, "poweron": poweron,
    "tail": tail, "ceiling": ceiling, "olpsrr": olpsrr, "rangestep": rangestep, "ctrlstart": ctrlstart,
}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--dir", help="folder holding BENCH.dat (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{args.bench}: no folder given (--dir) and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figs, notes = BENCHES[args.bench](Path(folder))
    except m.MeasureError as exc:
        print(f"{args.bench}: cannot measure: {exc}", file=sys.stderr)
        return 1
    for name, value in figs:
        if not np.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for note in notes:
        print(note)
    for name, value in figs:
        print(f"{name} = {value:.6f}")
    return 0


# ----------------------------------------------------------------------------------------------------
# The second range's leaves: design benches, no rows.
# ----------------------------------------------------------------------------------------------------

def _crossing(t, y, level, rising, t_from, t_to):
    """First time in [t_from, t_to] at which y crosses level upward (rising) or downward, linearly
    interpolated between the samples; MeasureError if it does not cross there."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    k = np.nonzero((t >= t_from) & (t <= t_to))[0]
    if len(k) < 2:
        raise m.MeasureError(f"no samples between {t_from:g} and {t_to:g} s")
    a, b = y[k[:-1]], y[k[1:]]
    hit = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if not len(hit):
        raise m.MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V "
                             f"between {t_from:g} and {t_to:g} s")
    i = k[hit[0]]
    return float(t[i] + (t[i + 1] - t[i]) * (-y[i]) / (y[i + 1] - y[i]))


# driver.sp: A low to 2 us, high from 2 to 4 us, low again to the end (5 us).
DRIVER_RISE, DRIVER_FALL, DRIVER_END = 2e-6, 4e-6, 5e-6


def driver(folder):
    d = m.read_wrdata(folder / "driver.dat", ["time", "idd", "ia", "va", "vy", "vdd_dut", "vccd_dut"],
                      min_rows=100)
    t = d["time"]
    if t[-1] < DRIVER_END * 0.999:
        raise m.MeasureError(f"the record ends at {t[-1]:g} s; {DRIVER_END:g} s are needed")
    vdd, vccd = float(d["vdd_dut"][0]), float(d["vccd_dut"][0])
    lo = (DRIVER_RISE - 0.5e-6, DRIVER_RISE)
    hi = (DRIVER_FALL - 0.5e-6, DRIVER_FALL)
    a_up = _crossing(t, d["va"], vccd / 2, True, DRIVER_RISE - 1e-9, DRIVER_FALL)
    a_dn = _crossing(t, d["va"], vccd / 2, False, DRIVER_FALL - 1e-9, DRIVER_END)
    y_up = _crossing(t, d["vy"], vdd / 2, True, a_up, DRIVER_FALL)
    y_dn = _crossing(t, d["vy"], vdd / 2, False, a_dn, DRIVER_END)
    y10r = _crossing(t, d["vy"], 0.1 * vdd, True, a_up - 1e-9, DRIVER_FALL)
    y90r = _crossing(t, d["vy"], 0.9 * vdd, True, y10r, DRIVER_FALL)
    y90f = _crossing(t, d["vy"], 0.9 * vdd, False, a_dn - 1e-9, DRIVER_END)
    y10f = _crossing(t, d["vy"], 0.1 * vdd, False, y90f, DRIVER_END)
    # The charge into A over its rising edge (the buffer's output current through the sense source),
    # from 1 ns before the edge to 20 ns after it, where A has settled.
    k = (t >= DRIVER_RISE - 1e-9) & (t <= DRIVER_RISE + 20e-9)
    if np.count_nonzero(k) < 10:
        raise m.MeasureError("too few samples over A's rising edge")
    ia, tk = d["ia"][k], t[k]
    q_a = float(np.sum(0.5 * (ia[1:] + ia[:-1]) * np.diff(tk)))
    figs = [
        ("idd_low_pa", 1e12 * m.mean_over(t, d["idd"], *lo)),
        ("idd_high_pa", 1e12 * m.mean_over(t, d["idd"], *hi)),
        ("tpd_rise_ns", 1e9 * (y_up - a_up)),
        ("tpd_fall_ns", 1e9 * (y_dn - a_dn)),
        ("y_rise_ns", 1e9 * (y90r - y10r)),
        ("y_fall_ns", 1e9 * (y10f - y90f)),
        ("y_low_mv", 1e3 * abs(m.value_at(t, d["vy"], lo[1]))),
        ("y_high_drop_mv", 1e3 * (vdd - m.value_at(t, d["vy"], hi[1]))),
        ("cin_a_ff", 1e15 * q_a / vccd),
    ]
    return figs, [f"driver: AVDD {vdd:.3f} V, VCCD {vccd:.3f} V"]


# ready.sp: the phases of its one transient (s).
READY_NOBIAS_END = 20e-6          # AVDD ramped at 0 (1 us) with no bias current, held
READY_UP = (20e-6, 120e-6)        # the bias current ramps from 0 to 10 uA
READY_HOLD_END = 140e-6           # full bias held
READY_DOWN = (140e-6, 240e-6)     # the bias current ramps from 10 uA to 0
READY_RAMP = 260e-6               # AVDD, off from 250 us, ramps again with the full bias (1 us)
READY_END = 280e-6


def ready(folder):
    d = m.read_wrdata(folder / "ready.dat", ["time", "ib", "vdd_dut", "vrdy", "idd"], min_rows=200)
    t = d["time"]
    if t[-1] < READY_END * 0.999:
        raise m.MeasureError(f"the record ends at {t[-1]:g} s; {READY_END:g} s are needed")
    vdd = float(m.value_at(t, d["vdd_dut"], READY_NOBIAS_END))
    half = vdd / 2
    k0 = t <= READY_NOBIAS_END
    t_on = _crossing(t, d["vrdy"], half, True, *READY_UP)
    t_off = _crossing(t, d["vrdy"], half, False, *READY_DOWN)
    # RDY must rise once and stay up through the hold, and stay down after it falls.
    up = (t > t_on) & (t < READY_DOWN[0])
    dn = (t > t_off) & (t < READY_DOWN[1])
    if np.any(d["vrdy"][up] < half) or np.any(d["vrdy"][dn] > half):
        raise m.MeasureError("RDY crosses AVDD/2 more than once on a bias ramp")
    t_ramp = _crossing(t, d["vrdy"], half, True, READY_RAMP, READY_END)
    figs = [
        ("rdy_nobias_max_mv", 1e3 * float(np.max(d["vrdy"][k0]))),
        ("idd_nobias_na", 1e9 * m.mean_over(t, d["idd"], READY_NOBIAS_END - 5e-6, READY_NOBIAS_END)),
        ("ib_on_ua", 1e6 * float(m.value_at(t, d["ib"], t_on))),
        ("rdy_bias_drop_mv", 1e3 * float(m.value_at(t, d["vdd_dut"], READY_HOLD_END)
                                          - m.value_at(t, d["vrdy"], READY_HOLD_END))),
        ("idd_bias_ua", 1e6 * m.mean_over(t, d["idd"], READY_HOLD_END - 5e-6, READY_HOLD_END)),
        ("ib_off_ua", 1e6 * float(m.value_at(t, d["ib"], t_off))),
        ("ramp_rdy_us", 1e6 * (t_ramp - READY_RAMP)),
        ("ramp_ib_ua", 1e6 * float(m.value_at(t, d["ib"], t_ramp))),
    ]
    return figs, [f"ready: AVDD {vdd:.3f} V"]


BENCHES.update({"driver": driver, "ready": ready})


if __name__ == "__main__":
    sys.exit(main())

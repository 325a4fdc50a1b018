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

REF = 0.35          # V, the bench reference (Susmon specification, section 2)
R_NOMINAL = 20e3    # Ohm, the nominal transimpedance (Susmon specification, section 1)
PSRR_HF_BAND = (1e6, 200e6)   # Hz, the band of worst_db (the project's row psrr_hf)
# The two ranges (Susmon architecture, section 11): nominal Rf, the slope's span and the full sweep.
RANGES = {
    1: {"rf": 20e3, "span": (5e-6, 35e-6), "full": (0.0, 40e-6), "step": (5e-6, 35e-6)},
    2: {"rf": 100e3, "span": (1e-6, 7e-6), "full": (0.0, 8e-6), "step": (1e-6, 7e-6)},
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


def noise(folder):
    path = folder / "noise.dat"
    header = m.wrdata_names(path)
    totals = m.device_totals(header)
    rf_names = [n for n in totals if m.in_path(n, "xfb")]
    if not rf_names:
        # the extraction is flat: the feedback resistor's units are found in the run's netlist
        units = m.feedback_units(folder / "cells.spice")
        rf_names = [n for n in totals if any(m.in_path(n, u) for u in units)]
    d = m.read_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum"] + rf_names,
                      min_rows=20)
    f = d["frequency"]
    figs = [("in_rms_na", 1e9 * m.integrate_density(f, d["inoise_spectrum"], 1e3, 2e6))]
    notes = []
    if rf_names:
        rf = m.share_density(f, [d[n] for n in rf_names], d["onoise_spectrum"],
                             d["inoise_spectrum"], 1e4)
        figs.append(("rf_noise_pa", 1e12 * rf))
    else:
        notes.append("noise: no noise vector of the feedback resistor (instance xfb, or its extracted "
                     "units) in the output; rf_noise_pa is not printed")
    return figs, notes


def gain(folder):
    names = ["frequency", "vout_re", "vout_im", "vin_re", "vin_im"]
    d = m.read_wrdata(folder / "gain.dat", names, min_rows=10)
    return [("dc_db", m.dc_gain_db(d["frequency"], _complex(d, "vout"), _complex(d, "vin")))], []


def _start_target(d):
    """The settled output of a start-up record, 0.35 V + Iph x Rf, and a remark on how it was had.

    Rf in the same circuit: (V(FB) - V(X1)) / I(FB) at the record's end, through the 0 V sense
    source from OUT to FB, X1 the foot of range 1's resistor (not IN: the force switch between X1
    and IN is no part of the transimpedance). Below 10 nA of photocurrent, Iph x Rf is under 0.3 mV for Rf up to
    30 kOhm, and the target is REF alone.
    """
    iph = float(d["iph"][-1])
    if abs(iph) > 10e-9:
        rf = float((d["vfb"][-1] - d["vx1"][-1]) / d["ifb"][-1])
        if not rf > 0:
            raise m.MeasureError(f"the feedback resistor measures {rf:g} Ohm at the record's end")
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
    d = m.read_wrdata(folder / "rangestep.dat", ["time", "vout", "vf1", "vs1", "vf2", "vs2"], min_rows=500)
    fig = m.rangestep_figures(d["time"], d["vout"], d["vf1"], d["vf2"])
    return list(fig.items()), []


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
    "tail": tail, "ceiling": ceiling, "olpsrr": olpsrr, "rangestep": rangestep,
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


if __name__ == "__main__":
    sys.exit(main())

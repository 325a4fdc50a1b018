"""Draws the datasheet's plots, doc/plot_*.png, from the run folders that `signoff sim` left.

    .venv/bin/python doc/plots.py RUN_LABEL [--corner tt] [--runs DIR]

RUN_LABEL names the run in each plot's footnote, e.g. "signoff sim at tt on the extracted core,
2026-12-25". The script runs no simulation. For each bench it reads the folder(s)

    DIR/susmon.sim.BENCH/spec/BENCH/CORNER          (a bench with no photocurrent rows)
    DIR/susmon.sim.BENCH/spec/BENCH/CORNER_iph_I    (one for each I of the bench's rows in signoff/)

that `signoff sim signoff/susmon.toml BENCH --corner CORNER` leaves (DIR: build/signoff). The plots
are of range 1 (20 kOhm, the benches' default range). The
photocurrents expected are those of the `at = {iph = [...]}` rows of signoff/susmon.toml and the
limits it includes that name no range; every one must have its folder. The rows of range 2
(`at = {range = ["2"], ...}`) run in folders of their own, which are not read. Each folder's
cells.spice says whether the run simulated the extracted layout or the schematic, and the footnote
says which.

Plots (benches read):
    plot_transfer.png        transfer   OUT against Iph, and its error against 0.35 V + Iph x Rf (range 1)
    plot_transimpedance.png  model      |V(OUT)/Iph| of the transistors and of the model, 0 and 40 uA
    plot_loop.png            loop       loop gain by the Tian probes, at each photocurrent
    plot_psrr.png            psrr       supply rejection, at each photocurrent, with the rows' limits
    plot_settle.png          settle     the 5 -> 35 -> 5 uA step and its settling error, 1% band
    plot_startup.png         startup    AVDD ramp and OUT, at each photocurrent
    plot_noise.png           noise      input-referred current noise density, 1 kHz to 2 MHz marked

The figures written on the plots (Rf, phase margins, rejections, settling times, noise) are those
that benches/post.py prints for the same folders; the arrays are read with the readers of
benches/measure.py, and the model bench's files with dpi.spice.read_wrdata. All data are loaded and
measured before any file is written: a missing folder or file, a garbled file or a measurement that
cannot be made stops the script with a message and exit status 1, and no plot is written.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure as m  # noqa: E402
import post  # noqa: E402
from dpi import DpiError  # noqa: E402
from dpi.spice import read_wrdata as read_ac  # noqa: E402
from model import ModelError  # noqa: E402
from model.bench import F_REF  # noqa: E402
from model.fit import bandwidth_3db  # noqa: E402

CONFIG = ROOT / "signoff" / "susmon.toml"
DOC = ROOT / "doc"
SIZE_IN, DPI = (6.0, 3.8), 100          # 600 x 380 px
NOISE_BAND = (1e3, 2e6)                  # Hz, as post.py integrates it (row noise)
STARTUP_TOL = 8e-3                       # V, as post.py judges start-up (row startup)
SETTLE_BAND = 0.01                       # of the step, measure.settle_figures' default
BOLTZMANN = 1.380649e-23
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red")


class PlotError(Exception):
    """Data that a plot needs are missing, garbled, or cannot be measured."""


# ----------------------------------------------------------------------------------------------------
# The run folders and what they say about themselves
# ----------------------------------------------------------------------------------------------------

@dataclass
class Run:
    """One run folder: its path, its photocurrent (None for a bench without iph rows), the netlist
    it simulated ('extracted layout' or 'schematic') and the conditions line of its deck."""
    folder: Path
    iph: str | None
    netlist: str
    conditions: str

    @property
    def iph_ua(self) -> str:
        return "" if self.iph is None else f"{_amps(self.iph) * 1e6:g} uA"


def _amps(text: str) -> float:
    """'0', '20u', '40u' in amperes."""
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*([munp]?)\s*", text, re.I)
    if not match:
        raise PlotError(f"photocurrent {text!r} in {CONFIG.name} is not understood")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match[2].lower()]
    return float(match[1]) * scale


def spec_rows(config: Path = CONFIG) -> list[dict]:
    """The [[spec]] rows of the configuration and of the limits file it includes."""
    if not config.is_file():
        raise PlotError(f"{config}: the sign-off configuration is missing")
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        inc = ROOT / data["include"]
        if not inc.is_file():
            raise PlotError(f"{inc}: included by {config.name}, is missing")
        rows = list(tomllib.loads(inc.read_text()).get("spec", [])) + rows
    return rows


def row(name: str, rows: list[dict]) -> dict:
    found = [r for r in rows if r.get("name") == name]
    if len(found) != 1:
        raise PlotError(f"row {name!r} is in the configuration {len(found)} times, not once")
    return found[0]


def photocurrents(bench: str, rows: list[dict]) -> list[str | None]:
    """The photocurrents at which the configuration's rows of range 1 run BENCH, in ascending order,
    or [None] when no such row has an `at` list. A row whose `at` names range 2 alone runs in folders
    that the plots do not read, and is passed over; one that names range 1 (a folder of its own, not
    the default one) or any key but iph and range is refused."""
    values: set[str] = set()
    for r in rows:
        if not str(r.get("figure", "")).startswith(bench + "."):
            continue
        at = r.get("at", {})
        if set(at) - {"iph", "range"}:
            raise PlotError(f"row {r.get('name')}: at = {at} has keys other than iph and range; "
                            "doc/plots.py knows only the iph folders")
        if "range" in at:
            ranges = at["range"] if isinstance(at["range"], list) else [at["range"]]
            if any(str(x) != "2" for x in ranges):
                raise PlotError(f"row {r.get('name')}: at = {at} names a range other than 2; "
                                "doc/plots.py draws range 1 from the default folders only")
            continue
        iph = at.get("iph")
        if iph is not None:
            values.update(str(v) for v in (iph if isinstance(iph, list) else [iph]))
    if not values:
        return [None]
    return sorted(values, key=_amps)


def netlist_kind(folder: Path) -> str:
    """'extracted layout' or 'schematic', from the header of the cells.spice that signoff wrote."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: missing, so the netlist the run simulated is unknown")
    with path.open(errors="replace") as fh:
        head = [next(fh, "") for _ in range(5)]
    for ln in head:
        match = re.fullmatch(r"\*\s*susmon_core(?:,\s*(.*?))?\s*", ln.rstrip("\n"))
        if match:
            if match[1] is None:
                return "schematic"
            if match[1].startswith("extracted"):
                return "extracted layout"
            raise PlotError(f"{path}: the header line {ln.strip()!r} is not understood")
    raise PlotError(f"{path}: no '* susmon_core' header line in its first lines")


def conditions(folder: Path) -> str:
    """'tt, 1.8 V, 27 C' from the first line of the run's deck (run.sp, or header.spice of a
    command bench, which holds the corner's name alone)."""
    for name, pattern in (("run.sp", r"\*\s*run at\s+(.+)"), ("header.spice", r"\*\s*(\S+)")):
        path = folder / name
        if path.is_file():
            with path.open(errors="replace") as fh:
                first = fh.readline().strip()
            match = re.fullmatch(pattern, first)
            if not match:
                raise PlotError(f"{path}: first line {first!r} is not understood")
            return match[1]
    raise PlotError(f"{folder}: neither run.sp nor header.spice, so the corner is unknown")


def find_runs(runs_dir: Path, bench: str, corner: str, rows: list[dict]) -> list[Run]:
    """The run folders of BENCH at CORNER, one for each photocurrent that the rows ask for."""
    base = runs_dir / f"susmon.sim.{bench}" / "spec" / bench
    out = []
    for iph in photocurrents(bench, rows):
        folder = base / (corner if iph is None else f"{corner}_iph_{iph}")
        if not folder.is_dir():
            raise PlotError(f"{folder}: run folder is missing (run `signoff sim {CONFIG.relative_to(ROOT)} "
                            f"{bench} --corner {corner} --samples 0` first)")
        if iph is not None:
            deck = folder / "run.sp"
            if not deck.is_file() or f".param iph={iph}" not in deck.read_text(errors="replace").splitlines():
                raise PlotError(f"{deck}: missing, or does not set .param iph={iph} as its folder says")
        out.append(Run(folder, iph, netlist_kind(folder), conditions(folder)))
    return out


def figures(bench: str, folder: Path) -> dict:
    """The figures that benches/post.py prints for the folder, by name."""
    figs, _notes = post.BENCHES[bench](folder)
    return dict(figs)


def one_netlist(runs: list[Run]) -> str:
    kinds = {r.netlist for r in runs}
    if len(kinds) != 1:
        raise PlotError(f"the runs {[str(r.folder) for r in runs]} simulated different netlists: {kinds}")
    return kinds.pop()


# ----------------------------------------------------------------------------------------------------
# The data of each plot
# ----------------------------------------------------------------------------------------------------

@dataclass
class PlotData:
    """What one plot draws: curves by name, figures by name, and the words of its footnote."""
    name: str
    source: str                              # 'extracted layout; bench psrr, tt, 1.8 V, 27 C'
    curves: dict = field(default_factory=dict)
    figs: dict = field(default_factory=dict)


def _source(runs: list[Run], bench: str, kind: str | None = None) -> str:
    return f"{kind or one_netlist(runs)}; bench {bench}, {runs[0].conditions}"


def load_transfer(runs: list[Run]) -> PlotData:
    (run,) = runs
    d = m.read_wrdata(run.folder / "transfer.dat", ["iph", "vout", "vf1", "vf2"], min_rows=21)
    # the plot's axes and its 20 kOhm line are range 1's
    rng = m.selected_range(d["vf1"], d["vf2"])
    if rng != 1:
        raise PlotError(f"{run.folder / 'transfer.dat'}: the run is in range {rng}; the plot is of range 1")
    figs = figures("transfer", run.folder)
    return PlotData("transfer", _source(runs, "transfer"),
                    {"iph": d["iph"], "vout": d["vout"]}, figs)


def load_transimpedance(runs: list[Run], currents=("0u", "40u")) -> PlotData:
    (run,) = runs
    curves, figs = {}, {}
    for tag in currents:
        for kind in ("tr", "va"):
            path = run.folder / f"{kind}_{tag}_zt.dat"
            f, data = read_ac(path, ["v(out)"])
            zt = data["v(out)"]
            if not (np.all(np.isfinite(f)) and np.all(np.isfinite(zt))):
                raise PlotError(f"{path}: a value is not finite")
            curves[(kind, tag)] = (f, zt)
            figs[(kind, tag)] = bandwidth_3db(f, zt, F_REF)
    source = f"extracted layout (transistors), and the model susmon_amp fitted to it; bench model, {run.conditions}"
    if run.netlist != "extracted layout":
        source = source.replace("extracted layout", run.netlist)
    return PlotData("transimpedance", source, curves, figs)


LOOP_STEMS = ("va1", "vb1", "ix2", "ova1", "ovb1", "oix2")


def load_loop(runs: list[Run]) -> PlotData:
    names = ["frequency"] + [s + p for s in LOOP_STEMS for p in ("_re", "_im")]
    curves, figs = {}, {}
    for run in runs:
        d = m.read_wrdata(run.folder / "loop.dat", names, min_rows=50)

        def c(stem):
            return d[stem + "_re"] + 1j * d[stem + "_im"]

        t1 = m.tian_loop_gain(c("va1"), c("vb1"), c("ix2"))
        t2 = m.tian_loop_gain(c("ova1"), c("ovb1"), c("oix2"))
        curves[run.iph_ua] = (d["frequency"], t1, t2)
        figs[run.iph_ua] = figures("loop", run.folder)
    return PlotData("loop", _source(runs, "loop"), curves, figs)


def load_psrr(runs: list[Run], rows: list[dict]) -> PlotData:
    curves, figs = {}, {}
    for run in runs:
        d = m.read_wrdata(run.folder / "psrr.dat", ["frequency", "vout_re", "vout_im", "vdd_re", "vdd_im"],
                          min_rows=20)
        ratio = (d["vout_re"] + 1j * d["vout_im"]) / (d["vdd_re"] + 1j * d["vdd_im"])
        if np.any(ratio == 0):
            raise PlotError(f"{run.folder / 'psrr.dat'}: zero output, no rejection to draw")
        curves[run.iph_ua] = (d["frequency"], -20 * np.log10(np.abs(ratio)))
        figs[run.iph_ua] = figures("psrr", run.folder)
    limits = {"psrr_10k": (1e4, row("psrr_10k", rows)["min"]),
              "psrr_1m": (1e6, row("psrr_1m", rows)["min"]),
              "psrr_hf": (post.PSRR_HF_BAND, row("psrr_hf", rows)["min"])}
    out = PlotData("psrr", _source(runs, "psrr"), curves, figs)
    out.figs["limits"] = limits
    return out


def load_settle(runs: list[Run]) -> PlotData:
    (run,) = runs
    d = m.read_wrdata(run.folder / "settle.dat", ["time", "iph", "vout"], min_rows=500)
    t, iph, vout = d["time"], d["iph"], d["vout"]
    edges = m.edge_starts(t, iph)
    if [e for _, e in edges] != [1, -1]:
        raise PlotError(f"{run.folder / 'settle.dat'}: expected one rising then one falling edge, found {edges}")
    (t_rise, _), (t_fall, _) = edges
    # The settled levels as measure.settle_figures takes them: at the next edge's start, or the end.
    v_high = m.value_at(t, vout, t_fall)
    v_low0 = m.value_at(t, vout, t_rise)
    v_low1 = float(vout[-1])
    rise = (t >= t_rise) & (t <= t_fall)
    fall = t >= t_fall
    curves = {"t": t, "iph": iph, "vout": vout,
              "rise": (t[rise] - t_rise, 100 * (vout[rise] - v_high) / (v_high - v_low0)),
              "fall": (t[fall] - t_fall, 100 * (vout[fall] - v_low1) / (v_low1 - v_high))}
    figs = figures("settle", run.folder)
    figs["step_v"] = v_high - v_low0
    return PlotData("settle", _source(runs, "settle"), curves, figs)


def load_startup(runs: list[Run], rows: list[dict]) -> PlotData:
    curves, figs = {}, {}
    for run in runs:
        d = m.read_wrdata(run.folder / "startup.dat", ["time", "iph", "vout", "vfb", "vx1", "ifb", "vavdd"],
                          min_rows=200)
        fig = figures("startup", run.folder)
        # The target as post.startup takes it: REF + Iph x Rf at the record's end (REF below 10 nA), Rf
        # from FB to range 1's foot X1.
        iph = float(d["iph"][-1])
        rf = float((d["vfb"][-1] - d["vx1"][-1]) / d["ifb"][-1]) if abs(iph) > 10e-9 else 0.0
        target = post.REF + iph * rf
        again = 1e6 * m.startup_settle(d["time"], d["vout"], target, tol=STARTUP_TOL)
        if not math.isclose(again, fig["settle_us"], rel_tol=1e-5, abs_tol=1e-5):
            raise PlotError(f"{run.folder}: settling time {again:.6f} us against post.py's "
                            f"{fig['settle_us']:.6f} us: the target drawn is not the bench's")
        curves[run.iph_ua] = (d["time"], d["vout"], d["vavdd"])
        figs[run.iph_ua] = dict(fig, target=target)
    out = PlotData("startup", _source(runs, "startup"), curves, figs)
    limit = out.figs["limit_us"] = row("startup", rows)["max"]
    for t, _vout, _vavdd in curves.values():
        if 1e6 * t[-1] < limit + 2.0:
            raise PlotError(f"a start-up record ends at {1e6 * t[-1]:g} us, before {limit:g} us + 2 us "
                            "(the plot's span)")
    return out


def load_noise(runs: list[Run], rows: list[dict]) -> PlotData:
    (run,) = runs
    d = m.read_wrdata(run.folder / "noise.dat", ["frequency", "inoise_spectrum"], min_rows=20)
    figs = figures("noise", run.folder)
    temp = re.search(r"(-?[0-9.]+)\s*C\b", run.conditions)
    if not temp:
        raise PlotError(f"{run.folder / 'run.sp'}: no temperature in {run.conditions!r}")
    figs["temp_c"] = float(temp[1])
    figs["limit_na"] = row("noise", rows)["max"]
    return PlotData("noise", _source(runs, "noise"),
                    {"f": d["frequency"], "in": d["inoise_spectrum"]}, figs)


# ----------------------------------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------------------------------

plt.rcParams.update({
    "font.size": 7.5, "axes.titlesize": 8, "axes.labelsize": 7.5, "legend.fontsize": 6.5,
    "xtick.labelsize": 7, "ytick.labelsize": 7, "lines.linewidth": 1.1, "axes.grid": True,
    "grid.linewidth": 0.4, "grid.alpha": 0.5, "legend.framealpha": 0.85,
})


def _figure(nrows=1, ncols=1, **kw):
    fig, ax = plt.subplots(nrows, ncols, figsize=SIZE_IN, dpi=DPI, **kw)
    return fig, ax


def _finish(fig, data: PlotData, label: str, path: Path):
    """The footnote (the script, the run, the data's netlist), then the PNG, as a 128-colour palette
    image, which keeps a line plot of this size near 30 kB."""
    note = textwrap.wrap(f"Generated by doc/plots.py from the run: {label}. Data: {data.source}.", 135)
    fig.text(0.01, 0.008, "\n".join(note), fontsize=5.8, color="0.35", ha="left", va="bottom",
             linespacing=1.3)
    fig.tight_layout(rect=(0, 0.018 + 0.022 * len(note), 1, 1), pad=0.5)
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
    plt.close(fig)


def _log_freq(ax, lo, hi):
    ax.set_xscale("log")
    ax.set_xlim(lo, hi)
    ax.grid(True, which="major")
    ax.grid(True, which="minor", linewidth=0.25, alpha=0.3)


def draw_transfer(data: PlotData, label: str, path: Path):
    iph_ua, vout = 1e6 * data.curves["iph"], data.curves["vout"]
    rf = 1e3 * data.figs["rf_kohm"]
    fig, (a1, a2) = _figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [1.6, 1]})
    a1.plot(iph_ua, vout, color=COLOURS[0], label="V(OUT)")
    a1.plot(iph_ua, post.REF + 1e-6 * iph_ua * rf, color="k", lw=0.6, ls="--",
            label=f"0.35 V + Iph x Rf, Rf = {rf / 1e3:.4f} kOhm (measured)")
    a1.set_ylabel("V(OUT) (V)")
    a1.set_title(f"Transfer: slope error {data.figs['slope_error_pct']:.4f} % (5 to 35 uA)")
    a1.legend(loc="upper left")
    err_rf = 1e3 * (vout - (post.REF + 1e-6 * iph_ua * rf))
    err_nom = 1e3 * (vout - (post.REF + 1e-6 * iph_ua * post.R_NOMINAL))
    a2.plot(iph_ua, err_rf, color=COLOURS[0],
            label=f"against 0.35 V + Iph x Rf (worst {data.figs['rel_error_mv']:.3f} mV)")
    a2.plot(iph_ua, err_nom, color=COLOURS[1], ls="--",
            label=f"against 0.35 V + Iph x 20 kOhm (worst {data.figs['abs_error_mv']:.3f} mV)")
    a2.set_xlabel("Iph (uA)")
    a2.set_ylabel("error (mV)")
    a2.set_xlim(0, 40)
    a2.legend(loc="best", title="limit +-8 mV for both", title_fontsize=6.5)
    _finish(fig, data, label, path)


def draw_transimpedance(data: PlotData, label: str, path: Path):
    fig, ax = _figure()
    for k, tag in enumerate(sorted({t for _, t in data.curves}, key=lambda s: float(s[:-1]))):
        for kind, ls, who in (("tr", "-", "transistors"), ("va", "--", "model")):
            f, zt = data.curves[(kind, tag)]
            bw = data.figs[(kind, tag)]
            ax.plot(f, 20 * np.log10(np.abs(zt)), color=COLOURS[k], ls=ls,
                    label=f"{who}, Iph {tag[:-1]} uA: -3 dB at {bw / 1e6:.3f} MHz")
    _log_freq(ax, f[0], f[-1])
    ax.axhline(20 * math.log10(post.R_NOMINAL), color="0.4", lw=0.6, ls=":")
    ax.text(f[0] * 1.3, 20 * math.log10(post.R_NOMINAL) + 1, f"{post.R_NOMINAL / 1e3:g} kOhm = {20 * math.log10(post.R_NOMINAL):.1f} dB Ohm", fontsize=6.5, color="0.3")
    ax.set_ylim(20, 95)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|V(OUT) / Iph| (dB Ohm)")
    ax.set_title("Closed-loop transimpedance: transistors and behavioural model")
    ax.legend(loc="lower left")
    _finish(fig, data, label, path)


def draw_loop(data: PlotData, label: str, path: Path):
    fig, (a1, a2) = _figure(2, 1, sharex=True)
    for k, (iph, (f, t1, t2)) in enumerate(data.curves.items()):
        fg = data.figs[iph]
        c = COLOURS[k]
        a1.plot(f, 20 * np.log10(np.abs(t1)), color=c,
                label=f"{iph}: PM {fg['pm_deg']:.1f} deg at {fg['ugf_mhz']:.2f} MHz; "
                      f"outer {fg['outer_pm_deg']:.1f} deg at {fg['outer_ugf_mhz']:.2f} MHz")
        a1.plot(f, 20 * np.log10(np.abs(t2)), color=c, ls="--", lw=0.8)
        a2.plot(f, m.unwrapped_phase_deg(t1), color=c)
        a2.plot(f, m.unwrapped_phase_deg(t2), color=c, ls="--", lw=0.8)
        for pm, ugf in ((fg["pm_deg"], fg["ugf_mhz"]), (fg["outer_pm_deg"], fg["outer_ugf_mhz"])):
            a2.plot(1e6 * ugf, pm - 180, marker="o", ms=3, color=c)
    a1.axhline(0, color="k", lw=0.6)
    a1.set_ylabel("|T| (dB)")
    a1.set_ylim(-60, None)
    a1.set_title("Loop gain T at the output (Tian probe): solid OUT | CM+FB, dashed OUT+CM | FB (outer)")
    a1.legend(loc="lower left")
    a2.axhline(-180, color="k", lw=0.6)
    a2.axhline(-180 + 55, color="0.4", lw=0.6, ls=":")
    a2.text(1.5, -180 + 58, "55 deg margin (rows phase_margin, outer_phase_margin)", fontsize=6, color="0.3")
    a2.set_ylabel("phase of T (deg)")
    a2.set_ylim(-270, 30)
    a2.set_yticks([-270, -180, -90, 0])
    a2.set_xlabel("frequency (Hz)")
    _log_freq(a2, f[0], f[-1])
    _finish(fig, data, label, path)


def draw_psrr(data: PlotData, label: str, path: Path):
    fig, ax = _figure()
    lim = data.figs["limits"]
    for k, (iph, (f, rej)) in enumerate(data.curves.items()):
        fg = data.figs[iph]
        ax.plot(f, rej, color=COLOURS[k],
                label=f"{iph}: {fg['at_10k_db']:.1f} dB at 10 kHz, {fg['at_1m_db']:.1f} dB at 1 MHz, "
                      f"least {fg['worst_db']:.1f} dB at {fg['worst_mhz']:.0f} MHz")
    for key in ("psrr_10k", "psrr_1m"):
        fq, mn = lim[key]
        ax.plot([fq], [mn], marker="^", ms=6, color="k", ls="none")
        ax.text(fq / 1.4, mn, f"row {key}: at least {mn:g} dB", fontsize=6.5, ha="right", va="center")
    (f1, f2), mn = lim["psrr_hf"]
    ax.plot([f1, f2], [mn, mn], color="k", lw=0.8, ls=":")
    ax.text(f1 * 1.3, mn - 2, f"stretch row psrr_hf:\nat least {mn:g} dB, {f1 / 1e6:g} to {f2 / 1e6:g} MHz",
            fontsize=6.5, va="top")
    _log_freq(ax, 10, 1e9)
    ax.set_ylim(0, 110)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("-20 log10 |V(OUT) / V(AVDD)| (dB)")
    ax.set_title("Supply rejection, AVDD to OUT (1 V AC on the AVDD source, V(AVDD) at the pin)")
    ax.legend(loc="upper right")
    _finish(fig, data, label, path)


def draw_settle(data: PlotData, label: str, path: Path):
    c, fg = data.curves, data.figs
    fig, (a1, a2) = _figure(1, 2, gridspec_kw={"width_ratios": [1.25, 1]})
    a1.plot(1e6 * c["t"], c["vout"], color=COLOURS[0], label="V(OUT)")
    a1.set_xlabel("time (us)")
    a1.set_ylabel("V(OUT) (V)")
    a1.set_xlim(0, 1e6 * c["t"][-1])
    a1.set_title("Step 5 -> 35 -> 5 uA, 10 ns edges")
    b1 = a1.twinx()
    b1.plot(1e6 * c["t"], 1e6 * c["iph"], color="0.5", lw=0.7, label="Iph")
    b1.set_ylabel("Iph (uA)", color="0.4")
    b1.set_ylim(0, 60)
    b1.grid(False)
    a1.set_ylim(0.2, None)
    a1.legend(handles=a1.get_lines() + b1.get_lines(), loc="upper right")
    band = 100 * SETTLE_BAND
    a2.axhspan(-band, band, color="0.85", lw=0)
    for key, colour, what in (("rise", COLOURS[0], "rising"), ("fall", COLOURS[1], "falling")):
        t, err = c[key]
        a2.plot(1e6 * t, err, color=colour, label=f"{what}: in band after {fg[key + '_us']:.3f} us")
        a2.axvline(fg[key + "_us"], color=colour, lw=0.6, ls=":")
    a2.set_xlim(0, 1.5)
    a2.set_ylim(-10 * band, 10 * band)     # the overshoots (about 5 and 8 % at tt) in view
    a2.set_xlabel("time from the edge's start (us)")
    a2.set_ylabel(f"error (% of the {1e3 * abs(fg['step_v']):.0f} mV step)")
    a2.set_title(f"Settling, +-{band:g} % band (limit 1.5 us)")
    a2.legend(loc="lower right")
    _finish(fig, data, label, path)


def draw_startup(data: PlotData, label: str, path: Path):
    fig, ax = _figure()
    limit = data.figs["limit_us"]
    t = None
    for k, (iph, (t, vout, vavdd)) in enumerate(data.curves.items()):
        fg = data.figs[iph]
        if k == 0:
            ax.plot(1e6 * t, vavdd, color="k", lw=0.9, label="AVDD")
        ax.plot(1e6 * t, vout, color=COLOURS[k],
                label=f"V(OUT), Iph {iph}: within 8 mV of {fg['target']:.3f} V after {fg['settle_us']:.2f} us")
        ax.axhline(fg["target"], color=COLOURS[k], lw=0.5, ls=":")
        ax.plot(fg["settle_us"], fg["target"], marker="o", ms=3.5, color=COLOURS[k])
    ax.axvline(limit, color="0.4", lw=0.6, ls="--")
    ax.text(limit - 0.3, -0.4, f"row startup: settled by {limit:g} us", rotation=90, ha="right",
            va="bottom", fontsize=6.5, color="0.3")
    # The record runs on to its end (60 us), flat; the settling times are measured to that end.
    shown = limit + 2.0
    ax.set_xlim(0, shown)
    ax.set_ylim(-0.45, 2.7)
    ax.set_xlabel(f"time from the start of the 10 us AVDD ramp (us); shown to {shown:g} us "
                  f"of the {1e6 * t[-1]:.0f} us record")
    ax.set_ylabel("voltage (V)")
    ax.set_title("Start-up: AVDD ramps to 1.8 V in 10 us, REF and the bias current with it")
    ax.legend(loc="upper right")
    _finish(fig, data, label, path)


def draw_noise(data: PlotData, label: str, path: Path):
    f, dens = data.curves["f"], data.curves["in"]
    fg = data.figs
    fig, ax = _figure()
    ax.axvspan(*NOISE_BAND, color="0.92", lw=0)
    for fq, side in zip(NOISE_BAND, ("left", "right")):
        ax.axvline(fq, color="0.4", lw=0.6, ls="--")
        ax.text(fq * (1.08 if side == "left" else 1 / 1.08), 0.06,
                f"{fq / 1e3:g} kHz" if fq < 1e6 else f"{fq / 1e6:g} MHz", ha=side,
                fontsize=6.5, color="0.3", transform=ax.get_xaxis_transform())
    ax.plot(f, 1e12 * dens, color=COLOURS[0],
            label=f"input-referred: {fg['in_rms_na']:.2f} nA rms from 1 kHz to 2 MHz "
                  f"(stretch row noise: at most {fg['limit_na']:g})")
    kelvin = fg["temp_c"] + 273.15
    rf_floor = math.sqrt(4 * BOLTZMANN * kelvin / post.R_NOMINAL)
    ax.axhline(1e12 * rf_floor, color="0.3", lw=0.7, ls=":",
               label=f"4kT/Rf of 20 kOhm at {fg['temp_c']:g} C: {1e12 * rf_floor:.2f} pA/rtHz (computed)")
    _log_freq(ax, 0.5 * NOISE_BAND[0], f[-1])
    ax.set_yscale("log")
    ax.set_ylim(0.5, 30)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (pA/rtHz)")
    ax.set_title("Input-referred current noise density (.noise, Iph = 0)")
    ax.legend(loc="upper center")
    _finish(fig, data, label, path)


# ----------------------------------------------------------------------------------------------------

PLOTS = {
    # name: (bench whose folders it reads, loader, drawer)
    "transfer": ("transfer", lambda runs, rows: load_transfer(runs), draw_transfer),
    "transimpedance": ("model", lambda runs, rows: load_transimpedance(runs), draw_transimpedance),
    "loop": ("loop", lambda runs, rows: load_loop(runs), draw_loop),
    "psrr": ("psrr", load_psrr, draw_psrr),
    "settle": ("settle", lambda runs, rows: load_settle(runs), draw_settle),
    "startup": ("startup", load_startup, draw_startup),
    "noise": ("noise", load_noise, draw_noise),
}


def load_all(runs_dir: Path, corner: str, config: Path = CONFIG):
    """Every plot's data, or the list of what could not be read: ({name: PlotData}, [messages])."""
    rows = spec_rows(config)
    loaded, failed = {}, []
    for name, (bench, loader, _draw) in PLOTS.items():
        try:
            runs = find_runs(runs_dir, bench, corner, rows)
            loaded[name] = loader(runs, rows)
        except (PlotError, m.MeasureError, DpiError, ModelError) as exc:
            failed.append(f"plot_{name}.png: {exc}")
    return loaded, failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("label", help="the run, as the footnotes name it (command and date)")
    ap.add_argument("--corner", default="tt", help="the corner whose run folders are read (default tt)")
    ap.add_argument("--runs", default=str(ROOT / "build" / "signoff"),
                    help="the folder holding susmon.sim.BENCH/ (default build/signoff)")
    ap.add_argument("--out", default=str(DOC), help="where the PNGs go (default doc/)")
    args = ap.parse_args(argv)
    if not args.label.strip():
        print("doc/plots.py: the run label is empty", file=sys.stderr)
        return 2
    try:
        loaded, failed = load_all(Path(args.runs), args.corner)
    except PlotError as exc:
        failed = [str(exc)]
    if failed:
        for msg in failed:
            print(f"doc/plots.py: cannot draw {msg}", file=sys.stderr)
        print("doc/plots.py: no plot written", file=sys.stderr)
        return 1
    out = Path(args.out)
    for name, data in loaded.items():
        path = out / f"plot_{name}.png"
        PLOTS[name][2](data, args.label, path)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
              f"({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

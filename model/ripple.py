"""`make ripple`: the long records of serializer-like ripple on AVDD, run on the behavioural model,
and the model held against the extracted core on the same input.

    .venv/bin/python -m model.ripple

At each corner (tt, ss_cold, ss_hot, ff_hot) the model bench runs once through `signoff sim`, and its
header (the kit's models, vdd, temperature), the extracted core and the fitted card are copied into
build/ripple/CORNER/. Then, at Iph = 0, 20 and 40 uA:

1. a 500 us record of the closed loop on susmon_amp (the circuit of model/bench.py's model_loop_deck:
   the model, the kit's Rf and Cf, benches/common.inc) with a seeded serializer pattern on the AVDD
   source (a PWL in series with it, before the bench's 1 Ohm; the same pattern at every corner);
2. the first 5 us of the same pattern on the extracted core (transistor_loop_deck's circuit) and on the
   model, each its own ngspice run, timed by the wall clock;
3. the error of OUT against its quiet value, the transient's initial operating point: peak-to-peak,
   rms, mean, its spectrum (Hann window over the whole record; the largest lines and band rms), and for
   the short stretch the rms of the model's error less the transistors'.

It writes doc/ripple.md (the record, with the command and the date) and doc/ripple_spectrum.png (the
error spectrum at tt, 40 uA), and keeps its decks, logs and data under build/ripple/. A run that fails
is written down as failed with its reason, and the script then exits non-zero.
"""

from __future__ import annotations

import datetime
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dpi import DpiError
from dpi.spice import run_deck

from . import ModelError
from .bench import (CARD, COMMON, DRIVER, FEEDBACK, IPH, MODEL_LOOP, OSDI, RANGE, RANGE_INC, REF_SOURCE,
                    TRANSISTOR_LOOP)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/susmon.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BENCH_DIR = Path("build") / "signoff" / "susmon.sim.model" / "spec" / "model"
OUT_DIR = Path("build") / "ripple"
DOC = Path("doc") / "ripple.md"
PNG = Path("doc") / "ripple_spectrum.png"
COMMAND = ".venv/bin/python -m model.ripple"

# The serializer beside the amplifier: random NRZ data at 312.5 MHz (a 10 Gb/s link's 32-bit word
# clock), sent in frames of 250 symbols (0.8 us, 1.25 MHz) of which a seeded share of 40 to 90 % is a
# burst and the rest idle. In a burst the logic's clock tree droops the AVDD source by A_CLOCK and each
# data transition by A_DATA more; the droop changes at symbol edges in EDGE (linear). The frames put
# lines at 1.25 MHz and its harmonics, near the loop's 2 MHz bandwidth, where it rejects least.
SEED = 1225
SYMBOL_RATE = 312.5e6
EDGE = 0.4e-9
LEAD_IN = 0.5e-6          # quiet start: OUT must sit at its operating point until the first burst
FRAME_SYMBOLS = 250
BURST = (0.4, 0.9)
A_CLOCK = 15e-3
A_DATA = 25e-3
AMPLITUDE = A_CLOCK + A_DATA

T_RECORD = 500e-6         # the model's records
T_SHORT = 5e-6            # the stretch run on the transistors and the model alike
METHOD = "trap"           # ngspice's default
DT_SIM = 0.25e-9          # ngspice's print step and largest step
DT = 0.5e-9               # the analysis grid (1 GHz Nyquist)
DT_CHECK = 0.1e-9         # the largest step of the time-step check (tt, 40 uA, both circuits, short)
QUIET_TOL = 10e-6         # OUT may leave its operating point by this much in the lead-in
BANDS = ((0.0, 0.1e6), (0.1e6, 1e6), (1e6, 10e6), (10e6, 100e6), (100e6, 1e9))
LINES = 3
PER_DECADE = 20           # the figure's log-spaced bands
TIMEOUT_BENCH = 1800      # seconds: a run that takes longer has failed
TIMEOUT_LONG = 1800
TIMEOUT_SHORT = 900

# ---------------------------------------------------------------------------------------------------
# The pattern

@dataclass(frozen=True)
class Pattern:
    """A PWL in series with the AVDD source: at the times t (s) the source is v (V, <= 0, a droop)
    away from its DC value; linear in between."""
    t: np.ndarray
    v: np.ndarray
    seed: int
    t_stop: float


def serializer_pattern(t_stop: float, seed: int = SEED, rate: float = SYMBOL_RATE, edge: float = EDGE,
                       lead_in: float = LEAD_IN, frame: int = FRAME_SYMBOLS, burst=BURST,
                       a_clock: float = A_CLOCK, a_data: float = A_DATA) -> Pattern:
    """The seeded serializer droop up to t_stop: numpy's default_rng(seed) draws the line's first bit,
    then, frame by frame, the frame's burst length in symbols and its data bits; so the pattern up to
    any time is the same whatever t_stop."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ModelError(f"the pattern's seed must be an integer, not {seed!r}")
    for name, x in (("t_stop", t_stop), ("rate", rate), ("edge", edge), ("lead_in", lead_in),
                    ("a_clock", a_clock), ("a_data", a_data)):
        if not isinstance(x, (int, float, np.floating)) or not np.isfinite(x):
            raise ModelError(f"the pattern's {name} is not a finite number: {x!r}")
    ui = 1.0 / rate
    if not (rate > 0 and 0 < edge < ui and lead_in > 0 and t_stop > lead_in + ui):
        raise ModelError(f"no pattern with rate {rate:g} Hz, edge {edge:g} s, lead-in {lead_in:g} s "
                         f"up to {t_stop:g} s")
    if not (isinstance(frame, int) and frame >= 1 and 0 <= burst[0] <= burst[1] <= 1):
        raise ModelError(f"no pattern with frames of {frame!r} symbols and bursts of {burst!r}")
    if a_clock < 0 or a_data < 0:
        raise ModelError("the droops a_clock and a_data must not be negative")
    n = int(np.ceil((t_stop - lead_in) / ui))
    frames = -(-n // frame)
    rng = np.random.default_rng(seed)
    bits = [rng.integers(0, 2, 1)]                  # the line's state before the first symbol
    active = np.empty(frames, dtype=int)
    for j in range(frames):                         # frame by frame: a longer record only adds frames
        active[j] = rng.integers(round(burst[0] * frame), round(burst[1] * frame) + 1)
        bits.append(rng.integers(0, 2, frame))
    bits = np.concatenate(bits)[:n + 1]
    toggle = bits[1:] != bits[:-1]
    k = np.arange(n)
    gate = (k % frame) < active[k // frame]
    level = np.where(gate, a_clock + a_data * toggle, 0.0)
    before = np.concatenate([[0.0], level[:-1]])
    change = np.nonzero(level != before)[0]
    start = lead_in + change * ui
    keep = start + edge < t_stop
    change, start = change[keep], start[keep]
    t = np.empty(2 * change.size + 2)
    v = np.empty_like(t)
    t[0], v[0] = 0.0, 0.0
    t[1:-1:2], v[1:-1:2] = start, -before[change]
    t[2:-1:2], v[2:-1:2] = start + edge, -level[change]
    t[-1], v[-1] = t_stop, v[-2]
    return Pattern(t=t, v=v + 0.0, seed=int(seed), t_stop=float(t_stop))


def truncate(p: Pattern, t_stop: float) -> Pattern:
    """The same pattern up to t_stop (the short stretch: the same input from the start)."""
    if not 0 < t_stop <= p.t_stop:
        raise ModelError(f"cannot cut a pattern of {p.t_stop:g} s at {t_stop:g} s")
    keep = p.t < t_stop
    t = np.append(p.t[keep], t_stop)
    v = np.append(p.v[keep], np.interp(t_stop, p.t, p.v))
    return Pattern(t=t, v=v, seed=p.seed, t_stop=float(t_stop))


def pwl_text(p: Pattern) -> str:
    """The pattern as the source vrip between avdd_src and avdd_dc, for .include."""
    lines = [f"* serializer ripple on the AVDD source, seed {p.seed}, 0 to {p.t_stop * 1e6:g} us "
             f"({p.t.size} points); generated by model/ripple.py, not edited",
             "vrip avdd_src avdd_dc pwl("]
    lines += [f"+ {t:.12e} {v:.6g}" for t, v in zip(p.t, p.v)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------------
# Measurements

def _series(x, what, least=2) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not numbers") from None
    if a.ndim != 1 or a.size < least:
        raise ModelError(f"{what}: {a.size} values in {a.ndim} dimensions, at least {least} in one needed")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: a value is not finite")
    return a


def error(out, quiet) -> np.ndarray:
    """OUT less its quiet value (positive where OUT is above it)."""
    q = float(quiet)
    if not np.isfinite(q):
        raise ModelError(f"the quiet value {quiet!r} is not finite")
    return _series(out, "OUT") - q


def uniform(t, v, dt: float, t_end: float) -> np.ndarray:
    """v(t) from ngspice's time points, interpolated (linear) at 0, dt, 2 dt, ... up to t_end."""
    t = _series(t, "time")
    v = _series(v, "waveform")
    if t.size != v.size:
        raise ModelError(f"{v.size} values at {t.size} times")
    if np.any(np.diff(t) <= 0):
        raise ModelError("the time points do not increase")
    if not (dt > 0 and abs(t[0]) <= 1e-3 * dt and t[-1] >= t_end * (1 - 1e-12)):
        raise ModelError(f"the waveform from {t[0]:g} to {t[-1]:g} s does not cover 0 to {t_end:g} s")
    n = int(np.floor(t_end / dt * (1 + 1e-12))) + 1
    return np.interp(np.arange(n) * dt, t, v)


def peak_to_peak(e) -> float:
    e = _series(e, "error")
    return float(e.max() - e.min())


def rms(e) -> float:
    e = _series(e, "error")
    return float(np.sqrt(np.mean(e * e)))


def spectrum(e, dt: float):
    """One-sided power spectral density (V^2/Hz) of e sampled every dt, through a Hann window over the
    whole of it: (f, psd). A sine's power is the sum of psd x df over its lobe."""
    e = _series(e, "error", least=16)
    if not (isinstance(dt, (int, float)) and dt > 0):
        raise ModelError(f"the sample step {dt!r} is not positive")
    w = np.hanning(e.size)
    x = np.fft.rfft(e * w)
    f = np.fft.rfftfreq(e.size, dt)
    psd = np.abs(x) ** 2 * dt / np.sum(w * w)
    psd[1:] *= 2
    if e.size % 2 == 0:
        psd[-1] /= 2
    return f, psd


def _spectrum_in(f, psd):
    f = _series(f, "frequency", least=8)
    psd = _series(psd, "spectrum", least=8)
    if f.size != psd.size:
        raise ModelError(f"{psd.size} spectrum values at {f.size} frequencies")
    df = np.diff(f)
    if f[0] != 0 or np.any(df <= 0) or not np.allclose(df, df[0], rtol=1e-9):
        raise ModelError("the spectrum's frequencies are not an even grid from 0")
    if np.any(psd < 0):
        raise ModelError("the spectrum has a negative power")
    return f, psd, float(df[0])


def largest_lines(f, psd, count=LINES, half_width=2, f_min=0.0):
    """The count largest lines of the spectrum, largest first, as (frequency, amplitude of the sine):
    local maxima at least 2 half_width bins apart, each line the power of its lobe (the bins within
    half_width of the maximum, the Hann main lobe) and the frequency its centroid. DC and its lobe
    are left out."""
    f, psd, df = _spectrum_in(f, psd)
    if not (isinstance(count, int) and count >= 1 and isinstance(half_width, int) and half_width >= 1):
        raise ModelError("largest_lines: count and half_width must be positive integers")
    first = max(half_width + 1, int(np.ceil(f_min / df)))
    k = np.arange(first, f.size - half_width)
    if k.size == 0:
        raise ModelError("largest_lines: no bins above DC")
    windows = np.stack([psd[k + j] for j in range(-half_width, half_width + 1)])
    peak = k[psd[k] >= windows.max(axis=0)]
    power = np.array([psd[p - half_width:p + half_width + 1].sum() * df for p in peak])
    out, taken = [], []
    for i in np.argsort(-power, kind="stable"):
        p = peak[i]
        if any(abs(p - q) < 2 * half_width for q in taken):
            continue
        lobe = slice(p - half_width, p + half_width + 1)
        if power[i] <= 0:
            break
        fc = float(np.sum(f[lobe] * psd[lobe]) / np.sum(psd[lobe]))
        out.append((fc, float(np.sqrt(2 * power[i]))))
        taken.append(p)
        if len(out) == count:
            break
    if not out:
        raise ModelError("largest_lines: the spectrum has no line")
    return out


def band_rms(f, psd, bands=BANDS):
    """The rms (V) in each band [lo, hi) of the spectrum, DC left out."""
    f, psd, df = _spectrum_in(f, psd)
    out = []
    for lo, hi in bands:
        if not 0 <= lo < hi:
            raise ModelError(f"band {lo:g} to {hi:g} Hz is empty")
        sel = (f >= lo) & (f < hi) & (f > 0)
        if hi > f[-1] + df:
            raise ModelError(f"band {lo:g} to {hi:g} Hz goes beyond the spectrum ({f[-1]:g} Hz)")
        out.append(float(np.sqrt(np.sum(psd[sel]) * df)))
    return out


def log_average(f, psd, per_decade=PER_DECADE, f_lo=1e5, f_hi=1e9):
    """The power density averaged over log-spaced bands (per_decade to a decade) from f_lo to f_hi:
    (centre, mean density) of each band that holds a bin. A band's mean is its power over its width
    whatever the resolution, so that records of different lengths compare."""
    f, psd, _ = _spectrum_in(f, psd)
    if not (0 < f_lo < f_hi and isinstance(per_decade, int) and per_decade >= 1):
        raise ModelError("log_average: no bands between those limits")
    edges = f_lo * 10 ** (np.arange(int(np.ceil(np.log10(f_hi / f_lo) * per_decade)) + 1) / per_decade)
    idx = np.digitize(f, edges) - 1
    centres, means = [], []
    for k in range(edges.size - 1):
        sel = idx == k
        if sel.any():
            centres.append(float(np.sqrt(edges[k] * edges[k + 1])))
            means.append(float(psd[sel].mean()))
    if not centres:
        raise ModelError("log_average: no bin in the bands")
    return np.array(centres), np.array(means)


# ---------------------------------------------------------------------------------------------------
# ngspice

def read_raw(path, names):
    """The real vectors of an ngspice binary raw file (`set filetype=binary`, `write`): time first,
    then each of names; every one must be there, finite, and the file whole."""
    p = Path(path)
    if not p.is_file():
        raise ModelError(f"ngspice wrote no raw file ({p})")
    b = p.read_bytes()
    mark = b.find(b"Binary:\n")
    if mark < 0:
        raise ModelError(f"{p}: no binary data section")
    head = b[:mark].decode(errors="replace").splitlines()
    info = {}
    for ln in head:
        if ":" in ln and not ln.startswith("\t"):
            k, _, v = ln.partition(":")
            info[k.strip().lower()] = v.strip()
    try:
        nvar, npts = int(info["no. variables"]), int(info["no. points"])
    except (KeyError, ValueError):
        raise ModelError(f"{p}: the header does not give the numbers of variables and points") from None
    if info.get("flags", "").lower() != "real":
        raise ModelError(f"{p}: not real data (flags {info.get('flags')!r})")
    try:
        at = [ln.strip().lower() for ln in head].index("variables:")
    except ValueError:
        raise ModelError(f"{p}: no list of variables") from None
    var = [ln.split() for ln in head[at + 1:at + 1 + nvar]]
    if len(var) != nvar or any(len(v) < 3 for v in var):
        raise ModelError(f"{p}: the list of variables is not whole")
    order = [v[1].lower() for v in var]
    if order[0] != "time":
        raise ModelError(f"{p}: the first variable is {order[0]!r}, not time")
    data = b[mark + len(b"Binary:\n"):]
    if npts < 2 or len(data) != 8 * nvar * npts:
        raise ModelError(f"{p}: {len(data)} bytes of data for {npts} points of {nvar} variables")
    a = np.frombuffer(data, dtype="<f8").reshape(npts, nvar)
    out = {}
    for name in ["time", *names]:
        if order.count(name.lower()) != 1:
            raise ModelError(f"{p}: {name} is not among the variables once")
        col = a[:, order.index(name.lower())].copy()
        if not np.all(np.isfinite(col)):
            raise ModelError(f"{p}: a value of {name} is not finite")
        out[name.lower()] = col
    return out


def run_ngspice(deck: str, workdir: Path, stem: str, timeout: float) -> float:
    """Write stem.sp, run ngspice in batch on it (dpi.spice.run_deck), keep stem.log; the wall clock of
    the run (s)."""
    t0 = time.perf_counter()
    try:
        run_deck(deck, workdir, stem, timeout=timeout)
    except DpiError as exc:
        raise ModelError(str(exc)) from None
    return time.perf_counter() - t0


@dataclass
class CornerFiles:
    corner: str
    header: Path
    cells: Path
    card: Path
    vdd: float
    temp: float
    bench_line: str


def bench_inputs(corner: str, out_dir: Path) -> CornerFiles:
    """Runs the model bench at the corner through signoff and copies its header, the extracted core
    and the fitted card into out_dir (stale copies removed first)."""
    names = ("header.spice", "cells.spice", "susmon_amp.model")
    out_dir.mkdir(parents=True, exist_ok=True)
    for n in names:
        (out_dir / n).unlink(missing_ok=True)
    cmd = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    try:
        proc = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", timeout=TIMEOUT_BENCH)
    except subprocess.TimeoutExpired:
        raise ModelError(f"`{' '.join(cmd)}` did not finish in {TIMEOUT_BENCH} s") from None
    except OSError as exc:
        raise ModelError(f"cannot start signoff: {exc}") from None
    (out_dir / "bench.log").write_text(proc.stdout)
    lines = proc.stdout.splitlines()
    figures = [ln for ln in lines if ln.startswith(f"model {corner}:")]
    if proc.returncode != 0 or not figures or re.search(r"SIGNOFF ERROR|gave no value|not measured",
                                                        proc.stdout):
        tail = "; ".join(ln.strip() for ln in lines[-3:] if ln.strip())
        raise ModelError(f"the model bench failed at {corner} (exit {proc.returncode}): {tail}")
    src = ROOT / BENCH_DIR / corner
    for n in names:
        if not (src / n).is_file() or (src / n).stat().st_size == 0:
            raise ModelError(f"the model bench at {corner} left no {n} in {src}")
        shutil.copyfile(src / n, out_dir / n)
    header = (out_dir / "header.spice").read_text()
    cells = (out_dir / "cells.spice").read_text()
    card = (out_dir / "susmon_amp.model").read_text()
    if not re.search(r"^\s*\.subckt\s+susmon_core\s", cells, re.I | re.M) or "extracted" not in cells:
        raise ModelError(f"{out_dir / 'cells.spice'} is not the extracted susmon_core")
    if not re.search(rf"^\s*\.model\s+{CARD}\s+susmon_amp\b", card, re.I | re.M):
        raise ModelError(f"{out_dir / 'susmon_amp.model'} holds no card {CARD}")
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", header, re.M)
    if not vdd or not temp:
        raise ModelError(f"{out_dir / 'header.spice'} sets no vdd or no temperature")
    # the bench's own figures, as it printed them (signoff's line shortens them)
    printed = ""
    if (src / "command.log").is_file():
        printed = (src / "command.log").read_text(errors="replace")
        shutil.copyfile(src / "command.log", out_dir / "bench_figures.log")
    keep = dict(re.findall(r"^(bw_error_pct|psrr_1m_error_db|psrr_1m_db) = (\S+)$", printed, re.M))
    if len(keep) != 3:
        raise ModelError(f"the model bench at {corner} printed no bw_error_pct, psrr_1m_error_db and "
                         f"psrr_1m_db ({src / 'command.log'})")
    summary = (f"bandwidth error {keep['bw_error_pct']} %, 1 MHz rejection error {keep['psrr_1m_error_db']} dB "
               f"(the model's least: {keep['psrr_1m_db']} dB)")
    row = [ln for ln in lines if ln.startswith("row model_bw")]
    if row:
        summary += "; " + row[0]
    return CornerFiles(corner, out_dir / "header.spice", out_dir / "cells.spice",
                       out_dir / "susmon_amp.model", float(vdd[1]), float(temp[1]), summary)


def deck(cf: CornerFiles, iph: float, kind: str, pattern: Path, t_stop: float, raw: str,
         tmax: float = DT_SIM, method: str = METHOD) -> str:
    """The closed loop of model/bench.py (kind 'va': model_loop_deck's circuit; 'tr':
    transistor_loop_deck's) in a transient with the pattern on the AVDD source."""
    head = [f"* ripple record: closed loop on {'susmon_amp' if kind == 'va' else 'the extracted core'}, "
            f"corner {cf.corner}, Iph = {iph:g} A, {t_stop * 1e6:g} us (generated by model/ripple.py)",
            f".include {cf.header}"]
    if kind == "tr":
        head.append(f".include {cf.cells}")
    elif kind != "va":
        raise ModelError(f"no deck of kind {kind!r}")
    head += [f".include {ROOT / COMMON}", f".param range={RANGE}", f".include {ROOT / RANGE_INC}"]
    if kind == "va":
        head += [f".include {ROOT / FEEDBACK}", f".include {ROOT / DRIVER}", f".include {cf.card}"]
    body = [f".param iph={iph:g}",
            "* AVDD: the DC source, the serializer's PWL in series, then the bench's 1 Ohm",
            "vavdd avdd_dc 0 dc {vdd}",
            f".include {pattern}",
            "ravdd avdd_src avdd 1",
            REF_SOURCE.rstrip("\n"),
            MODEL_LOOP if kind == "va" else TRANSISTOR_LOOP]
    ctl = [".control"]
    if kind == "va":
        ctl.append(f"pre_osdi {ROOT / OSDI}")
    if method not in ("trap", "gear"):
        raise ModelError(f"no integration method {method!r}")
    ctl += ["set num_threads=1", "set filetype=binary", f"option method={method}", "save v(out) v(avdd)",
            f"tran {min(DT_SIM, tmax):g} {t_stop:g} 0 {tmax:g}", f"write {raw} v(out) v(avdd)", ".endc", ".end", ""]
    return "\n".join(head + body + ctl)


# ---------------------------------------------------------------------------------------------------
# One record

@dataclass
class Record:
    """What one transient gave: OUT's quiet value, the error on the analysis grid, the AVDD pin."""
    quiet: float
    e: np.ndarray
    avdd_ripple: np.ndarray
    wall: float
    drift: float

    @property
    def pp(self):
        return peak_to_peak(self.e)

    @property
    def rms(self):
        return rms(self.e)

    @property
    def mean(self):
        return float(np.mean(self.e))


def simulate(cf: CornerFiles, iph: float, kind: str, pattern: Path, t_stop: float, stem: str,
             timeout: float, tmax: float = DT_SIM, method: str = METHOD, keep_raw: bool = True) -> Record:
    wd = ROOT / OUT_DIR / cf.corner
    raw = wd / f"{stem}.raw"
    raw.unlink(missing_ok=True)
    wall = run_ngspice(deck(cf, iph, kind, pattern, t_stop, raw.name, tmax, method), wd, stem, timeout)
    d = read_raw(raw, ["v(out)", "v(avdd)"])
    t = d["time"]
    if abs(t[0]) > 0 or abs(t[-1] - t_stop) > 1e-3 * DT_SIM:
        raise ModelError(f"{raw}: the transient runs from {t[0]:g} to {t[-1]:g} s, not 0 to {t_stop:g} s")
    quiet = float(d["v(out)"][0])
    lead = t < LEAD_IN
    drift = float(np.max(np.abs(d["v(out)"][lead] - quiet)))
    if drift > QUIET_TOL:
        raise ModelError(f"{raw}: OUT moves {drift * 1e6:.3g} uV from its operating point before the "
                         f"first burst (at most {QUIET_TOL * 1e6:g} uV): no quiet value")
    e = uniform(t, error(d["v(out)"], quiet), DT, t_stop)
    a = uniform(t, d["v(avdd)"], DT, t_stop)
    a = a - a[0]
    kept = {"e": e.astype(np.float32)}
    if keep_raw:
        kept["avdd"] = a.astype(np.float32)
    np.savez_compressed(wd / f"{stem}.npz", dt=DT, quiet=quiet,
                        note=f"generated by model/ripple.py from {raw.name}", **kept)
    if not keep_raw:
        raw.unlink()
    return Record(quiet=quiet, e=e, avdd_ripple=a, wall=wall, drift=drift)


@dataclass
class Point:
    corner: str
    iph: float
    long: Record | None = None
    long_spec: tuple | None = None
    tr: Record | None = None
    va: Record | None = None
    failures: list = field(default_factory=list)


def _label(iph):
    return f"{iph * 1e6:.0f}u"


def write_pattern(p: Pattern, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pwl_text(p))


# ---------------------------------------------------------------------------------------------------
# The record

def _lines_text(lines):
    return "; ".join(f"{f / 1e6:.4g} MHz: {a * 1e6:.3g} uV" for f, a in lines)


def doc_text(date, started, minutes, pattern_stats, corners, points, check, ngspice_version,
             failures, png_ok):
    fail_note = "none" if not failures else f"{len(failures)} (listed below; the script exited 1)"
    out = [
        "# Susmon: ripple records on the behavioural model",
        "",
        f"Generated by `model/ripple.py` (`make ripple`, that is `{COMMAND}` from the repository's root) on "
        f"{date}; not edited by hand. The run started at {started} UTC and took {minutes:.1f} min on one "
        f"core, one ngspice ({ngspice_version}) at a time. Failures: {fail_note}.",
        "",
        "Figures marked *model* are susmon_amp (model/susmon_amp.va) "
        "with its card fitted by the model bench at that corner, in the closed loop with the kit's Rf and "
        "Cf (the susmon_feedback leaf), the photodiode, the load and the IBIAS source of the common bench. "
        "Figures marked *extracted* are the drawn core's extraction (Magic, capacitance only) in the same "
        "closed loop, OUT, CM and FB joined. Both circuits are those of the model bench's closed-loop "
        "comparison, with AVDD from its DC source and the serializer pattern in series, through 1 Ohm.",
        "",
        "## The ripple",
        "",
        "A serializer beside the amplifier: random NRZ data in frames (numpy `default_rng(seed)` draws the "
        "line's first bit, then frame by frame the burst length and the frame's bits); during a burst its clock tree droops the AVDD "
        "source by a fixed step and every data transition by a further step, for one symbol; between "
        "bursts it is idle. The same pattern, the first "
        f"{T_RECORD * 1e6:g} us of it, runs at every corner and photocurrent; the short stretches are its "
        f"first {T_SHORT * 1e6:g} us.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| seed | {SEED} |",
        f"| symbol rate | {SYMBOL_RATE / 1e6:g} MHz ({1e9 / SYMBOL_RATE:g} ns symbols) |",
        f"| edges | {EDGE * 1e9:g} ns, linear (a PWL corner at each end) |",
        f"| frames | {FRAME_SYMBOLS} symbols ({FRAME_SYMBOLS / SYMBOL_RATE * 1e6:g} us, "
        f"{SYMBOL_RATE / FRAME_SYMBOLS / 1e6:g} MHz); the burst is the frame's first {BURST[0]:.0%} to "
        f"{BURST[1]:.0%}, uniform, the rest idle |",
        f"| droop | {A_CLOCK * 1e3:g} mV in a burst, {AMPLITUDE * 1e3:g} mV in a symbol with a data "
        "transition, 0 when idle |",
        f"| amplitude | {AMPLITUDE * 1e3:g} mV peak droop of the AVDD source (0 to -{AMPLITUDE * 1e3:g} mV) |",
        f"| lead-in | {LEAD_IN * 1e6:g} us quiet before the first frame |",
        f"| record | {T_RECORD * 1e6:g} us on the model; {T_SHORT * 1e6:g} us on the extracted core and "
        "the model side by side |",
        f"| PWL | {pattern_stats['points']} points over the record |",
        f"| mean droop, ac rms | {pattern_stats['mean'] * 1e3:.3g} mV, {pattern_stats['ac_rms'] * 1e3:.3g} mV |",
        "",
        "Its spectrum (the source's PWL on the 0.5 ns grid, Hann window over the record, mean left out):",
        "",
        "| band | rms |",
        "|---|---|",
    ]
    for (lo, hi), v in zip(BANDS, pattern_stats["bands"]):
        out.append(f"| {lo / 1e6:g} to {hi / 1e6:g} MHz | {v * 1e3:.3g} mV |")
    out += [
        "",
        f"Largest lines: {'; '.join(f'{f / 1e6:.4g} MHz: {a * 1e3:.3g} mV' for f, a in pattern_stats['lines'])}"
        " (amplitude of a sine).",
        "",
        "## Measurement",
        "",
        f"- ngspice transient, trapezoidal integration (ngspice's default), print step and largest step "
        f"{DT_SIM * 1e9:g} ns, tolerances at ngspice's defaults, `set num_threads=1`, only v(out) and v(avdd) "
        "saved.",
        "- Quiet value: OUT at the transient's own initial operating point (t = 0, the same deck, AVDD at "
        f"its DC value). Before the first burst OUT must stay within {QUIET_TOL * 1e6:g} uV of it, or the "
        "run fails; the largest such drift is given below.",
        "- Error: OUT less the quiet value, interpolated (linear) onto a 0.5 ns grid over the whole record "
        "(lead-in included). Peak-to-peak, rms and mean are of that error.",
        "- Spectrum: FFT of the error with a Hann window over the whole record, one-sided power density; a "
        "line is a local maximum with the power of its Hann lobe (5 bins) as a sine's amplitude, at the "
        "lobe's centroid; a band's rms is the power density summed over it (the mean is left out). The "
        f"model's records resolve {1 / T_RECORD / 1e3:g} kHz, the short stretches {1 / T_SHORT / 1e3:g} kHz.",
        "- AVDD ripple: the AVDD pin (after the 1 Ohm) less its value at t = 0; rejection: 20 log10 of "
        "the AVDD pin's ac rms over OUT's ac rms (means left out).",
        "- Run time: the wall clock of each ngspice run (start to exit, parsing included), measured in this "
        "run.",
        "- Data: build/ripple/C/ keeps each run's deck, log and error on the analysis grid (.npz, float32), "
        "and the short stretches' raw files; a record's raw file (about 50 MB) is deleted once read.",
        "",
        f"Time-step check, tt, 40 uA: the {T_SHORT * 1e6:g} us stretch again with a largest step of "
        f"{DT_CHECK * 1e9:g} ns, against the {DT_SIM * 1e9:g} ns run: "
        + (check if check else "not run (the model bench failed at tt)."),
        "",
        "## Inputs: the model bench at each corner",
        "",
        f"`signoff sim {CONFIG} model --corner C`, run by this script; header, extracted core and card "
        "copied to build/ripple/C/.",
        "",
        "| corner | AVDD | temperature | model bench (closed-loop bandwidth and 1 MHz rejection against the transistors) |",
        "|---|---|---|---|",
    ]
    for c in CORNERS:
        cf = corners.get(c)
        if isinstance(cf, CornerFiles):
            out.append(f"| {c} | {cf.vdd:g} V | {cf.temp:g} C | {cf.bench_line} |")
        else:
            out.append(f"| {c} | | | failed: {cf} |")
    out += [
        "",
        f"## Records on the model ({T_RECORD * 1e6:g} us each)",
        "",
        "| corner | Iph | OUT quiet (V) | error p-p (mV) | error rms (uV) | error mean (uV) | AVDD pin p-p (mV) | "
        "rejection (dB) | largest lines of the error | lead-in drift (uV) | run (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for pt in points:
        tag = f"| {pt.corner} | {pt.iph * 1e6:.0f} uA |"
        r = pt.long
        if r is None:
            why = "; ".join(x for x in pt.failures if x.startswith("record")) or "not run"
            out.append(f"{tag} failed: {why} | | | | | | | | |")
            continue
        ac_out = rms(r.e - r.mean)
        ac_dd = rms(r.avdd_ripple - np.mean(r.avdd_ripple))
        rej = 20 * np.log10(ac_dd / ac_out) if ac_out > 0 else float("inf")
        out.append(f"{tag} {r.quiet:.5f} | {r.pp * 1e3:.3f} | {r.rms * 1e6:.1f} | {r.mean * 1e6:.2f} | "
                   f"{peak_to_peak(r.avdd_ripple) * 1e3:.2f} | {rej:.1f} | {_lines_text(pt.long_spec[1])} | "
                   f"{r.drift * 1e6:.2g} | {r.wall:.1f} |")
    out += [
        "",
        "Band rms of the error (model):",
        "",
        "| corner | Iph | " + " | ".join(f"{lo / 1e6:g} to {hi / 1e6:g} MHz (uV)" for lo, hi in BANDS)
        + " | bands together (uV) |",
        "|---|---|" + "---|" * (len(BANDS) + 1),
    ]
    for pt in points:
        tag = f"| {pt.corner} | {pt.iph * 1e6:.0f} uA |"
        if pt.long is None:
            out.append(f"{tag} failed |" + " |" * len(BANDS))
            continue
        b = pt.long_spec[0]
        out.append(f"{tag} " + " | ".join(f"{v * 1e6:.1f}" for v in b)
                   + f" | {np.sqrt(np.sum(np.square(b))) * 1e6:.1f} |")
    out += [
        "",
        "Worst per corner (model, over 0, 20 and 40 uA):",
        "",
        "| corner | worst error p-p (mV) | worst error rms (uV) |",
        "|---|---|---|",
    ]
    for c in CORNERS:
        good = [p for p in points if p.corner == c and p.long is not None]
        if not good:
            out.append(f"| {c} | failed | failed |")
            continue
        wp = max(good, key=lambda p: p.long.pp)
        wr = max(good, key=lambda p: p.long.rms)
        note = "" if len(good) == len(IPH) else f" ({len(IPH) - len(good)} of {len(IPH)} failed)"
        out.append(f"| {c} | {wp.long.pp * 1e3:.3f} at {wp.iph * 1e6:.0f} uA{note} | "
                   f"{wr.long.rms * 1e6:.1f} at {wr.iph * 1e6:.0f} uA{note} |")
    out += [
        "",
        f"## The model against the extracted core (the first {T_SHORT * 1e6:g} us)",
        "",
        "The same pattern from t = 0, each an ngspice run of its own with the same settings; each error "
        "against its own quiet value. Difference: the model's error less the extracted core's, on the "
        "0.5 ns grid. Run-time ratio: the extracted core's wall clock over the model's.",
        "",
        "| corner | Iph | p-p model / extracted (mV) | rms model / extracted (uV) | rms of the difference (uV) | "
        "difference / extracted rms | quiet model less extracted (uV) | run model / extracted (s) | ratio |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for pt in points:
        tag = f"| {pt.corner} | {pt.iph * 1e6:.0f} uA |"
        if pt.tr is None or pt.va is None:
            why = "; ".join(x for x in pt.failures if x.startswith("short")) or "not run"
            out.append(f"{tag} failed: {why} | | | | | | |")
            continue
        d = pt.va.e - pt.tr.e
        out.append(f"{tag} {pt.va.pp * 1e3:.3f} / {pt.tr.pp * 1e3:.3f} | {pt.va.rms * 1e6:.1f} / "
                   f"{pt.tr.rms * 1e6:.1f} | {rms(d) * 1e6:.1f} | {rms(d) / pt.tr.rms:.2f} | "
                   f"{(pt.va.quiet - pt.tr.quiet) * 1e6:.1f} | {pt.va.wall:.2f} / {pt.tr.wall:.1f} | "
                   f"{pt.tr.wall / pt.va.wall:.1f} |")
    out += [
        "",
        "## Figure",
        "",
        "![OUT error spectrum at tt, 40 uA](ripple_spectrum.png)" if png_ok else
        "doc/ripple_spectrum.png was not made in this run (see the failures).",
        "",
        f"The error's amplitude density at tt, 40 uA: the model's {T_RECORD * 1e6:g} us record and the "
        f"{T_SHORT * 1e6:g} us stretches on the extracted core and on the model, each one Hann-windowed FFT, "
        f"its power density averaged over bands of 1/{PER_DECADE} decade (so that the records of "
        "different length compare; below about 4 MHz a short stretch has one bin or none in a band).",
        "",
        "## Failures",
        "",
    ]
    out += [f"- {x}" for x in failures] if failures else ["None in this run."]
    out += [
        "",
        "## Not run",
        "",
        "- Mismatch samples, the schematic netlist and the crossings of the specification's ranges: the "
        "records run at the four corners of the signoff configuration, on the extracted core's fit only.",
        f"- The extracted core beyond the first {T_SHORT * 1e6:g} us of the pattern, and AVDD levels other "
        "than each corner's own.",
        "- Other patterns or seeds; supply-current steps instead of a PWL on the source.",
        "",
    ]
    return "\n".join(out)


def step_check(cf: CornerFiles, iph: float, pt: Point, short_inc: Path, failures: list, log) -> str:
    """The short stretch again with the same integration and a largest step of DT_CHECK, on the model and on
    the extracted core: how far the records' own steps move the error."""
    parts = []
    for kind, rec, what in (("va", pt.va, "model"), ("tr", pt.tr, "extracted")):
        if rec is None:
            parts.append(f"{what}: not run (its short stretch failed)")
            continue
        try:
            fine = simulate(cf, iph, kind, short_inc, T_SHORT, f"{kind}_short_{_label(iph)}_check",
                            TIMEOUT_SHORT, tmax=DT_CHECK)
        except ModelError as exc:
            failures.append(f"{cf.corner}, {iph * 1e6:.0f} uA, time-step check on the {what}: {exc}")
            parts.append(f"{what}: failed: {exc}")
            continue
        d = rms(rec.e - fine.e)
        parts.append(f"{what}: {d * 1e6:.2g} uV rms of difference, {d / fine.rms:.2%} of the error's rms "
                     f"({fine.rms * 1e6:.1f} uV), p-p {rec.pp * 1e3:.3f} against {fine.pp * 1e3:.3f} mV; "
                     f"run {fine.wall:.1f} s against {rec.wall:.1f} s")
        print(f"time-step check, {what}: {d * 1e6:.2g} uV rms", file=log, flush=True)
    return "; ".join(parts) + "."


def plot(path: Path, date: str, pt: Point):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
    curves = ((pt.long, "tab:blue", "-", 1.6, f"model, {T_RECORD * 1e6:g} us record"),
              (pt.tr, "tab:red", "-", 1.2, f"extracted core, first {T_SHORT * 1e6:g} us"),
              (pt.va, "tab:green", "--", 1.2, f"model, first {T_SHORT * 1e6:g} us"))
    for rec, colour, style, width, label in curves:
        f, p = spectrum(rec.e, DT)
        fc, pc = log_average(f, p)
        ax.loglog(fc, np.sqrt(pc), color=colour, ls=style, lw=width, label=label)
    ax.set_xlim(1e5, 1e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel(f"OUT error (V/sqrt(Hz), 1/{PER_DECADE} decade bands)")
    ax.set_title(f"OUT error spectrum under serializer ripple, {pt.corner}, Iph = {pt.iph * 1e6:.0f} uA",
                 fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.text(0.01, 0.01, f"generated by model/ripple.py ({COMMAND}), run of {date}", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def _ngspice_version():
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "version not read"
    m = re.search(r"ngspice-\S+", out)
    return m[0] if m else "version not read"


def run(log=sys.stdout) -> int:
    t_start = time.perf_counter()
    now = datetime.datetime.now(datetime.timezone.utc)
    date = now.date().isoformat()
    out_dir = ROOT / OUT_DIR
    out_dir.mkdir(parents=True, exist_ok=True)
    pattern = serializer_pattern(T_RECORD)
    short = truncate(pattern, T_SHORT)
    long_inc, short_inc = out_dir / "pattern_long.inc", out_dir / "pattern_short.inc"
    write_pattern(pattern, long_inc)
    write_pattern(short, short_inc)
    grid = uniform(pattern.t, pattern.v, DT, T_RECORD)
    fp, pp_ = spectrum(grid - grid.mean(), DT)
    stats = {"points": pattern.t.size, "mean": -float(grid.mean()), "ac_rms": rms(grid - grid.mean()),
             "bands": band_rms(fp, pp_), "lines": largest_lines(fp, pp_)}
    print(f"pattern: {pattern.t.size} points, {T_RECORD * 1e6:g} us, seed {SEED}", file=log, flush=True)

    failures, corners, points, check = [], {}, [], ""
    for c in CORNERS:
        try:
            cf = bench_inputs(c, out_dir / c)
            corners[c] = cf
            print(f"{c}: model bench done ({cf.bench_line})", file=log, flush=True)
        except ModelError as exc:
            corners[c] = str(exc)
            failures.append(f"{c}: {exc}")
            print(f"{c}: FAILED {exc}", file=log, flush=True)
        for iph in IPH:
            pt = Point(c, iph)
            points.append(pt)
            tag = _label(iph)
            if not isinstance(corners[c], CornerFiles):
                pt.failures += ["record: the model bench failed", "short: the model bench failed"]
                continue
            cf = corners[c]
            try:
                pt.long = simulate(cf, iph, "va", long_inc, T_RECORD, f"va_long_{tag}", TIMEOUT_LONG,
                                   keep_raw=False)
                f, p = spectrum(pt.long.e, DT)
                pt.long_spec = (band_rms(f, p), largest_lines(f, p))
                print(f"{c} {tag}: record p-p {pt.long.pp * 1e3:.3f} mV, rms {pt.long.rms * 1e6:.1f} uV, "
                      f"{pt.long.wall:.1f} s", file=log, flush=True)
            except ModelError as exc:
                pt.long = None
                pt.failures.append(f"record: {exc}")
                failures.append(f"{c}, {iph * 1e6:.0f} uA, model record: {exc}")
                print(f"{c} {tag}: record FAILED {exc}", file=log, flush=True)
            try:
                pt.tr = simulate(cf, iph, "tr", short_inc, T_SHORT, f"tr_short_{tag}", TIMEOUT_SHORT)
                pt.va = simulate(cf, iph, "va", short_inc, T_SHORT, f"va_short_{tag}", TIMEOUT_SHORT)
                print(f"{c} {tag}: short p-p model {pt.va.pp * 1e3:.3f} / extracted {pt.tr.pp * 1e3:.3f} mV, "
                      f"run {pt.va.wall:.2f} / {pt.tr.wall:.1f} s", file=log, flush=True)
            except ModelError as exc:
                pt.tr = pt.va = None
                pt.failures.append(f"short: {exc}")
                failures.append(f"{c}, {iph * 1e6:.0f} uA, short stretch: {exc}")
                print(f"{c} {tag}: short FAILED {exc}", file=log, flush=True)
            if c == "tt" and iph == IPH[-1]:
                check = step_check(cf, iph, pt, short_inc, failures, log)
    png_ok = False
    target = next((p for p in points if p.corner == "tt" and p.iph == IPH[-1]), None)
    if target is not None and target.long is not None and target.tr is not None:
        try:
            plot(ROOT / PNG, date, target)
            png_ok = True
        except (ModelError, OSError, ValueError) as exc:
            failures.append(f"the figure: {exc}")
    else:
        failures.append("the figure: the tt, 40 uA record or its short stretch failed")
    minutes = (time.perf_counter() - t_start) / 60
    (ROOT / DOC).write_text(doc_text(date, now.strftime("%Y-%m-%d %H:%M"), minutes, stats, corners, points,
                                     check, _ngspice_version(), failures, png_ok))
    print(f"wrote {DOC}{' and ' + str(PNG) if png_ok else ''} in {minutes:.1f} min; "
          f"{len(failures)} failure(s)", file=log, flush=True)
    return 1 if failures else 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"usage: {COMMAND} (no arguments: every corner and photocurrent)", file=sys.stderr)
        return 2
    try:
        return run()
    except ModelError as exc:
        print(f"ripple records failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Running ngspice for the tool: flatten a circuit, print its operating point, run .ac.

A circuit is deck text without a .control section and without .end (title line first). Every run
is batch mode, one thread (`set num_threads=1`), in the given folder, with its log kept there.
A run that exits non-zero, prints an error line, or leaves no output file fails with DpiError.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import DpiError
from .netlist import _LISTING_PREFIX, Netlist, read_netlist
from .opfile import OperatingPoint, control_code, read_opfile

NGSPICE = "ngspice"
# ngspice's own error lines (a measure or a missing vector also prints 'Error')
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def ngspice_path() -> str:
    p = shutil.which(NGSPICE)
    if p is None:
        raise DpiError("ngspice is not on PATH")
    return p


def run_deck(deck: str, workdir, stem: str, cwd=None, timeout=None) -> str:
    """Write `stem`.sp in workdir, run ngspice on it, keep `stem`.log; return the log text. With a
    timeout (s), a run that takes longer fails."""
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    deck_path = wd / f"{stem}.sp"
    log_path = wd / f"{stem}.log"
    deck_path.write_text(deck)
    try:
        proc = subprocess.run([ngspice_path(), "-b", str(deck_path.resolve())], cwd=cwd or wd,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DpiError(f"ngspice did not finish {deck_path} in {timeout:.0f} s") from None
    except OSError as exc:
        raise DpiError(f"cannot start ngspice: {exc}") from exc
    log_path.write_text(proc.stdout)
    if proc.returncode != 0:
        raise DpiError(f"ngspice exited with {proc.returncode} on {deck_path} (log {log_path})")
    bad = [ln for ln in proc.stdout.splitlines() if _ERROR.match(ln)]
    if bad:
        raise DpiError(f"ngspice reported an error on {deck_path}: {bad[0].strip()} (log {log_path})")
    return proc.stdout


def _remove_stale(*paths) -> None:
    """Delete what an earlier run left, so that a file this run fails to write is missed, not reused."""
    for p in paths:
        p.unlink(missing_ok=True)


def _control(lines) -> str:
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


def compact_listing(text: str, note: str = "") -> str:
    """The flattened netlist the tool keeps: title, element lines, and one short card per model
    (`.model NAME TYPE level=N`) in place of ngspice's binned, truncated model cards."""
    lines = text.splitlines()
    out = [lines[0].strip() if lines else "* (no title)"]
    if note:
        out.append(f"* {note}")
    seen = set()
    for raw in lines[1:]:
        s = _LISTING_PREFIX.sub("", raw).strip() if _LISTING_PREFIX.match(raw) else raw.strip()
        if not s:
            continue
        low = s.lower()
        if low.startswith(".model"):
            toks = re.split(r"[\s(]+", low)
            if len(toks) < 3:
                raise DpiError(f"ngspice listing: .model card without a type: {s[:80]!r}")
            base = re.sub(r"\.\d+$", "", toks[1])
            if base in seen:
                continue
            seen.add(base)
            lv = re.search(r"\blevel\s*=\s*([0-9.]+)", low)
            out.append(f".model {base} {toks[2]}" + (f" level={lv.group(1)}" if lv else ""))
            continue
        if low.startswith(".option") or low == ".end":
            continue
        out.append(s)
    out.append(".end")
    return "\n".join(out) + "\n"


def flatten(circuit: str, workdir, cwd=None, note: str = "") -> Netlist:
    """ngspice's `listing expand` of the circuit (workdir/listing.txt), kept compact in
    workdir/flat.spice and parsed."""
    wd = Path(workdir).resolve()
    listing = wd / "listing.txt"
    flat = wd / "flat.spice"
    _remove_stale(listing, flat)
    # batch mode wants an analysis; the op here is not read
    run_deck(circuit.rstrip("\n") + "\n" + _control([f"listing expand > {listing}", "op"]), wd,
             "flatten", cwd)
    if not listing.exists():
        raise DpiError(f"ngspice wrote no flattened netlist ({wd / 'flatten.log'})")
    flat.write_text(compact_listing(listing.read_text(), note))
    return read_netlist(flat)


def operating_point(circuit: str, net: Netlist, workdir, cwd=None, ac=None, note: str = ""):
    """Run .op (and, if ac = (points_per_decade, f_start, f_stop, [vectors]), .ac) in one ngspice run.

    Writes workdir/op.txt (the tool's operating-point file) and workdir/ac.txt (wrdata of the
    vectors). Returns (OperatingPoint, (f, {vector: complex array}) or None).
    """
    wd = Path(workdir).resolve()
    opf = wd / "op.txt"
    acf = wd / "ac.txt"
    _remove_stale(opf, acf)
    lines = ["op", *control_code(net, str(opf))]
    if ac:
        ppd, f1, f2, vectors = ac
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"ac dec {ppd} {f1:g} {f2:g}", f"wrdata {acf} " + " ".join(vectors)]
    run_deck(circuit.rstrip("\n") + "\n" + _control(lines), wd, "op", cwd)
    if note and opf.exists():
        opf.write_text(f"* {note}\n" + opf.read_text())
    op = read_opfile(opf)
    acres = read_wrdata(acf, vectors) if ac else None
    return op, acres


def read_wrdata(path, vectors):
    """ngspice wrdata output (wr_singlescale, wr_vecnames) of complex vectors."""
    p = Path(path)
    if not p.exists():
        raise DpiError(f"ngspice wrote no .ac data ({p})")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise DpiError(f"{p}: .ac data has fewer than two points")
    head = lines[0].split()
    want = ["frequency"] + [v.lower() for v in vectors for _ in (0, 1)]
    if [h.lower() for h in head] != want:
        raise DpiError(f"{p}: header {head} is not {want}")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(want):
            raise DpiError(f"{p} line {i}: {len(parts)} columns, {len(want)} expected")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise DpiError(f"{p} line {i}: not numbers: {ln[:60]!r}") from None
    a = np.array(rows)
    f = a[:, 0]
    out = {}
    for k, v in enumerate(vectors):
        out[v.lower()] = a[:, 1 + 2 * k] + 1j * a[:, 2 + 2 * k]
    return f, out


def run_circuit(circuit: str, workdir, cwd=None, ac=None, note: str = ""):
    """Flatten, then operating point (and .ac): (Netlist, OperatingPoint, ac data or None).
    `note` becomes a comment line at the top of flat.spice and op.txt (the command that made them)."""
    net = flatten(circuit, workdir, cwd, note)
    op, acres = operating_point(circuit, net, workdir, cwd, ac, note)
    return net, op, acres

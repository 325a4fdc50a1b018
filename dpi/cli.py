"""Command line: python -m dpi {run,opcode,ugf,loop,poles,bench} ...

Every command prints its figures as `name = value` lines and exits non-zero on any failure.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import DpiError
from .analysis import (Options, least_damped, loop_gain, margins, natural_frequencies, pair_damping,
                       refine_crossing, transfer, unity_crossing, voltage)
from .netlist import read_netlist
from .network import from_netlist
from .opfile import control_code, read_opfile
from .sfg import DEFAULT_MAX_LOOPS, DEFAULT_MAX_STATES


def _si(text: str) -> float:
    suffix = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    t = text.strip().lower()
    for k in sorted(suffix, key=len, reverse=True):
        if t.endswith(k):
            try:
                return float(t[: -len(k)]) * suffix[k]
            except ValueError:
                break
    try:
        return float(t)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def _assign(text: str):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    k, v = text.split("=", 1)
    return k.strip().lower(), _si(v)


def _pair(text: str):
    parts = text.lower().split(",")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"expected NODE,NODE, got {text!r}")
    return tuple(p.strip() for p in parts)


def _common(p):
    p.add_argument("--netlist", required=True, help="flattened netlist (ngspice `listing expand`)")
    p.add_argument("--op", required=True, help="operating-point file (from `python -m dpi run`)")
    p.add_argument("--set", type=_assign, action="append", default=[], metavar="ELEMENT=VALUE",
                   help="override an R, C, L or G value (sizing sweeps), e.g. c.xdut.xcm1.c1=4p")
    p.add_argument("--eliminate", action="append", default=[], metavar="GLOB",
                   help="eliminate matching nodes before the SFG (exact, frequency by frequency)")
    p.add_argument("--short", type=_pair, action="append", default=[], metavar="A,B",
                   help="tie two nodes with 0 V")
    p.add_argument("--ground", action="append", default=[], metavar="NODE", help="set a node to AC ground")
    p.add_argument("--max-loops", type=int, default=DEFAULT_MAX_LOOPS)
    p.add_argument("--max-states", type=int, default=DEFAULT_MAX_STATES)
    p.add_argument("--fmin", type=_si, default=1.0)
    p.add_argument("--fmax", type=_si, default=1e10)
    p.add_argument("--points", type=int, default=50, help="points per decade")


def _load(a):
    netl = read_netlist(a.netlist)
    op = read_opfile(a.op)
    net = from_netlist(netl, op, dict(a.set))
    opts = Options(tuple(a.eliminate), a.max_loops, a.max_states, tuple(a.short), tuple(a.ground))
    n = int(round(np.log10(a.fmax / a.fmin) * a.points)) + 1
    if a.fmin <= 0 or a.fmax <= a.fmin or n < 2:
        raise DpiError("need 0 < --fmin < --fmax")
    f = np.logspace(np.log10(a.fmin), np.log10(a.fmax), n)
    return net, opts, f


def cmd_opcode(a):
    netl = read_netlist(a.netlist)
    print("\n".join(control_code(netl, a.op_file)))


def cmd_run(a):
    from .spice import run_circuit
    text = Path(a.circuit).read_text()
    if ".control" in text.lower():
        raise DpiError(f"{a.circuit}: the circuit must have no .control section (the tool writes it)")
    text = "\n".join(ln for ln in text.splitlines() if ln.strip().lower() != ".end")
    note = f"made by: python -m dpi run {a.circuit} --dir {a.dir} ({_ngspice_version()})"
    netl, op, _ = run_circuit(text, a.dir, cwd=Path.cwd(), note=note)
    print(f"flattened netlist: {Path(a.dir) / 'flat.spice'} ({len(netl.elements)} elements)")
    print(f"operating point: {Path(a.dir) / 'op.txt'} ({len(op.values)} values)")


def _ngspice_version() -> str:
    import subprocess
    from .spice import ngspice_path
    out = subprocess.run([ngspice_path(), "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True).stdout
    for ln in out.splitlines():
        if "ngspice-" in ln:
            return ln.strip(" *")
    return "ngspice"


def cmd_ugf(a):
    net, opts, f = _load(a)
    outs = {"out": voltage(a.out)}
    if a.ref:
        outs["ref"] = voltage(a.ref)

    def h_of(freq):
        t = transfer(net, a.input, outs, freq, opts)
        h = t.values["out"] / t.values["ref"] if a.ref else t.values["out"]
        return h, t

    h, t = h_of(f)
    fc = unity_crossing(f, h)
    print(f"* SFG: {t.nodes} nodes ({len(t.eliminated)} eliminated), {t.loops} loops, "
          f"{t.states} partial sums")
    print(f"dc_gain_db = {20 * np.log10(abs(h[0])):.4f}")
    if fc is None:
        raise DpiError("the gain never falls through 1 in the frequency range")
    i = int(np.searchsorted(f, fc))
    fc = refine_crossing(lambda x: h_of(x)[0], f[max(i - 1, 0)], f[min(i, len(f) - 1)])
    ph = np.degrees(np.angle(h_of(np.array([fc]))[0][0]))
    print(f"ugf_mhz = {fc / 1e6:.6f}")
    print(f"phase_at_ugf_deg = {ph:.3f}")


def cmd_loop(a):
    net, opts, f = _load(a)
    T, info = loop_gain(net, a.probe, f, opts)
    fc, pm, gm_db = margins(f, T)
    print(f"* SFG: {info['nodes']} nodes, {info['loops']} loops, {info['states']} partial sums")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(T[0])):.3f}")
    print(f"ugf_mhz = {fc / 1e6:.6f}")
    print(f"pm_deg = {pm:.3f}")
    print(f"gm_db = {gm_db:.3f}" if gm_db is not None else "gm_db = none (phase stays above -180 deg)")
    # A loop gain alone cannot show a right-half-plane pole: count them on the closed loop.
    p = natural_frequencies(net, opts)
    print(f"rhp_poles = {p.rhp}")
    _pairs(p, a.pair_fmin)


def cmd_poles(a):
    net, opts, _ = _load(a)
    p = natural_frequencies(net, opts)
    shown = p.poles[: a.show]
    for w in shown:
        fz = abs(w) / (2 * np.pi)
        zeta = -w.real / abs(w) if abs(w) > 0 else float("nan")
        print(f"* pole {w.real / (2 * np.pi):+.6e} {w.imag / (2 * np.pi):+.6e}j Hz  "
              f"|f| = {fz:.4e} Hz  zeta = {zeta:.4f}")
    print(f"poles = {len(p.poles)}")
    print(f"dropped = {p.dropped}")
    print(f"rhp_poles = {p.rhp}")
    _pairs(p, a.pair_fmin)


def _pairs(p, f_min):
    low = pair_damping(p.poles, f_min)
    worst = least_damped(p.poles, f_min)
    if low is None:
        print("pair_zeta = none (no complex pole pair)")
        return
    print(f"pair_zeta = {low[0]:.4f}")
    print(f"pair_fn_mhz = {low[1] / 1e6:.4f}")
    print(f"least_damped_zeta = {worst[0]:.4f}")
    print(f"least_damped_fn_mhz = {worst[1] / 1e6:.4f}")


def cmd_bench(a):
    from .bench import run
    run()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dpi", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    p = sub.add_parser("run", help="ngspice: flatten a circuit and write its operating-point file")
    p.add_argument("circuit", help="a deck without .control (title, includes, elements)")
    p.add_argument("--dir", required=True, help="folder for flat.spice, op.txt and ngspice's logs")
    p.set_defaults(func=cmd_run)

    p = sub.add_parser("opcode", help="print the ngspice control code that writes the operating point")
    p.add_argument("--netlist", required=True)
    p.add_argument("--op-file", required=True, help="path the control code writes")
    p.set_defaults(func=cmd_opcode)

    p = sub.add_parser("ugf", help="open-loop unity-gain frequency of V(out)[/V(ref)] from an input source")
    _common(p)
    p.add_argument("--input", required=True, help="the driving V or I source")
    p.add_argument("--out", required=True, help="output node")
    p.add_argument("--ref", help="divide by V(ref): the gain V(out)/V(ref)")
    p.set_defaults(func=cmd_ugf)

    p = sub.add_parser("loop", help="loop gain at a 0 V probe source, phase margin, RHP poles")
    _common(p)
    p.add_argument("--probe", required=True, help="0 V source from the driving side (+) to the loaded side (-)")
    p.add_argument("--pair-fmin", type=_si, default=0.0, help="skip poles below this for the pair")
    p.set_defaults(func=cmd_loop)

    p = sub.add_parser("poles", help="natural frequencies (G + sC), RHP count, non-dominant pair")
    _common(p)
    p.add_argument("--show", type=int, default=12, help="print this many lowest poles")
    p.add_argument("--pair-fmin", type=_si, default=0.0, help="skip poles below this for the pair")
    p.set_defaults(func=cmd_poles)

    p = sub.add_parser("bench", help="the sign-off bench: DPI UGF against ngspice .ac (signoff's environment)")
    p.set_defaults(func=cmd_bench)

    a = ap.parse_args(argv)
    try:
        a.func(a)
    except DpiError as exc:
        print(f"dpi: error: {exc}", file=sys.stderr)
        return 1
    return 0

"""Command line: python -m dpi {run,opcode,ugf,loop,poles,bench} ...

Every command prints its figures as `name = value` lines and exits non-zero on any failure. Lines
that start with `*` are remarks; a figure that does not exist (no gain margin in the sweep, no
complex pole pair) is a remark, never a number. dc_gain_db and dc_loop_gain_db are taken at s = 0.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import DpiError
from .analysis import (Options, dc_loop_gain, dc_transfer, least_damped, loop_gain, margins,
                       natural_frequencies, pair_damping, refine_crossing, transfer, unity_crossing,
                       voltage)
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
    p.add_argument("--scale", type=_assign, action="append", default=[], metavar="GLOB=FACTOR",
                   help="multiply every R, C, L or G element matching GLOB by FACTOR")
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


def _values(netl, op, sets, scales):
    """Element overrides: --set NAME=VALUE, and --scale GLOB=FACTOR on the evaluated values."""
    import fnmatch
    from .network import element_value
    values = dict(sets)
    for pattern, factor in scales:
        hits = [e for e in netl.elements if e.kind in "rclg" and fnmatch.fnmatchcase(e.name, pattern)]
        if not hits:
            raise DpiError(f"--scale {pattern}: no R, C, L or G element matches")
        for e in hits:
            values[e.name] = values.get(e.name, element_value(e, op)) * factor
    return values


def _load(a):
    netl = read_netlist(a.netlist)
    op = read_opfile(a.op)
    net = from_netlist(netl, op, _values(netl, op, a.set, a.scale))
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
    print(f"dc_gain_db = {_db(_dc_ratio(dc_transfer(net, a.input, outs, opts), a.ref)):.4f}")
    if fc is None:
        raise DpiError("the gain never falls through 1 in the frequency range")
    i = int(np.searchsorted(f, fc))
    fc = refine_crossing(lambda x: h_of(x)[0], f[max(i - 1, 0)], f[min(i, len(f) - 1)])
    ph = np.degrees(np.angle(h_of(np.array([fc]))[0][0]))
    print(f"ugf_mhz = {fc / 1e6:.6f}")
    print(f"phase_at_ugf_deg = {ph:.3f}")


def _dc_ratio(values, ref):
    """V(out) at DC, over V(ref) where a reference node is given."""
    if not ref:
        return values["out"]
    if values["ref"] == 0:
        raise DpiError(f"V({ref}) is zero at DC: the gain V(out)/V(ref) has no DC value")
    return values["out"] / values["ref"]


def _db(h):
    if h == 0:
        raise DpiError("the transfer is zero at DC: no DC gain in dB")
    return 20 * np.log10(abs(h))


def cmd_loop(a):
    net, opts, f = _load(a)
    T, info = loop_gain(net, a.probe, f, opts)
    fc, pm, gm_db = margins(f, T)
    print(f"* SFG: {info['nodes']} nodes, {info['loops']} loops, {info['states']} partial sums")
    print(f"dc_loop_gain_db = {_db(dc_loop_gain(net, a.probe, opts)):.3f}")
    print(f"ugf_mhz = {fc / 1e6:.6f}")
    print(f"pm_deg = {pm:.3f}")
    if gm_db is None:
        print(f"* gm_db: the phase does not reach -180 deg above the crossover up to {f[-1]:g} Hz; "
              "no gain margin is printed")
    else:
        print(f"gm_db = {gm_db:.3f}")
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
        print("* pair_zeta: no complex pole pair; no damping is printed")
        return
    print(f"pair_zeta = {low[0]:.4f}")
    print(f"pair_fn_mhz = {low[1] / 1e6:.4f}")
    print(f"least_damped_zeta = {worst[0]:.4f}")
    print(f"least_damped_fn_mhz = {worst[1] / 1e6:.4f}")


def _vary(text: str):
    """LABEL=GLOB:F1,F2,..."""
    try:
        label, rest = text.split("=", 1)
        pattern, factors = rest.rsplit(":", 1)
        return label.strip(), pattern.strip().lower(), [float(x) for x in factors.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected LABEL=GLOB:F1,F2,..., got {text!r}") from None


def cmd_size(a):
    """Closed loop at each photocurrent (ngspice operating point), then the loop gain by DPI for
    every combination of the varied element groups; prints a Markdown table."""
    import fnmatch
    import gc
    import itertools
    from .bench import SIZE_KEEP, loop_circuit
    from .network import element_value
    from .spice import run_circuit
    header = Path(a.header).resolve()
    leaves = [str(Path(x).resolve()) for x in a.leaves]
    core = Path(a.core).resolve()
    for p in [header, core, *map(Path, leaves)]:
        if not Path(p).is_file():
            raise DpiError(f"{p} does not exist")
    n = int(round(np.log10(a.fmax / a.fmin) * a.points)) + 1
    f = np.logspace(np.log10(a.fmin), np.log10(a.fmax), n)
    groups = a.vary or [("none", "", [1.0])]
    # Each group is shown as the sum of its elements' values (parallel capacitors, series resistors),
    # in the unit of the element letter that its pattern starts with.
    units = {"c": ("pF", 1e12), "r": ("kOhm", 1e-3), "l": ("nH", 1e9), "g": ("mS", 1e3)}
    for label, pattern, _ in groups:
        if pattern and pattern[0] not in units:
            raise DpiError(f"--vary {label}: the pattern {pattern!r} must start with an element letter (r, c, l or g)")
    print("* python -m dpi " + " ".join(sys.argv[1:]))
    cols = ["Iph (uA)"] + [f"{g[0]} ({units[g[1][0]][0]})" if g[1] else g[0] for g in groups] + \
        ["fc (MHz)", "PM (deg)", "GM (dB)", "RHP poles", "least-damped pair zeta", "at (MHz)"]
    print("| " + " | ".join(cols) + " |")
    print("|" + "---|" * len(cols))
    for iph in a.iph:
        d = Path(a.dir) / f"iph_{iph * 1e6:g}u"
        netl, op, _ = run_circuit(loop_circuit(str(header), leaves, str(core), iph, a.range), d,
                                  cwd=Path.cwd())
        base = {}
        for label, pattern, _ in groups:
            if not pattern:
                continue
            hits = [e for e in netl.elements if e.kind in "rclg" and fnmatch.fnmatchcase(e.name, pattern)]
            if not hits:
                raise DpiError(f"--vary {label}: no element matches {pattern}")
            base[label] = {e.name: element_value(e, op) for e in hits}
        for combo in itertools.product(*[g[2] for g in groups]):
            values, shown = {}, []
            for (label, pattern, _), k in zip(groups, combo):
                if pattern:
                    values.update({nm: v * k for nm, v in base[label].items()})
                    shown.append(f"{sum(base[label].values()) * k * units[pattern[0]][1]:.3f}")
            net = from_netlist(netl, op, values)
            opts = Options(max_loops=a.max_loops, max_states=a.max_states)
            # the graph keeps the loop's own nodes (every other is eliminated first, exactly), as the dpi
            # bench does: the switch drivers, the buffers and Rf2's forty units would multiply its loops
            T, _ = loop_gain(net, "vprobe", f, Options(max_loops=a.max_loops, max_states=a.max_states,
                                                       keep=SIZE_KEEP))
            fc, pm, gm_db = margins(f, T)
            p = natural_frequencies(net, opts)
            worst = least_damped(p.poles)
            row = [f"{iph * 1e6:g}", *shown, f"{fc / 1e6:.3f}", f"{pm:.1f}",
                   f"{gm_db:.1f}" if gm_db is not None else "none", str(p.rhp),
                   f"{worst[0]:.3f}" if worst else "none", f"{worst[1] / 1e6:.1f}" if worst else "-"]
            print("| " + " | ".join(row) + " |", flush=True)
            # each row's graph and its partial sums hold reference cycles; freed now, not at the end
            del net, T, p
            gc.collect()


def cmd_bench(a):
    from .bench import run, run_stability
    (run_stability if a.stability else run)()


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

    p = sub.add_parser("size", help="loop gain table of the closed loop over photocurrents and element values")
    p.add_argument("--header", required=True, help="model library lines, .temp, .param vdd")
    p.add_argument("--leaves", action="append", required=True, help="leaf subcircuit file(s)")
    p.add_argument("--core", default="netlist/susmon_core.spice")
    p.add_argument("--dir", required=True, help="run folder")
    p.add_argument("--iph", type=lambda t: [_si(x) for x in t.split(",")], default=[0.0, 20e-6, 40e-6])
    p.add_argument("--range", type=int, choices=(1, 2), default=1,
                   help="the range whose switches are on")
    p.add_argument("--vary", type=_vary, action="append", default=[], metavar="LABEL=GLOB:F1,F2",
                   help="scale the matching elements (their evaluated values) by each factor")
    p.add_argument("--fmin", type=_si, default=1.0)
    p.add_argument("--fmax", type=_si, default=1e10)
    p.add_argument("--points", type=int, default=25, help="points per decade")
    p.add_argument("--max-loops", type=int, default=DEFAULT_MAX_LOOPS)
    p.add_argument("--max-states", type=int, default=DEFAULT_MAX_STATES)
    p.set_defaults(func=cmd_size)

    p = sub.add_parser("bench", help="the sign-off bench: DPI UGF against ngspice .ac (signoff's environment)")
    p.add_argument("--stability", action="store_true",
                   help="instead: the closed loop's right-half-plane poles and least-damped pair at $SIGNOFF_IPH")
    p.set_defaults(func=cmd_bench)

    a = ap.parse_args(argv)
    try:
        a.func(a)
    except DpiError as exc:
        print(f"dpi: error: {exc}", file=sys.stderr)
        return 1
    return 0

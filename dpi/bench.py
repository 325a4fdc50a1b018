"""The `dpi` bench of the sign-off configuration: the open-loop unity-gain frequency of
susmon_core by the DPI tool against ngspice .ac, at the corner that signoff sets.

Bench circuit (as benches/common.inc): photodiode 2 pF and 50 MOhm from
IN to AVSS with its junction (a bench diode, cathode IN), REF = 0.35 V through 1 kOhm, IBIAS =
10 uA from AVDD into the IBIAS pin with 10 MOhm across it, AVDD = vdd through 1 Ohm, load 5 pF and
100 kOhm on OUT. The core's CM pin (Cm1's top plate) is tied to OUT. The loop is closed at DC
only: 1e9 H from OUT to FB, and the AC stimulus enters FB through 1 F, so that IN follows FB
through Rf and the photodiode. The open-loop gain is V(OUT)/V(IN).

ngspice runs twice in $SIGNOFF_DIR: `listing expand` (the flattened netlist), then .op (the
operating-point file) and .ac in one run. The tool reads both and evaluates V(OUT)/V(IN) by DPI
and Mason's rule on ngspice's frequency grid, refines its crossing by Brent's method, and prints

    ugf_error_pct = 100 (DPI UGF - ngspice UGF) / ngspice UGF
    dpi_ugf_mhz = ...
    spice_ugf_mhz = ...
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import DpiError
from .analysis import Options, refine_crossing, transfer, unity_crossing, voltage
from .network import from_netlist
from .spice import run_circuit

CORE = Path("netlist") / "susmon_core.spice"
AC = (50, 1.0, 1e10)      # points per decade, start, stop (Hz)
# The nodes that the dpi bench keeps in its signal flow graph: the loop's input and output, the feedback
# pin and the three amplifier nodes (stage-1, stage-2 and mirror outputs). Every other node is eliminated
# first (Kron reduction at each frequency, exact), so the graph stays small on the extracted netlist,
# whose coupling capacitances would otherwise join every node to every other and multiply the loops.
KEEP = ("in", "out", "fb", "xdut.n1", "xdut.n2", "xdut.*g6")
# The nodes that `python -m dpi size` keeps in the closed loop's graph: the dpi bench's and the probe's
# neighbours that its loop gain reads (the supply, the stage-3 sink's cascode nodes, the feedback feet,
# and the substrate nodes of the two resistor units on FB, RF1 and R2U40); no node of the switch
# drivers or the buffers, and none inside the resistors' chains.
SIZE_KEEP = KEEP + ("avdd", "xdut.vbnc", "xdut.xs3.ns", "xdut.xfb.x1", "xdut.xfb.x2", "xdut.xfb.xrf1.rb",
                     "xdut.xfb.xr2u40.rb")

# The common bench (benches/common.inc) around the core: supply through 1 Ohm, the
# photodiode (2 pF, 50 MOhm, its junction with cathode IN) and its photocurrent leaving IN, REF through
# 1 kOhm, IBIAS 10 uA with 10 MOhm, 5 pF and 100 kOhm load. CM is tied to OUT, so that Cm1 closes
# around the amplifier as in susmon; each circuit below says how it joins OUT and FB.
# IBIAS is an ideal 10 uA source here, not the benches' compliant B-source (benches/common.inc): the
# tool's netlist reader refuses behavioural sources, which have no small-signal stamp it can read
# from the operating point. The two give the same 10 uA (within 0.5%) wherever the pin sits more than
# 0.15 V below AVDD, and a current source is open in the small-signal network either way.
# The switch inputs F1 S1 F2 S2 come from VCCD sources through the kit's standard-cell buffer, as in
# the row benches (benches/common.inc and range.inc), for the range that the parameter range selects.
COMMON = """\
xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
.param range={range}
vvccd vccd 0 {{vccd}}
vf1in f1_in 0 {{range == 1 ? vccd : 0}}
vs1in s1_in 0 {{range == 1 ? vccd : 0}}
vf2in f2_in 0 {{range == 2 ? vccd : 0}}
vs2in s2_in 0 {{range == 2 ? vccd : 0}}
xbf1 f1_in 0 0 vccd vccd f1 sky130_fd_sc_hd__buf_2
xbs1 s1_in 0 0 vccd vccd s1 sky130_fd_sc_hd__buf_2
xbf2 f2_in 0 0 vccd vccd f2 sky130_fd_sc_hd__buf_2
xbs2 s2_in 0 0 vccd vccd s2 sky130_fd_sc_hd__buf_2
crdy rdy 0 2f
vdd vsup 0 {{vdd}}
rdd vsup avdd 1
cpd in 0 2p
rpd in 0 50meg
dpd 0 in dpd_bench
.model dpd_bench d(is=1e-12 n=1)
ipd in 0 dc {iph}
vref vref_src 0 0.35
rref vref_src ref 1k
ibias avdd ibias 10u
rib avdd ibias 10meg
cload out 0 5p
rload out 0 100k
"""

# The dpi bench: no photocurrent, the loop closed at DC only, the AC stimulus into FB.
BENCH = "* DPI bench: the common bench, loop closed at DC only\n" + COMMON.format(iph=0, range="{range}") + """\
lfb out fb 1e9
cfb stim fb 1
vstim stim 0 dc 0 ac 1
"""

# The sizing and stability circuit: OUT, CM and FB joined as in susmon, CM on OUT and the loop
# closed through a 0 V probe from OUT (the amplifier and Cm1 drive it) to FB (Rf and Cf).
LOOP = "* DPI sizing circuit: the common bench, loop closed through a 0 V probe\n" + COMMON + """\
vprobe out fb dc 0
"""


def loop_circuit(header: str, leaves, core: str | None, iph: float, rng: int = 1) -> str:
    """The closed loop at a photocurrent in range rng (1 or 2), for `python -m dpi size`. core is None
    where the netlists in leaves define susmon_core themselves (the drawn core's extraction)."""
    return "\n".join([f"* DPI sizing: susmon_core closed loop, Iph = {iph:g} A, range {rng}",
                       f".include {header}",
                       *[f".include {x}" for x in leaves], *([f".include {core}"] if core else []),
                       LOOP.format(iph=f"{iph:g}", range=_check_range(rng))])


def _check_range(rng) -> int:
    if rng not in (1, 2):
        raise DpiError(f"range {rng!r} is neither 1 nor 2")
    return rng


def signoff_range() -> int:
    """The range that signoff sets ($SIGNOFF_RANGE, from a row's `at`); 1, the decks' default, where
    it sets none."""
    text = os.environ.get("SIGNOFF_RANGE")
    if text is None:
        return 1
    try:
        value = float(text)
    except ValueError:
        raise DpiError(f"$SIGNOFF_RANGE is {text!r}, not a range") from None
    if value not in (1.0, 2.0):
        raise DpiError(f"$SIGNOFF_RANGE is {text!r}: the ranges are 1 and 2")
    return int(value)


def _env(name):
    v = os.environ.get(name)
    if not v:
        raise DpiError(f"${name} is not set (the bench runs under signoff, which sets it)")
    return v


def circuit(header: str, leaves: str, core: str | None, title: str, rng: int = 1) -> str:
    """The dpi bench's circuit in range rng; core is None where leaves defines susmon_core itself."""
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {leaves}",
        *([f".include {core}"] if core else []),
        BENCH.replace("{range}", str(_check_range(rng))),
    ])


def signoff_inputs():
    """The model header, the cells' netlist and the run folder that signoff names, and the core
    netlist; each must exist. Where signoff's netlist is the drawn core's extraction it defines
    susmon_core itself, and the hand-written core is not included (core is None)."""
    header = Path(_env("SIGNOFF_HEADER")).resolve()
    leaves = Path(_env("SIGNOFF_NETLIST")).resolve()
    workdir = Path(_env("SIGNOFF_DIR")).resolve()
    for p in (header, leaves):
        if not p.is_file():
            raise DpiError(f"{p} does not exist")
    if re.search(r"^\s*\.subckt\s+susmon_core\s", leaves.read_text(errors="replace"), re.I | re.M):
        return header, leaves, workdir, None
    core = (Path.cwd() / CORE).resolve()
    if not core.is_file():
        raise DpiError(f"{CORE} does not exist (the command starts in the repository root)")
    return header, leaves, workdir, core


def run(out=sys.stdout) -> dict:
    header, leaves, workdir, core = signoff_inputs()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    rng = signoff_range()
    title = f"dpi bench: susmon_core open loop, corner {corner}, range {rng}"
    ckt = circuit(str(header), str(leaves), str(core) if core else None, title, rng)
    netl, op, (f, vec) = run_circuit(ckt, workdir, cwd=Path.cwd(),
                                     ac=(AC[0], AC[1], AC[2], ["v(out)", "v(in)"]))
    h_spice = vec["v(out)"] / vec["v(in)"]
    f_spice = unity_crossing(f, h_spice)
    if f_spice is None:
        raise DpiError("ngspice: |V(OUT)/V(IN)| never falls through 1 between "
                       f"{AC[1]:g} and {AC[2]:g} Hz")
    net = from_netlist(netl, op)
    opts = Options(keep=KEEP)
    outs = {"out": voltage("out"), "in": voltage("in")}

    def h_dpi(freq):
        t = transfer(net, "vstim", outs, freq, opts)
        return t.values["out"] / t.values["in"], t

    h, info = h_dpi(f)
    f0 = unity_crossing(f, h)
    if f0 is None:
        raise DpiError("DPI: |V(OUT)/V(IN)| never falls through 1 in the frequency range")
    i = int(np.searchsorted(f, f0))
    f_dpi = refine_crossing(lambda x: h_dpi(x)[0], f[max(i - 1, 0)], f[min(i, len(f) - 1)])
    err = 100.0 * (f_dpi - f_spice) / f_spice
    dc_spice = 20 * np.log10(abs(h_spice[0]))
    dc_dpi = 20 * np.log10(abs(h[0]))
    print(f"* corner {corner}: SFG of {info.nodes} nodes, {info.loops} loops, "
          f"{info.states} partial sums; open-loop gain at {f[0]:g} Hz: "
          f"DPI {dc_dpi:.2f} dB, ngspice {dc_spice:.2f} dB", file=out)
    print(f"ugf_error_pct = {err:.4f}", file=out)
    print(f"dpi_ugf_mhz = {f_dpi / 1e6:.6f}", file=out)
    print(f"spice_ugf_mhz = {f_spice / 1e6:.6f}", file=out)
    return {"ugf_error_pct": err, "dpi_ugf_mhz": f_dpi / 1e6, "spice_ugf_mhz": f_spice / 1e6}


def run_stability(out=sys.stdout) -> dict:
    """The `stability` bench: the closed loop's natural frequencies at the photocurrent that signoff
    sets ($SIGNOFF_IPH), from the same operating point and admittances as the DPI analysis.

    A Tian probe at OUT-FB opens only the outer loop; the RNMC inner loops stay closed, and a
    right-half-plane pole pair of theirs reads as phase lead, so a phase margin alone does not show
    stability. This bench counts the closed loop's right-half-plane poles (rhp_poles, which must be
    0) and prints the damping and frequency of its least-damped complex pair."""
    header, leaves, workdir, core = signoff_inputs()
    iph_text = _env("SIGNOFF_IPH")
    try:
        iph = float(iph_text.lower().replace("u", "e-6").replace("n", "e-9"))
    except ValueError:
        raise DpiError(f"$SIGNOFF_IPH is {iph_text!r}, not a photocurrent") from None
    netl, op, _ = run_circuit(loop_circuit(str(header), [str(leaves)], str(core) if core else None, iph,
                                           signoff_range()), workdir, cwd=Path.cwd())
    from .analysis import least_damped, natural_frequencies
    poles = natural_frequencies(from_netlist(netl, op), Options())
    worst = least_damped(poles.poles)
    print(f"* corner {os.environ.get('SIGNOFF_CORNER', '?')}, Iph = {iph:g} A: {len(poles.poles)} finite "
          f"natural frequencies, {poles.dropped} infinite ones dropped", file=out)
    print(f"rhp_poles = {poles.rhp}", file=out)
    if worst is None:
        raise DpiError("the closed loop has no complex pole pair: the circuit is not the RNMC loop expected")
    print(f"least_damped_zeta = {worst[0]:.4f}", file=out)
    print(f"least_damped_fn_mhz = {worst[1] / 1e6:.4f}", file=out)
    return {"rhp_poles": poles.rhp, "least_damped_zeta": worst[0], "least_damped_fn_mhz": worst[1] / 1e6}

"""The `model` bench of the sign-off configuration: susmon_amp fitted to the transistors at the run's
corner and compared with them in the same closed loop.

At Iph = 0, 20 and 40 uA, ngspice runs in $SIGNOFF_DIR, with signoff's model header and netlist (the
drawn core's extraction, or its schematic with --schematic) and the common bench (benches/common.inc):

1. block simulations of the amplifier: the core with CM on OUT, the loop closed at DC only (1e9 H from
   OUT to FB) and the AC entering FB through 1 F, so that IN follows FB through Rf: the open-loop gain
   V(OUT) / (V(REF) - V(IN)), the current into IN over V(IN), the supply path V(OUT) / V(AVDD) with the
   AC on the AVDD source, and the output impedance with 1 A into OUT; the operating point (output
   level, input offset, the core's supply current, the IBIAS pin); and once, open loop at DC, the output
   swing with IN 0.1 V above and below REF;
2. the fit (model/fit.py) of every parameter of model/susmon_amp.va from those runs, nothing typed in;
3. the closed loop as in susmon, once on the transistors and once on the model with the kit's Rf and
   Cf (the susmon_feedback leaf), the photodiode and the load: the transimpedance V(OUT) / Iph and the
   supply rejection V(AVDD) / V(OUT);
4. the same closed loops in range 2 (the range-2 switch inputs) at 0, 4 and 8 uA, with the card of
   step 2 (the amplifier is the same in both ranges): the transimpedance alone.

It prints, at each photocurrent, the closed-loop -3 dB bandwidth of both and its error, and the 1 MHz
supply-rejection error in dB; in range 2 the bandwidths and their error; then

    bw_error_pct       the bandwidth error of largest magnitude of the three (row model_bw)
    bw_error_r2_pct    range 2's bandwidth error of largest magnitude of its three (row model_bw_r2)
    psrr_1m_error_db   the 1 MHz rejection error of largest magnitude (model less transistors)
    psrr_1m_db         the model's least 1 MHz rejection of the three

and writes the fitted card to $SIGNOFF_DIR/susmon_amp.model. Any failed simulation or fit exits
non-zero.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from dpi import DpiError
from dpi.bench import signoff_inputs
from dpi.spice import read_wrdata, run_deck

from . import ModelError
from .fit import Block, bandwidth_3db, fit_point, model_card, model_parameters, rejection_db, worst

IPH = (0.0, 20e-6, 40e-6)
IPH_R2 = (0.0, 4e-6, 8e-6)     # range 2's bandwidth comparison (0 to 8 uA)
COMMON = Path("benches") / "common.inc"
RANGE_INC = Path("benches") / "range.inc"
FEEDBACK = Path("build") / "netlist" / "susmon_feedback.spice"
DRIVER = Path("build") / "netlist" / "susmon_driver.spice"
# The model is fitted in range 1 (20 kOhm) and compared in both ranges: the switch inputs as range.inc
# sets them, from VCCD through the standard-cell buffers of the common bench.
RANGE = 1
OSDI = Path("build") / "model" / "susmon_amp.osdi"
C_LOAD, R_LOAD, C_PD, R_PD = 5e-12, 100e3, 2e-12, 50e6     # as benches/common.inc writes them
AC_BLOCK = "ac dec 20 0.1 1g"
AC_LOOP = "ac dec 50 100 1g"
F_REF = 1e3            # the transimpedance's low-frequency reference for the -3 dB point
F_PSRR = 1e6           # the supply-rejection figure's frequency (row psrr_1m)
SWING_DRIVE = 0.1      # IN against REF in the open-loop swing runs (V)
CARD = "susmon_amp_fit"
INA = "xdut.ina"       # stage 1's inverting input inside the core (labelled in the layout)

# REF from 0.35 V through 1 kOhm; AVDD from its source through the bench's 1 Ohm
REF_SOURCE = """\
vref ref_src 0 dc 0.35
rref ref_src ref 1k
"""
SOURCES = """\
vavdd avdd_src 0 dc {vdd} ac 0
ravdd avdd_src avdd 1
""" + REF_SOURCE

# the closed loop, as susmon ties the core (OUT, CM and FB joined), and on the model with the kit's Rf
# and Cf (model/ripple.py runs the same two circuits)
TRANSISTOR_LOOP = "xdut avdd 0 in ref ibias out out out f1 s1 f2 s2 rdy susmon_core"
# the model's inverting input is INA, behind the sense switches of the two-range feedback leaf, whose
# switch gates the kit-level drivers set from the buffered switch inputs
MODEL_LOOP = "\n".join([
    f"namp avdd 0 ref ina ibias out {CARD}",
    "xfb out in ina 0 g1f g1s g2f g2s susmon_feedback",
    "xdf1 avdd 0 f1 g1f susmon_driver",
    "xds1 avdd 0 s1 g1s susmon_driver",
    "xdf2 avdd 0 f2 g2f susmon_driver",
    "xds2 avdd 0 s2 g2s susmon_driver",
])

CONTROL_HEAD = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
"""


def _label(iph):
    return f"{iph * 1e6:.0f}u"


def _env_float(name):
    v = os.environ.get(name)
    if v is None:
        raise ModelError(f"${name} is not set (the bench runs under signoff, which sets it)")
    try:
        return float(v)
    except ValueError:
        raise ModelError(f"${name} = {v!r} is not a number") from None


class Inputs:
    """The files a run needs, each checked to exist; paths absolute."""

    def __init__(self):
        try:
            header, netlist, workdir, core = signoff_inputs()
        except DpiError as exc:
            raise ModelError(str(exc)) from None
        root = Path.cwd()
        self.header, self.netlist, self.workdir = header, netlist, workdir
        self.core = core
        self.common = (root / COMMON).resolve()
        self.range_inc = (root / RANGE_INC).resolve()
        self.feedback = (root / FEEDBACK).resolve()
        self.driver = (root / DRIVER).resolve()
        self.osdi = (root / OSDI).resolve()
        for p, what in ((self.common, "the common bench"), (self.range_inc, "the range's switch inputs"),
                        (self.feedback, "the feedback leaf's netlist"),
                        (self.driver, "the switch driver leaf's netlist"),
                        (self.osdi, "the compiled model (make builds it)")):
            if not p.is_file():
                raise ModelError(f"{what} is not at {p}")
        self.vdd = _env_float("SIGNOFF_VDD")

    def includes(self, transistors=True, rng=RANGE):
        lines = [f".include {self.header}"]
        if transistors:
            lines.append(f".include {self.netlist}")
            if self.core:
                lines.append(f".include {self.core}")
        lines.append(f".include {self.common}")
        if rng is not None:
            lines.append(f".param range={rng}")
            lines.append(f".include {self.range_inc}")
        return "\n".join(lines)


def _run(inp: Inputs, deck: str, stem: str) -> str:
    """Run a deck in the run's folder; its log's text."""
    try:
        return run_deck(deck, inp.workdir, stem)
    except DpiError as exc:
        raise ModelError(str(exc)) from None


def _read(inp: Inputs, name, vectors):
    path = inp.workdir / name
    try:
        f, data = read_wrdata(path, vectors)
    except DpiError as exc:
        raise ModelError(str(exc)) from None
    for k, v in data.items():
        if not np.all(np.isfinite(v)):
            raise ModelError(f"{path}: a value of {k} is not finite")
    return f, data


def _fresh(inp: Inputs, *names):
    for n in names:
        (inp.workdir / n).unlink(missing_ok=True)


def block_deck(inp: Inputs, iph: float) -> str:
    tag = _label(iph)
    return "\n".join([
        f"* model bench: block simulations of the amplifier at Iph = {iph:g} A (CM on OUT, loop closed at DC only)",
        inp.includes(),
        f".param iph={iph:g}",
        SOURCES,
        "* the core's own supply current and the IBIAS pin's current, each through 0 V",
        "vmdd avdd avdd_core 0",
        "vmib ibias ibias_core 0",
        "xdut avdd_core 0 in ref ibias_core out out fb f1 s1 f2 s2 rdy susmon_core",
        "lfb out fb 1e9",
        "cfb stim fb 1",
        "vstim stim 0 dc 0 ac 1",
        "iinj 0 out dc 0 ac 0",
        CONTROL_HEAD + "op",
        f"wrdata op_{tag}.dat v(out) v(in) v(ref) i(vmdd) v(ibias_core) i(vmib) v({INA})",
        AC_BLOCK,
        f"wrdata gain_{tag}.dat v(out) v(in) v(ref) i(vstim)",
        "alter vstim ac=0",
        "alter vavdd ac=1",
        AC_BLOCK,
        f"wrdata supply_{tag}.dat v(out) v(avdd)",
        "alter vavdd ac=0",
        "alter iinj ac=1",
        AC_BLOCK,
        f"wrdata zout_{tag}.dat v(out)",
        ".endc",
        ".end",
        "",
    ])


def swing_deck(inp: Inputs) -> str:
    return "\n".join([
        "* model bench: the output swing, open loop at DC: IN driven 0.1 V below, then above REF",
        inp.includes(),
        ".param iph=0",
        SOURCES,
        f"vin_drive in 0 dc {0.35 - SWING_DRIVE:g}",
        "xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core",
        CONTROL_HEAD + "op",
        "wrdata swing_hi.dat v(out) v(in)",
        f"alter vin_drive dc={0.35 + SWING_DRIVE:g}",
        "op",
        "wrdata swing_lo.dat v(out) v(in)",
        ".endc",
        ".end",
        "",
    ])


def loop_control(tag: str, supply: bool = True) -> str:
    lines = [AC_LOOP, f"wrdata {tag}_zt.dat v(out)"]
    if supply:
        lines += ["alter ipd ac=0", "alter vavdd ac=1", AC_LOOP, f"wrdata {tag}_sup.dat v(out) v(avdd)"]
    return "\n".join(lines)


def _loop_tag(kind: str, iph: float, rng: int) -> str:
    return f"{kind}_{_label(iph)}" if rng == RANGE else f"{kind}_r{rng}_{_label(iph)}"


def transistor_loop_deck(inp: Inputs, iph: float, rng: int = RANGE) -> str:
    tag = _loop_tag("tr", iph, rng)
    return "\n".join([
        f"* model bench: the closed loop on the transistors (OUT, CM and FB joined), range {rng}, "
        f"Iph = {iph:g} A",
        inp.includes(rng=rng),
        f".param iph={iph:g} iph_ac=1",
        SOURCES,
        TRANSISTOR_LOOP,
        CONTROL_HEAD + "op",
        loop_control(tag, supply=rng == RANGE),
        ".endc",
        ".end",
        "",
    ])


def model_loop_deck(inp: Inputs, iph: float, card: str, rng: int = RANGE) -> str:
    tag = _loop_tag("va", iph, rng)
    return "\n".join([
        f"* model bench: the closed loop on susmon_amp with the kit's Rf and Cf, range {rng}, "
        f"Iph = {iph:g} A",
        inp.includes(transistors=False, rng=rng),
        f".include {inp.feedback}",
        f".include {inp.driver}",
        f".param iph={iph:g} iph_ac=1",
        SOURCES,
        MODEL_LOOP,
        card,
        ".control",
        f"pre_osdi {inp.osdi}",
        CONTROL_HEAD.replace(".control\n", "") + "op",
        loop_control(tag, supply=rng == RANGE),
        ".endc",
        ".end",
        "",
    ])


def _read_op(inp, name, vectors):
    """An operating point written by wrdata: a header line and one row of real values (wrdata puts
    the plot's scale first; the vectors asked for are found by name)."""
    path = inp.workdir / name
    if not path.is_file():
        raise ModelError(f"ngspice wrote no operating point ({path})")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise ModelError(f"{path}: not one operating point (a header and one row)")
    head = [h.lower() for h in lines[0]]
    out = {}
    for v in vectors:
        v = v.lower()
        if head.count(v) != 1:
            raise ModelError(f"{path}: {v} is not in the header once")
        try:
            out[v] = float(lines[1][head.index(v)])
        except ValueError:
            raise ModelError(f"{path}: {v} is not a number") from None
        if not np.isfinite(out[v]):
            raise ModelError(f"{path}: {v} is not finite")
    return out


def offset(op) -> float:
    """The amplifier's input offset: V(INA) - V(REF). Not V(IN): the photocurrent's drop across the
    force switch lies between IN and the selected foot, which the amplifier holds at REF through the
    sense switch."""
    return op[f"v({INA})"] - op["v(ref)"]


def blocks(inp: Inputs, iph: float):
    tag = _label(iph)
    files = [f"op_{tag}.dat", f"gain_{tag}.dat", f"supply_{tag}.dat", f"zout_{tag}.dat"]
    _fresh(inp, *files)
    _run(inp, block_deck(inp, iph), f"block_{tag}")
    op = _read_op(inp, files[0], ["v(out)", "v(in)", "v(ref)", "i(vmdd)", "v(ibias_core)", "i(vmib)",
                                  f"v({INA})"])
    f, g = _read(inp, files[1], ["v(out)", "v(in)", "v(ref)", "i(vstim)"])
    f2, s = _read(inp, files[2], ["v(out)", "v(avdd)"])
    f3, z = _read(inp, files[3], ["v(out)"])
    if not (np.array_equal(f, f2) and np.array_equal(f, f3)):
        raise ModelError(f"the block simulations at {tag} are not on one frequency grid")
    block = Block(f=f, gain=g["v(out)"] / (g["v(ref)"] - g["v(in)"]),
                  supply=s["v(out)"] / s["v(avdd)"], z_out=z["v(out)"],
                  y_in=-g["i(vstim)"] / g["v(in)"], vo=op["v(out)"], vos=offset(op),
                  c_load=C_LOAD, r_load=R_LOAD, c_pd=C_PD,
                  # the current OUT sources (load, and the photocurrent and the photodiode's shunt
                  # through Rf) is the model's output current: the quiescent current is the rest
                  idd=op["i(vmdd)"] - (op["v(out)"] / R_LOAD + iph + op["v(in)"] / R_PD))
    return block, op


def swing(inp: Inputs):
    _fresh(inp, "swing_hi.dat", "swing_lo.dat")
    _run(inp, swing_deck(inp), "swing")
    hi = _read_op(inp, "swing_hi.dat", ["v(out)", "v(in)"])["v(out)"]
    lo = _read_op(inp, "swing_lo.dat", ["v(out)", "v(in)"])["v(out)"]
    if not lo < hi:
        raise ModelError(f"the open-loop output does not swing: {lo:.4f} V low, {hi:.4f} V high")
    return lo, hi


def closed_loop(inp: Inputs, tag: str, supply: bool = True):
    """(bandwidth, 1 MHz rejection, (f, transimpedance, supply gain)); without the supply run (range 2)
    the rejection and the supply gain are None."""
    f, zt = _read(inp, f"{tag}_zt.dat", ["v(out)"])
    bw = bandwidth_3db(f, zt["v(out)"], F_REF)
    if not supply:
        return bw, None, (f, zt["v(out)"], None)
    f2, sup = _read(inp, f"{tag}_sup.dat", ["v(out)", "v(avdd)"])
    if not np.array_equal(f, f2):
        raise ModelError(f"the closed-loop runs {tag} are not on one frequency grid")
    psrr = rejection_db(f2, sup["v(out)"], sup["v(avdd)"], F_PSRR)
    return bw, psrr, (f, zt["v(out)"], sup["v(out)"] / sup["v(avdd)"])


def fit(inp: Inputs):
    """The block simulations at 0, 20 and 40 uA and the swing, and the fit: (points, parameters, card).
    The card is also written to $SIGNOFF_DIR/susmon_amp.model."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    points, ops = [], []
    for iph in IPH:
        block, op = blocks(inp, iph)
        points.append(fit_point(block))
        ops.append(op)
    vlo, vhi = swing(inp)
    rbias = float(np.mean([op["v(ibias_core)"] / op["i(vmib)"] for op in ops]))
    par = model_parameters(points, inp.vdd, vlo, vhi, rbias)
    card = model_card(CARD, par)
    (inp.workdir / "susmon_amp.model").write_text(
        f"* susmon_amp's parameters fitted by the model bench at corner {corner} (generated; "
        f"model/bench.py)\n{card}\n")
    return points, par, card


def compare_loops(inp: Inputs, card: str, iph: float, rng: int = RANGE):
    """The closed loop on the transistors and on the model at one photocurrent and range:
    (bandwidth of each, 1 MHz rejection of each; in range 2 the rejection is not run and is None)."""
    tr, va = _loop_tag("tr", iph, rng), _loop_tag("va", iph, rng)
    _fresh(inp, f"{tr}_zt.dat", f"{tr}_sup.dat", f"{va}_zt.dat", f"{va}_sup.dat")
    _run(inp, transistor_loop_deck(inp, iph, rng), f"loop_{tr}")
    _run(inp, model_loop_deck(inp, iph, card, rng), f"loop_{va}")
    bw_tr, ps_tr, _ = closed_loop(inp, tr, supply=rng == RANGE)
    bw_va, ps_va, _ = closed_loop(inp, va, supply=rng == RANGE)
    return bw_tr, bw_va, ps_tr, ps_va


def run(out=sys.stdout):
    inp = Inputs()
    points, par, card = fit(inp)
    vlo, vhi = par["vlo"], par["vhi"]
    bw_err, psrr_err, psrr_model = [], [], []
    for iph, p in zip(IPH, points):
        tag = _label(iph)
        bw_tr, bw_va, ps_tr, ps_va = compare_loops(inp, card, iph)
        e_bw = 100 * (bw_va - bw_tr) / bw_tr
        e_ps = ps_va - ps_tr
        bw_err.append(e_bw)
        psrr_err.append(e_ps)
        psrr_model.append(ps_va)
        print(f"fit_db_{tag} = {p.fit_db:.4g}", file=out)
        print(f"fit_deg_{tag} = {p.fit_deg:.4g}", file=out)
        print(f"supply_fit_db_{tag} = {p.supply_fit_db:.4g}", file=out)
        print(f"bw_mhz_transistors_{tag} = {bw_tr / 1e6:.5g}", file=out)
        print(f"bw_mhz_model_{tag} = {bw_va / 1e6:.5g}", file=out)
        print(f"bw_error_pct_{tag} = {e_bw:.4g}", file=out)
        print(f"psrr_1m_db_transistors_{tag} = {ps_tr:.4g}", file=out)
        print(f"psrr_1m_db_model_{tag} = {ps_va:.4g}", file=out)
        print(f"psrr_1m_error_db_{tag} = {e_ps:.4g}", file=out)
    # range 2: the same fitted amplifier, the range-2 switch inputs, the bandwidth alone
    bw_err_r2 = []
    for iph in IPH_R2:
        tag = f"r2_{_label(iph)}"
        bw_tr, bw_va, _, _ = compare_loops(inp, card, iph, rng=2)
        e_bw = 100 * (bw_va - bw_tr) / bw_tr
        bw_err_r2.append(e_bw)
        print(f"bw_mhz_transistors_{tag} = {bw_tr / 1e6:.5g}", file=out)
        print(f"bw_mhz_model_{tag} = {bw_va / 1e6:.5g}", file=out)
        print(f"bw_error_pct_{tag} = {e_bw:.4g}", file=out)
    print(f"swing_lo_v = {vlo:.4g}", file=out)
    print(f"swing_hi_v = {vhi:.4g}", file=out)
    print(f"bw_error_pct = {worst(bw_err):.4g}", file=out)
    print(f"bw_error_r2_pct = {worst(bw_err_r2):.4g}", file=out)
    print(f"psrr_1m_error_db = {worst(psrr_err):.4g}", file=out)
    print(f"psrr_1m_db = {min(psrr_model):.4g}", file=out)
    return par


def main(argv):
    if argv != ["bench"]:
        raise ModelError("usage: python -m model bench")
    run()
    return 0

"""python -m model logic: the range controller through d_cosim around susmon_amp, checked every clock."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ModelError
from . import bench

RTL = Path("logic") / "susmon_ctrl.sv"
VVP = Path("build") / "logic" / "susmon_ctrl_cosim.vvp"
SEED = 1226
PERIOD = 20e-9            # the clock: 50 MHz, the controller's highest
T_EDGE0 = 10e-9           # the first rising edge
T_CLK_EDGE = 0.1e-9       # the clock's rise and fall
T_LOGIC_EDGE = 1e-9       # rst_n, range_req and rdy edges
T_IPH_EDGE = 10e-9        # photocurrent steps, as the settling bench's
SAMPLE_BEFORE = 1e-9      # each clock's sample, before its rising edge
# asynchronous inputs change this long after a rising edge (ns, seeded within): never within a few ns
# of an edge, so that the sample before an edge is what the edge captured
PHASE_NS = (3, 16)
TOL = 8e-3                # OUT against REF + Iph x Rf_k: 1% of the 0.8 V full scale
RF_DROP = 0.8             # V from FB to Xk in the Rf measurement: full scale in both ranges
RF_NOMINAL = {1: 20e3, 2: 100e3}
IPH_MAX = {1: 40e-6, 2: 8e-6}
SYNC = 2                  # the synchronisers' stages
LEVEL_BAND = (0.2, 0.8)   # a logic level sampled between these fractions of VCCD is no level
SAMPLE_STEP = 0.1e-9      # the transient's print step
T_MAX_STEP = 2e-9         # its largest step: a tenth of a clock

LOGIC_IN = ("clk", "rst_n", "range_req", "rdy")
LOGIC_OUT = ("f1_in", "s1_in", "f2_in", "s2_in", "valid", "range_ack")
RECORD = ["v(vccd)", *[f"v({n})" for n in LOGIC_IN], *[f"v({n})" for n in LOGIC_OUT],
          "v(out)", "v(ref)", "i(vpd)"]
KINDS = ("level", "reset", "invariant", "transition", "valid", "out", "served")


# ---------------------------------------------------------------------------------------------------
# The controller's counts, from its RTL

@dataclass(frozen=True)
class Counts:
    wait: int
    settle: int
    start: int

    @property
    def sequence(self) -> int:
        """Clocks from a request at an idle controller until valid may rise, generously: the
        synchroniser, the wait, the three steps, the settle count and valid's register."""
        return SYNC + self.wait + self.settle + 10


def counts(path=RTL) -> Counts:
    """WAIT_COUNT, SETTLE_COUNT and START_COUNT: the parameter defaults of susmon_ctrl."""
    p = Path(path)
    if not p.is_file():
        raise ModelError(f"the controller's RTL is not at {p}")
    text = p.read_text()
    got = {}
    for name in ("WAIT_COUNT", "SETTLE_COUNT", "START_COUNT"):
        found = re.findall(rf"\bparameter\s+(?:int\s+)?{name}\s*=\s*(\d+)\s*[,)]?", text)
        if len(found) != 1:
            raise ModelError(f"{p}: the default of {name} is not there once ({len(found)} found)")
        got[name] = int(found[0])
    if got["SETTLE_COUNT"] < 1 or got["START_COUNT"] < 1:
        raise ModelError(f"{p}: counts {got} are not positive")
    return Counts(wait=got["WAIT_COUNT"], settle=got["SETTLE_COUNT"], start=got["START_COUNT"])


# ---------------------------------------------------------------------------------------------------
# The stimulus

@dataclass
class Stimulus:
    """Inputs as (time, value) steps: logic levels 0/1 (rst_n, range_req, rdy) and the photocurrent
    (A); n_clocks clock edges are sampled; the list of what was done, for the run's folder."""
    n_clocks: int
    rst_n: list = field(default_factory=list)
    range_req: list = field(default_factory=list)
    rdy: list = field(default_factory=list)
    iph: list = field(default_factory=list)
    log: list = field(default_factory=list)

    @property
    def t_stop(self) -> float:
        return T_EDGE0 + self.n_clocks * PERIOD


def due(c: Counts) -> tuple[int, int, int]:
    """How long (clocks) rst_n, rdy and range_req must each have been steady (rst_n and rdy high) before
    valid must stand for the requested range: a reset runs two sequences at most (to range 1, then to
    the request) beside the start-up count; a request waits for a sequence under way."""
    two = 2 * c.sequence
    return max(c.start + SYNC + 6, two) + 4, c.start + SYNC + 6, two + 4


# the bench's segments, in order; each starts idle (the last one's events done) and ends with its own
# events done and a seeded tail in which everything is steady
SCRIPT = ("same", "change", "same", "during", "same", "rdy", "change", "same", "reset_mid", "same",
          "rdy_change", "same", "reset", "during", "change", "same", "rdy")


def stimulus(c: Counts, seed: int = SEED) -> Stimulus:
    """The seeded stimulus (numpy's default_rng(seed)): a reset at the start and RDY rising some clocks
    later, then the segments of SCRIPT:
      same        range_req written again to the range it names (no edge) with a photocurrent step in
                  that range's span (range 1: 8 to 40 uA, range 2: 0 to 8 uA);
      change      range_req to the other range, the photocurrent first set within 0 to 8 uA (both
                  ranges' span);
      during      a change, then one or two more changes of range_req while the sequence runs;
      rdy         RDY low for 1 to 40 clocks; rdy_change: the same with a change;
      reset       rst_n low across 0 to 3 rising edges (with none, a pulse between two edges);
                  reset_mid: a change, then a reset for 1 to 4 clocks a few clocks into its sequence
                  (within the switch steps or the settle count).
    Asynchronous inputs change PHASE_NS after a rising edge (seeded within)."""
    rng = np.random.default_rng(seed)
    a_due, b_due, c_due = due(c)
    s = Stimulus(n_clocks=0)
    state = {"req": 0, "iph": 0.0}

    def at(k):                      # a time PHASE_NS after edge k
        return T_EDGE0 + k * PERIOD + float(rng.integers(PHASE_NS[0], PHASE_NS[1] + 1)) * 1e-9

    def set_iph(k, span_range, least=0.0):
        v = least + float(rng.integers(0, 41)) * (IPH_MAX[span_range] - least) / 40
        s.iph.append((at(k), v))
        state["iph"] = v
        return v

    def set_req(k, r):
        s.range_req.append((at(k), r))
        state["req"] = r

    def tail():
        return int(rng.integers(20, 121))

    # start: reset held a few clocks, RDY rising later, range 1 requested, a range-1 photocurrent
    s.rst_n += [(0.0, 0), (at(int(rng.integers(3, 8))), 1)]
    s.rdy += [(0.0, 0), (at(int(rng.integers(10, 60))), 1)]
    s.range_req.append((0.0, 0))
    v = float(rng.integers(0, 41)) * IPH_MAX[1] / 40
    s.iph.append((0.0, v))
    state["iph"] = v
    k = 60 + a_due + tail()
    s.log.append(f"clock 0: reset, range 1, Iph {v * 1e6:.1f} uA; RDY rises; steady from clock {k}")
    steps_in = set()
    for kind in SCRIPT:
        cur = state["req"]
        other = 1 - cur
        if kind == "same":
            set_req(k, cur)
            # range 1's steps above range 2's span, so that its valid rises see large currents
            v = set_iph(k, cur + 1, IPH_MAX[2] if cur == 0 else 0.0)
            steps_in.add(cur + 1)
            s.log.append(f"clock {k}: range {cur + 1} requested again, Iph {v * 1e6:.1f} uA")
            k += 40 + tail()
            continue
        if kind in ("change", "during", "rdy_change", "reset_mid"):
            v = set_iph(k, 2)
            set_req(k, other)
            s.log.append(f"clock {k}: {kind}: range {other + 1} requested, Iph {v * 1e6:.1f} uA")
            last = k
            if kind == "during":
                # into the switch steps (past the synchroniser) or into the settle count
                d = int(rng.integers(1, SYNC + c.wait + 5)) if rng.integers(0, 2) else \
                    int(rng.integers(SYNC + c.wait + 5, SYNC + c.wait + c.settle + 4))
                set_req(k + d, cur)
                s.log.append(f"clock {k + d}: range {cur + 1} requested during the sequence")
                last = k + d
                if rng.integers(0, 2):
                    d2 = int(rng.integers(1, 6))
                    set_req(k + d + d2, other)
                    s.log.append(f"clock {k + d + d2}: range {other + 1} requested again")
                    last = k + d + d2
                k = last + c_due + tail()
            elif kind == "rdy_change":
                w = int(rng.integers(1, 41))
                s.rdy += [(at(k), 0), (at(k + w), 1)]
                s.log.append(f"clock {k}: RDY low for {w} clocks")
                k = k + w + max(b_due, c_due) + tail()
            elif kind == "reset_mid":
                # into the switch steps (after the synchroniser) or into the settle count
                d = int(rng.integers(SYNC + 1, SYNC + c.wait + 5)) if rng.integers(0, 2) else \
                    int(rng.integers(SYNC + c.wait + 6, SYNC + c.wait + c.settle))
                w = int(rng.integers(1, 5))
                s.rst_n += [(at(k + d), 0), (at(k + d + w), 1)]
                s.log.append(f"clock {k + d}: reset for {w} clocks, mid-sequence")
                k = k + d + w + a_due + tail()
            else:
                k = last + c_due + tail()
            continue
        if kind == "rdy":
            w = int(rng.integers(1, 41))
            s.rdy += [(at(k), 0), (at(k + w), 1)]
            s.log.append(f"clock {k}: RDY low for {w} clocks")
            k = k + w + b_due + tail()
            continue
        if kind == "reset":
            # 0 to 3 edges inside the pulse: with none it falls and rises between two edges
            n_w = int(rng.integers(0, 4))
            if n_w == 0:
                t0 = T_EDGE0 + k * PERIOD + float(rng.integers(PHASE_NS[0], 8)) * 1e-9
                t1 = T_EDGE0 + k * PERIOD + float(rng.integers(11, PHASE_NS[1] + 1)) * 1e-9
            else:
                t0, t1 = at(k), at(k + n_w)
            s.rst_n += [(t0, 0), (t1, 1)]
            s.log.append(f"clock {k}: reset for {(t1 - t0) / PERIOD:.2f} clocks ({n_w} edges in it)")
            k = k + n_w + 1 + a_due + tail()
            continue
        raise ModelError(f"unknown segment {kind!r}")
    if steps_in != {1, 2}:
        raise ModelError(f"seed {seed}: photocurrent steps within range(s) {sorted(steps_in)} only")
    s.n_clocks = k
    return s


def _pwl(name: str, nodes: str, steps, level, edge: float) -> str:
    """A PWL source between NODES of steps [(t, value)] with EDGE-long edges, each value typed out by
    LEVEL; the first step must be at time 0."""
    if not steps or steps[0][0] != 0.0:
        raise ModelError(f"{name}: the first step must be at time 0")
    pts = [f"0 {level(steps[0][1])}"]
    prev, last_t = steps[0][1], 0.0
    for t, v in sorted(steps[1:]):
        if t <= last_t + edge:
            raise ModelError(f"{name}: steps at {last_t:g} and {t:g} s overlap")
        pts.append(f"{t:.12g} {level(prev)} {t + edge:.12g} {level(v)}")
        prev, last_t = v, t
    return f"{name} {nodes} pwl(" + "\n+ ".join(pts) + ")"


def pwl_logic(name: str, node: str, steps) -> str:
    """A PWL voltage source of logic steps [(t, 0/1)] at VCCD levels (T_LOGIC_EDGE edges)."""
    return _pwl(name, f"{node} 0", steps, lambda v: "{vccd}" if v else "0", T_LOGIC_EDGE)


def pwl_current(name: str, n1: str, n2: str, steps) -> str:
    """A PWL current source of steps [(t, A)] with T_IPH_EDGE edges."""
    return _pwl(name, f"{n1} {n2}", steps, lambda v: f"{v:.6g}", T_IPH_EDGE)


# ---------------------------------------------------------------------------------------------------
# The decks

def rf_deck(inp: bench.Inputs) -> str:
    """Rf1 and Rf2 on the feedback leaf: each range in its own copy, its switches on (gates at AVDD),
    FB at REF + RF_DROP, IN and INA at REF; the current that FB's source delivers, and the foot Xk."""
    lines = [
        "* logic bench: Rf1 and Rf2 on the susmon_feedback leaf, 0.8 V from FB to the selected foot",
        f".include {inp.header}",
        f".include {inp.feedback}",
        "vg g 0 dc {vdd}",
        "vref ref 0 dc 0.35",
    ]
    for k in (1, 2):
        gates = "g g 0 0" if k == 1 else "0 0 g g"
        lines += [f"vfb{k} fb{k} 0 dc {0.35 + RF_DROP:g}", f"vin{k} in{k} ref 0", f"vina{k} ina{k} ref 0",
                  f"xfb{k} fb{k} in{k} ina{k} 0 {gates} susmon_feedback"]
    lines += [bench.CONTROL_HEAD + "op",
              "wrdata rf.dat v(fb1) v(xfb1.x1) i(vfb1) v(fb2) v(xfb2.x2) i(vfb2)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_rf(inp: bench.Inputs) -> dict:
    bench._fresh(inp, "rf.dat")
    bench._run(inp, rf_deck(inp), "rf")
    op = bench._read_op(inp, "rf.dat", ["v(fb1)", "v(xfb1.x1)", "i(vfb1)", "v(fb2)", "v(xfb2.x2)",
                                        "i(vfb2)"])
    rf = {}
    for k in (1, 2):
        i = -op[f"i(vfb{k})"]
        if not i > 0:
            raise ModelError(f"no current into Rf{k} in the leaf's operating point ({i:g} A)")
        rf[k] = (op[f"v(fb{k})"] - op[f"v(xfb{k}.x{k})"]) / i
        if not 0.7 * RF_NOMINAL[k] < rf[k] < 1.3 * RF_NOMINAL[k]:
            raise ModelError(f"Rf{k} reads {rf[k]:.1f} Ohm, not near {RF_NOMINAL[k]:g} Ohm")
    return rf


def logic_deck(inp: bench.Inputs, card: str, stim: Stimulus, vvp: Path) -> str:
    period = PERIOD
    return "\n".join([
        f"* logic bench: susmon_ctrl (d_cosim) around susmon_amp, seed {SEED}, {stim.n_clocks} clocks",
        f".include {inp.header}",
        f".include {inp.common}",
        f".include {inp.feedback}",
        f".include {inp.driver}",
        ".param iph=0",
        bench.SOURCES,
        bench.MODEL_LOOP,
        card,
        "* the photocurrent, beside the common bench's (0 here): it too leaves IN through vpd",
        pwl_current("iphs", "pd_i", "0", stim.iph),
        "* the controller's inputs at VCCD levels: a 50 MHz clock, and rst_n, range_req and rdy from the",
        "* seeded stimulus; rdy drives the common bench's RDY node (a flip-flop's input load)",
        f"vclk clk 0 pulse(0 {{vccd}} {T_EDGE0 - T_CLK_EDGE / 2:.12g} {T_CLK_EDGE:g} {T_CLK_EDGE:g} "
        f"{period / 2 - T_CLK_EDGE:.12g} {period:.12g})",
        pwl_logic("vrst", "rst_n", stim.rst_n),
        pwl_logic("vreq", "range_req", stim.range_req),
        pwl_logic("vrdy", "rdy", stim.rdy),
        "* bridges with set delays (XSPICE's default is 1 ns); d_cosim: one vector each way, MSB first",
        "ain [clk rst_n range_req rdy] [d_clk d_rst_n d_req d_rdy] a2d",
        ".model a2d adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p)",
        "actl [d_clk d_rst_n d_req d_rdy] [d_f1 d_s1 d_f2 d_s2 d_valid d_ack] ctl",
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
        "aout [d_f1 d_s1 d_f2 d_s2 d_valid d_ack] [f1_in s1_in f2_in s2_in valid range_ack] d2a",
        ".model d2a dac_bridge(out_low=0 out_high={vccd} t_rise=100p t_fall=100p)",
        ".control",
        f"pre_osdi {inp.osdi}",
        bench.CONTROL_HEAD.replace(".control\n", ""),
        "save " + " ".join(RECORD),
        f"tran {SAMPLE_STEP:g} {stim.t_stop:.12g} 0 {T_MAX_STEP:g}",
        "wrdata logic.dat " + " ".join(RECORD),
        ".endc",
        ".end",
        "",
    ])


# Icarus that cannot load the controller, or a controller whose ports are not the bridges', leaves
# d_cosim's outputs at 0 and ngspice's exit status at 0: only these lines of its log tell
_COSIM_TROUBLE = re.compile(r"unable to open|mismatched xspice/co-simulator|d_cosim.*(error|fail)|"
                            r"vvp.*(error|fail)|syntax error", re.IGNORECASE)


def cosim_check(log: str) -> None:
    """ModelError where the transient's log shows that the co-simulation did not run the controller."""
    bad = [ln.strip() for ln in log.splitlines() if _COSIM_TROUBLE.search(ln)]
    if bad:
        raise ModelError(f"the controller did not run in d_cosim: {bad[0]}")


# ---------------------------------------------------------------------------------------------------
# The record and its samples

def read_record(path, names=RECORD, t_stop=None):
    """wrdata of a transient (wr_singlescale, wr_vecnames): (time, {name: values}). A missing file, a
    header other than time and the names, a short, garbled or non-finite row, time that does not
    increase, or a record that ends before t_stop fails."""
    p = Path(path)
    if not p.is_file():
        raise ModelError(f"ngspice wrote no record ({p})")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise ModelError(f"{p}: fewer than two time points")
    head = [h.lower() for h in lines[0].split()]
    want = ["time"] + [n.lower() for n in names]
    if head != want:
        raise ModelError(f"{p}: header {head} is not {want}")
    try:
        a = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise ModelError(f"{p}: a row is not numbers") from None
    if a.ndim != 2 or a.shape[1] != len(want):
        raise ModelError(f"{p}: rows of other than {len(want)} columns")
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{p}: a value is not finite")
    t = a[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ModelError(f"{p}: time does not increase")
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-9):
        raise ModelError(f"{p}: the record ends at {t[-1]:g} s, before {t_stop:g} s")
    return t, {n.lower(): a[:, 1 + k] for k, n in enumerate(names)}


@dataclass
class Samples:
    """One entry a clock, 1 ns before its rising edge: logic levels (0/1 ints), bad (a logic level
    sampled between LEVEL_BAND), rst_seen (rst_n low at the sample or anywhere since the last), and OUT,
    REF and the photocurrent."""
    t: np.ndarray
    rst_n: np.ndarray
    req: np.ndarray
    rdy: np.ndarray
    f1: np.ndarray
    s1: np.ndarray
    f2: np.ndarray
    s2: np.ndarray
    valid: np.ndarray
    ack: np.ndarray
    rst_seen: np.ndarray
    bad: np.ndarray
    out: np.ndarray
    ref: np.ndarray
    iph: np.ndarray


def sample(t, rec, n_clocks: int) -> Samples:
    """The record at each clock's sample time; VCCD from the record itself."""
    ts = T_EDGE0 + np.arange(n_clocks) * PERIOD - SAMPLE_BEFORE
    if n_clocks < 2 or ts[0] < t[0] or ts[-1] > t[-1]:
        raise ModelError(f"the record ({t[0]:g} to {t[-1]:g} s) does not hold {n_clocks} clocks")
    vccd = float(np.median(rec["v(vccd)"]))
    if not 1.5 < vccd < 2.1:
        raise ModelError(f"VCCD reads {vccd:g} V in the record")
    lv, bad = {}, np.zeros(n_clocks, dtype=bool)
    for name, key in (("rst_n", "v(rst_n)"), ("req", "v(range_req)"), ("rdy", "v(rdy)"),
                      ("f1", "v(f1_in)"), ("s1", "v(s1_in)"), ("f2", "v(f2_in)"), ("s2", "v(s2_in)"),
                      ("valid", "v(valid)"), ("ack", "v(range_ack)")):
        x = np.interp(ts, t, rec[key]) / vccd
        bad |= (x > LEVEL_BAND[0]) & (x < LEVEL_BAND[1])
        lv[name] = (x >= 0.5).astype(int)
    low = (rec["v(rst_n)"] < vccd / 2).astype(int)
    cs = np.concatenate([[0], np.cumsum(low)])
    idx = np.searchsorted(t, ts, side="right")
    between = np.diff(np.concatenate([[0], cs[idx]]))       # record points since the last sample
    rst_seen = (between > 0) | (lv["rst_n"] == 0)
    return Samples(t=ts, **lv, rst_seen=rst_seen, bad=bad, out=np.interp(ts, t, rec["v(out)"]),
                   ref=np.interp(ts, t, rec["v(ref)"]), iph=np.interp(ts, t, rec["i(vpd)"]))


# ---------------------------------------------------------------------------------------------------
# The checks

@dataclass
class Result:
    checks: dict = field(default_factory=lambda: {k: 0 for k in KINDS})
    failures: dict = field(default_factory=lambda: {k: 0 for k in KINDS})
    messages: list = field(default_factory=list)
    out_errors: list = field(default_factory=list)     # OUT less REF + Iph x Rf_k at each valid rise (V)

    def add(self, kind, ok, n, t, what):
        self.checks[kind] += 1
        if not ok:
            self.failures[kind] += 1
            if len(self.messages) < 40:
                self.messages.append(f"clock {n} ({t * 1e6:.4f} us): {kind}: {what}")

    @property
    def n_checks(self):
        return sum(self.checks.values())

    @property
    def n_failures(self):
        return sum(self.failures.values())


def _steady(x, lo, hi, value=None):
    """x[lo..hi] (inclusive) all equal (to value, where given); False where lo < 0."""
    if lo < 0:
        return False
    seg = x[lo:hi + 1]
    return bool(np.all(seg == (seg[0] if value is None else value)))


def check(s: Samples, c: Counts, rf: dict, tol: float = TOL) -> Result:
    """Every clock n (its sample, before edge n):
      level       every logic level sampled is a level (not between 20% and 80% of VCCD);
      reset       while rst_n is low: every switch on, valid low;
      invariant   f1 or f2; s1 and s2 only with f1 and f2; s_k only with f_k; s1 or s2;
      transition  from clock n-1: at most one switch changes, and a switch falls only where its partner
                  of the other range (f1-f2, s1-s2) was on; where a reset came between, switches only
                  close;
      valid       (where valid is high) exactly one range's force and sense on and the other's off,
                  range_ack naming it, the switches unchanged over the last SETTLE_COUNT clocks, and
                  rdy high over START_COUNT clocks up to SYNC + 1 clocks before (the synchronisers'
                  latency and valid's register);
      out         where valid rises: |OUT - (REF + Iph x Rf_k)| <= tol, k the range range_ack names;
      served      where no reset has come, rdy has been high and range_req steady long enough (due()):
                  valid high and range_ack equal to range_req."""
    r = Result()
    n_all = len(s.t)
    sw = np.stack([s.f1, s.s1, s.f2, s.s2], axis=1)
    a_due, b_due, c_due = due(c)
    no_reset = 1 - s.rst_seen.astype(int)         # a reset shorter than a clock is seen too
    names = ("f1", "s1", "f2", "s2")
    partner = {0: 2, 1: 3, 2: 0, 3: 1}
    for n in range(n_all):
        t = s.t[n]
        state = "".join(map(str, sw[n]))
        r.add("level", not s.bad[n], n, t, "a logic level between 20 and 80% of VCCD")
        if s.rst_n[n] == 0:
            r.add("reset", state == "1111" and s.valid[n] == 0, n, t,
                  f"f1 s1 f2 s2 = {state}, valid = {s.valid[n]} while reset is held")
        f1, s1, f2, s2 = sw[n]
        broken = []
        if not (f1 or f2):
            broken.append("no force switch on")
        if s1 and s2 and not (f1 and f2):
            broken.append("both senses on without both forces")
        if (s1 and not f1) or (s2 and not f2):
            broken.append("a sense on without its force")
        if not (s1 or s2):
            broken.append("no sense switch on")
        r.add("invariant", not broken, n, t, f"f1 s1 f2 s2 = {state}: " + ", ".join(broken))
        if n >= 1:
            before = "".join(map(str, sw[n - 1]))
            changed = [j for j in range(4) if sw[n, j] != sw[n - 1, j]]
            falls = [j for j in changed if sw[n, j] == 0]
            if s.rst_seen[n]:
                r.add("transition", not falls, n, t,
                      f"{before} -> {state} across a reset: {', '.join(names[j] for j in falls)} fell")
            else:
                bad = [f"{names[j]} fell with {names[partner[j]]} off" for j in falls
                       if sw[n - 1, partner[j]] == 0]
                if len(changed) > 1:
                    bad.insert(0, f"{len(changed)} switches changed")
                r.add("transition", not bad, n, t, f"{before} -> {state}: " + "; ".join(bad))
        if s.valid[n]:
            why = []
            k = 1 if state == "1100" else 2 if state == "0011" else None
            if k is None:
                why.append(f"f1 s1 f2 s2 = {state}, not one range")
            elif s.ack[n] != k - 1:
                why.append(f"range_ack names range {s.ack[n] + 1} with range {k}'s switches on")
            if not all(_steady(sw[:, j], n - c.settle, n) for j in range(4)):
                why.append(f"the switches changed within {c.settle} clocks")
            if not _steady(s.rdy, n - c.start - SYNC, n - SYNC - 1, 1):
                why.append(f"rdy not high over the {c.start} clocks to clock {n - SYNC - 1}")
            r.add("valid", not why, n, t, "valid high: " + "; ".join(why))
            if n == 0 or not s.valid[n - 1]:
                k_ack = s.ack[n] + 1
                want = s.ref[n] + s.iph[n] * rf[k_ack]
                err = s.out[n] - want
                r.out_errors.append(float(err))
                r.add("out", abs(err) <= tol, n, t,
                      f"OUT {s.out[n]:.4f} V against {want:.4f} V (range {k_ack}, Iph "
                      f"{s.iph[n] * 1e6:.2f} uA): {err * 1e3:+.2f} mV")
        if (_steady(no_reset, n - a_due, n, 1) and _steady(s.rdy, n - b_due, n, 1)
                and _steady(s.req, n - c_due, n)):
            r.add("served", bool(s.valid[n]) and s.ack[n] == s.req[n], n, t,
                  f"range {s.req[n] + 1} requested long ago: valid = {s.valid[n]}, range_ack names "
                  f"range {s.ack[n] + 1}")
    return r


# ---------------------------------------------------------------------------------------------------

def run(out=sys.stdout):
    """Fit susmon_amp as the model bench does, measure Rf1 and Rf2 on the feedback leaf, run the
    controller's transient on the seeded stimulus and check it: prints the rows' figures and each kind's
    counts, and the first failures on stderr."""
    inp = bench.Inputs()
    c = counts(Path.cwd() / RTL)
    vvp = (Path.cwd() / VVP).resolve()
    if not vvp.is_file():
        raise ModelError(f"the compiled controller is not at {vvp} (make logic builds it)")
    _, _, card = bench.fit(inp)
    rf = measure_rf(inp)
    stim = stimulus(c)
    (inp.workdir / "stimulus.txt").write_text(
        f"* logic bench stimulus, seed {SEED}, {stim.n_clocks} clocks of {PERIOD * 1e9:g} ns "
        f"(generated by model/logic.py)\n" + "\n".join(stim.log) + "\n")
    bench._fresh(inp, "logic.dat")
    cosim_check(bench._run(inp, logic_deck(inp, card, stim, vvp), "logic"))
    t, rec = read_record(inp.workdir / "logic.dat", t_stop=stim.t_stop)
    res = check(sample(t, rec, stim.n_clocks), c, rf)
    for m in res.messages:
        print(m, file=sys.stderr)
    print(f"rf1_ohm = {rf[1]:.6g}", file=out)
    print(f"rf2_ohm = {rf[2]:.6g}", file=out)
    print(f"clocks = {stim.n_clocks}", file=out)
    for k in KINDS:
        print(f"checks_{k} = {res.checks[k]}", file=out)
        print(f"failures_{k} = {res.failures[k]}", file=out)
    if res.out_errors:
        print(f"out_error_worst_mv = {max(res.out_errors, key=abs) * 1e3:.4g}", file=out)
    print(f"checks = {res.n_checks}", file=out)
    print(f"failures = {res.n_failures}", file=out)
    return res


def main(argv):
    if argv != []:
        raise ModelError("usage: python -m model logic")
    run()
    return 0

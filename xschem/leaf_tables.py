"""Device tables of Susmon's xschem leaves: the source that xschem/gen_leaves.py types out as
xschem/CELL.sch. Each device carries the reason for its size; ports are in .subckt order
(Susmon architecture, section 2). Sizes are in um, as the kit's models take them.
"""
from gen_leaves import Cell, mim, nfet, pfet, res, wire

# ---------------------------------------------------------------------------------------------
# susmon_feedback: Rf from FB to IN as res_high_po units in series, Cf from IN to FB as MIM units.
#
# Rf, 20.0 kOhm at tt 27 C, heads included (Susmon architecture, section 3; design review R5).
# The kit's sky130_fd_pr__res_high_po (models_resistors.spice) is one head,
# 345.83 Ohm x 1 / (weff + 0.1558), with no temperature coefficient, in series with the body,
# 325 Ohm/sq x (L + 0.247) / weff with tc1 0.514e-3/K and tc2 1.22e-6/K about tnom 30 C;
# weff = W - 0.001 um + 2e6 x poly CD. At 27 C the body is 0.998469 of its 30 C value.
# W = 2.85 um: the kit's own 2.85 um width, so the poly CD shift that the kit's ss and ff models
# carry (+-0.011 um on weff) moves Rf by 0.4% (1.6% at 0.69 um, 0.8% at 1.41 um), the head is
# 4.6% of a unit (its 12.5% corner spread and zero tc move Rf little), and the area per square
# that sets poly mismatch and 1/f noise is 17 times that of 0.69 um. The price is 166 um of strip
# and, in the kit's model, 55 fF of strip-to-substrate capacitance spread along Rf (6.9 fF a unit):
# it takes about 10 fF off Cf as seen from IN, and its delay (20 kOhm x 55 fF / 2, about 0.6 ns)
# is far above a 3 to 4 MHz crossover.
# Eight units of L = 20.69 um (an even count: both ends of the folded array on one side), each
# 115.1 Ohm of head and 2384.7 Ohm of body at tt 27 C.
#
# Measured with ngspice-45 on the netlisted cell (0.40 V from FB to IN, IN at 0.35 V, AVSS at 0;
# Cf as Im(I(IN))/omega at 100 kHz, which includes the strips' capacitance), sky130.lib.spice:
#   tt  27 C: Rf 19.9986 kOhm (-0.007%), Cf 3.290 pF (eleven units of 0.300 pF less 10 fF)
#   hh  85 C: Rf 23.484 kOhm, Cf 3.726 pF  (res and cap high with tt transistors)
#   ll -40 C: Rf 16.602 kOhm, Cf 2.882 pF  (res and cap low with tt transistors)
# and with the ss or ff transistor parameters (their poly CD) under res/cap high or low, the
# pairing of the project's corners (a header assembled from the kit's continuous/ files):
#   ss, high, 85 C: 23.394 kOhm   ss, high, -40 C: 22.051 kOhm
#   ff, low, -40 C: 16.666 kOhm   ff, low,   85 C: 17.679 kOhm
RF_UNITS = 8
RF_W = 2.85
RF_L = 20.69
RF_DUMMIES = 2            # one dummy strip beside each end unit
RF_JUMPER_LOAD = "1f"     # metal1 jumper between two strip ends, a few um long
RF_MEASURED = "19.9986 kOhm at tt 27 C (ngspice-45); 23.48 at hh 85 C, 16.60 at ll -40 C"
#
# Cf, 3.3 pF: the loop sizing moved it from 2.7 pF (Susmon architecture, section 3 began at 2.5
# to 3 pF). Unit 9.85 x 14.85 um: the kit adds 0.15 um to each side, 10 x 15 um at 2 fF/um2 is
# 0.300 pF at tt (0.340 pF at cap high, 0.256 pF at cap low), so Cf moves in 0.3 pF steps by
# CF_UNITS alone. Eleven units: 3.30 pF.
CF_UNITS = 11
CF_W = 9.85
CF_L = 14.85


def feedback_cell() -> Cell:
    about = [
        "Feedback network of the transimpedance amplifier: Rf from FB (the output's sense) to IN",
        f"(the photodiode's summing node) as {RF_UNITS} res_high_po units W {RF_W} um, L {RF_L} um in",
        f"series, with {RF_DUMMIES} dummy strips; Cf from IN to FB as {CF_UNITS} cap_mim_m3_1 units of"
        f" {CF_W} x {CF_L} um.",
        "Every substrate terminal b, and every terminal of a dummy, is on AVSS.",
        f"Rf measured: {RF_MEASURED}.",
    ]
    cell = Cell("susmon_feedback", [("IN", "inout"), ("FB", "inout"), ("AVSS", "inout")], about)
    nets = ["FB"] + [f"rf{k}" for k in range(1, RF_UNITS)] + ["IN"]
    for k in range(RF_UNITS):
        if k == 0:
            why = (f"Rf unit 1 of {RF_UNITS}: W {RF_W} um, the kit's width, for 0.4% poly-CD "
                   f"sensitivity and low mismatch; L {RF_L} um makes {RF_UNITS} units 20.0 kOhm at "
                   "tt 27 C, heads included")
        else:
            why = f"Rf unit {k + 1} of {RF_UNITS}, as RF1 (equal units match and fold)"
        cell.devices.append(res(f"RF{k + 1}", nets[k], nets[k + 1], "AVSS", RF_W, RF_L, why))
    for k in range(RF_DUMMIES):
        cell.devices.append(res(
            f"RD{k + 1}", "AVSS", "AVSS", "AVSS", RF_W, RF_L,
            "dummy strip, the units' W and L, every terminal on AVSS: the end units see the same "
            "neighbours in etch as the inner ones"))
    for k in range(CF_UNITS):
        if k == 0:
            why = (f"Cf unit 1 of {CF_UNITS}: 0.300 pF at tt; top plate c0 on IN, metal3 bottom "
                   "plate c1 on FB so its stray capacitance to the substrate loads the driven "
                   "output, not the summing node")
        else:
            why = f"Cf unit {k + 1} of {CF_UNITS}, as CF1"
        cell.devices.append(mim(f"CF{k + 1}", "IN", "FB", CF_W, CF_L, why))
    for k in range(1, RF_UNITS):
        cell.devices.append(wire(
            f"CW{k}", f"rf{k}", "AVSS", RF_JUMPER_LOAD,
            f"estimated wire load (until drawn): {RF_JUMPER_LOAD}F, the jumper between units "
            f"{k} and {k + 1}"))
    return cell


# ---------------------------------------------------------------------------------------------
# The amplifier's four leaves, typed from their SPICE subcircuits as first sized: device names,
# nets, W, L, nf and comments as written there. Junction areas, perimeters and nrd/nrs come from
# the kit symbols' expressions. The Cw_ capacitors are estimated wire loads.

def bias_cell() -> Cell:
    about = [
        "Bias: low-voltage cascoded NMOS mirror from the bench's 10 uA (IBIAS); a PMOS diode makes VBP,",
        "decoupled to AVDD; VBN (through RB) and VBNC decoupled to AVSS.",
    ]
    c = Cell("susmon_bias", [("AVDD", "inout"), ("AVSS", "inout"), ("IBIAS", "in"),
                             ("VBP", "out"), ("VBN", "out"), ("VBNC", "out")], about)
    c.devices += [
        nfet("MB1c", "IBIAS", "VBNC", "NB1", "AVSS", W=8, L=0.5, nf=1,
             why="low-voltage cascode of the reference: holds MB1 at the same Vds as the stage-3 "
                 "sink M8 (VBNC sets both)"),
        nfet("MB1", "NB1", "IBIAS", "AVSS", "AVSS", W=8, L=1, nf=1,
             why="the 10 uA reference unit; W/L 8/1 puts it near weak inversion, Vdsat about 0.1 V, "
                 "so its copy M8 fits under OUT = 0.35 V with a cascode"),
        res("RB", "IBIAS", "VBN", "AVSS", W=0.69, L=21,
            why="VBN: the reference's gate voltage through RB (about 10 kOhm) and CDN, so the sinks' "
                "gates stay quiet while AVDD moves"),
        nfet("MB3", "VBP", "VBN", "AVSS", "AVSS", W=8, L=1, nf=1,
             why="sinks one unit (10 uA) from the VBP diode; not cascoded, so no state with VBNC at 0 "
                 "can hold the bias off"),
        pfet("MP1", "VBP", "VBP", "AVDD", "AVDD", W=20, L=1, nf=2,
             why="VBP diode at 10 uA; same L and current density as the tail MT and the stage-2 load "
                 "M10, which copy it"),
        pfet("MP2", "VBNC", "VBP", "AVDD", "AVDD", W=10, L=1, nf=1,
             why="5 uA into the VBNC diode (half of MP1)"),
        nfet("MB2", "VBNC", "VBNC", "AVSS", "AVSS", W=2, L=4, nf=1,
             why="VBNC diode, long and narrow: VBNC is about VBN + 0.18 V, so the bottom devices MB1 "
                 "and M8 sit at Vds of about 0.15 V"),
        mim("CDP", "VBP", "AVDD", W=20, L=20,
            why="0.8 pF from VBP to AVDD: the PMOS gates follow AVDD (supply rejection)"),
        mim("CDN", "VBN", "AVSS", W=15, L=15,
            why="0.45 pF from VBN to AVSS (with RB: a filter for the sinks' gates)"),
        mim("CDC", "VBNC", "AVSS", W=15, L=15, why="0.45 pF from VBNC to AVSS"),
        wire("Cw_nb1", "NB1", "AVSS", "5f"),
    ]
    return c


def stage1_cell() -> Cell:
    about = [
        "Stage 1: PMOS input pair in weak inversion, its n-well on its common source TAIL, one PMOS",
        "tail device (no cascode), NMOS mirror load. N1 rises with INP (the mirror diode's side).",
    ]
    c = Cell("susmon_stage1", [("AVDD", "inout"), ("AVSS", "inout"), ("INP", "in"), ("INN", "in"),
                               ("VBP", "in"), ("N1", "out")], about)
    pair = ("input pair, 5 uA a side in weak inversion: W/L 200/1 keeps Vsg near 1.07 V at ss_cold "
            "and W x L = 200 um2 for offset; n-well on TAIL")
    c.devices += [
        pfet("MT", "TAIL", "VBP", "AVDD", "AVDD", W=20, L=1, nf=2,
             why="tail, 10 uA copied from MP1 (1:1); one device, no cascode: at ss_cold its Vsd is "
                 "about 0.2 V"),
        pfet("M1", "D1", "INP", "TAIL", "TAIL", W=200, L=1, nf=20, why=pair),
        pfet("M2", "N1", "INN", "TAIL", "TAIL", W=200, L=1, nf=20, why=pair),
        nfet("M3", "D1", "D1", "AVSS", "AVSS", W=2, L=4, nf=1,
             why="mirror load diode; W/L 2/4 keeps its gm well under the pair's (its noise, the "
                 "largest after Rf, is referred to the input by gm3/gm1), matches, and gives stage 1 "
                 "its output resistance"),
        nfet("M4", "N1", "D1", "AVSS", "AVSS", W=2, L=4, nf=1, why="mirror load output, equal to M3"),
        wire("Cw_tail", "TAIL", "AVSS", "15f"),
        wire("Cw_d1", "D1", "AVSS", "5f"),
    ]
    return c


def stage2_cell() -> Cell:
    about = ["Stage 2: NMOS common source from N1, PMOS current-source load on VBP (inverting)."]
    c = Cell("susmon_stage2", [("AVDD", "inout"), ("AVSS", "inout"), ("N1", "in"), ("VBP", "in"),
                               ("N2", "out")], about)
    c.devices += [
        nfet("M9", "N2", "N1", "AVSS", "AVSS", W=8, L=4, nf=2,
             why="common source, 20 uA: 4 x M3 at the same L, so its Vgs equals the mirror diode's "
                 "and the systematic offset is near zero"),
        pfet("M10", "N2", "VBP", "AVDD", "AVDD", W=40, L=1, nf=4,
             why="current-source load, 20 uA (2 x MP1); its gate follows AVDD through VBP"),
    ]
    return c


def stage3_cell() -> Cell:
    about = [
        "Stage 3 (non-inverting): NMOS transconductor M5 from N2 into the PMOS mirror M6:M7 that",
        "sources OUT, and a cascoded NMOS sink M8/M8c from VBN and VBNC.",
    ]
    c = Cell("susmon_stage3", [("AVDD", "inout"), ("AVSS", "inout"), ("N2", "in"), ("VBN", "in"),
                               ("VBNC", "in"), ("OUT", "out")], about)
    c.devices += [
        nfet("M5", "G6", "N2", "AVSS", "AVSS", W=4, L=1, nf=1,
             why="transconductor, about 15 uA at Iph = 0 and 24 uA at 40 uA: N2 to the PMOS mirror"),
        pfet("M6", "G6", "G6", "AVDD", "AVDD", W=10, L=0.5, nf=2,
             why="diode of the 1:6 output mirror; L = 0.5 um keeps the mirror pole near 100 MHz, "
                 "over 15 x the crossover"),
        pfet("M7", "OUT", "G6", "AVDD", "AVDD", W=60, L=0.5, nf=12,
             why="output device, 6 x M6: 90 uA at Iph = 0 (gm about 1 mS, output pole over 6 x the "
                 "crossover) and 140 uA at 40 uA; Vdsat about 0.12 V so OUT reaches 1.29 V at ss_hot "
                 "with 1.62 V"),
        nfet("M8c", "OUT", "VBNC", "NS", "AVSS", W=72, L=0.5, nf=9,
             why="cascode of the sink, gate on VBNC; 9 units at L = 0.5 um"),
        nfet("M8", "NS", "VBN", "AVSS", "AVSS", W=72, L=1, nf=9,
             why="output sink, 9 reference units: 90 uA; with its cascode it needs about 0.3 V and "
                 "OUT never goes under 0.35 V"),
        wire("Cw_g6", "G6", "AVSS", "10f"),
        wire("Cw_ns", "NS", "AVSS", "5f"),
    ]
    return c


CELLS = [bias_cell(), stage1_cell(), stage2_cell(), stage3_cell(), feedback_cell()]

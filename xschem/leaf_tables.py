"""Device tables of Susmon's xschem leaves: the source that xschem/gen_leaves.py types out as
xschem/CELL.sch. Each device carries the reason for its size; ports are in .subckt order
(Susmon architecture, section 2). Sizes are in um, as the kit's models take them.
"""
from gen_leaves import Cell, mim, res, wire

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
#   tt  27 C: Rf 19.9986 kOhm (-0.007%), Cf 2.690 pF (nine units of 0.300 pF less 10 fF)
#   hh  85 C: Rf 23.484 kOhm, Cf 3.046 pF   (res and cap high with tt transistors)
#   ll -40 C: Rf 16.602 kOhm, Cf 2.356 pF   (res and cap low with tt transistors)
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
# Cf, 2.7 pF for now (the loop analysis sets it; Susmon architecture, section 3 puts it at 2.5
# to 3 pF). Unit 9.85 x 14.85 um: the kit adds 0.15 um to each side, 10 x 15 um at 2 fF/um2 is
# 0.300 pF at tt (0.340 pF at cap high, 0.256 pF at cap low), so Cf moves in 0.3 pF steps by
# CF_UNITS alone. Nine units: 2.70 pF, a 3 x 3 array.
CF_UNITS = 9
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


CELLS = [feedback_cell()]

# Behavioural model: susmon_amp

`susmon_amp.va` is the Verilog-A model of the Susmon amplifier, susmon_core less its feedback network.
`make` compiles it with OpenVAF into `build/model/susmon_amp.osdi`, which ngspice loads with `pre_osdi`.
It is continuous time only: every pole is an internal node with `ddt`, the output's limits are smooth
tanh knees, and the dominant pole's state is held within the swing's span by a one-sided conductance that
is exactly zero inside it (doc/failures.md, F13 and F14). Cross, timer, transition, idtmod and absdelay
compile in OpenVAF and are wrong, so none is used.

Pins as the core's: `avdd avss inp inn ibias out`, with INP the core's REF pin and INN its IN pin; OUT is
the stage-3 drains with Cm1's top plate on them (as susmon ties OUT and CM). The closed loop puts the
kit's Rf and Cf (the susmon_feedback leaf) between INN and OUT, with the photodiode on INN.

## Equations

With vd = V(INP) - V(INN) + vos + gsin (V(AVDD) - vdd0):

    v_int(s) = A0 / (1 + s tp1) * (1 + tz s + tz2 s^2) / (1 + tp s + tp2 s^2) * vd
             + gs (1 + s tsz) / (1 + s tsp) * (V(AVDD) - vdd0)
    OUT is driven from v_int through rout; INP and INN carry cin each to AVSS.

- A0, tp1: the DC gain and the dominant pole (stage 1 into Cm1);
- tp, tp2: the RNMC pole pair; tz, tz2: the zero pair that Cm1's and Cm2's feedforward and Rz make
  (tz2 may be negative: one zero in each half-plane);
- gsin: the supply's input-referred part (it rides on A(s)); gs, tsz, tsp: the supply's own path into
  the output, with its gain, zero and pole;
- rout: the output resistance where the outer Miller loop holds the output (read at 1 MHz);
- cin, vos: input capacitance and offset; vlo, vhi: the output swing measured open loop into the load
  (smooth limits; the dominant pole's state is held within the swing's span so that it cannot wind up);
  idd: the core's quiescent supply current, less the current it sources at OUT, which the model draws
  from AVDD through its output as the output PMOS does; rbias: the IBIAS pin's voltage over its 10 uA.

Stage 3 is class A: its current and the output PMOS's drain conductance move with the photocurrent. So
every moving parameter is given at Iph = 0, 20 and 40 uA (suffixes `_0`, `_20`, `_40`, with the output
levels vo_0, vo_20, vo_40 where they were fitted), and the model moves between them along the quadratic
through the three (positive parameters through their logarithms) in its operating level, which follows
V(OUT) through a 2 us lag so that the parameters do not modulate the small signal in the loop's band.

## Where the parameters come from

Nothing is typed in. The `model` bench (`model/bench.py`, run by signoff at each corner on the extracted
core) simulates the amplifier's blocks at 0, 20 and 40 uA (open-loop gain with the loop closed at DC
only and CM on OUT, supply path, output impedance, input admittance, operating point, and the swing), fits
the parameters (`model/fit.py`: a first-order fit for A0 and tp1, Sanathanan-Koerner iteration for the
pole and zero pairs and for the supply path), then runs the closed loop on the transistors and on the
model with the kit's Rf and Cf, the photodiode and the load. It prints, at each photocurrent, both
closed-loop -3 dB bandwidths and their error, and the 1 MHz supply-rejection error; then the error of
largest magnitude (`bw_error_pct`, row model_bw; `psrr_1m_error_db`, row model_psrr_error) and the
model's least 1 MHz rejection (`psrr_1m_db`, row model_psrr_1m). The fit is made in range 1 only, since
the amplifier is the same in both ranges; with the same card the bench then runs both closed loops in
range 2 (the range-2 switch inputs, at 0, 4 and 8 uA, the transimpedance alone, no supply run) and
prints their bandwidths and the error of largest magnitude (`bw_error_r2_pct`, row model_bw_r2). The
fitted card is left in the run's folder as `susmon_amp.model`.

On the extraction the model's closed-loop bandwidth reads -0.5 to +3.6% from the transistors' (the CI run
that the datasheet names, every corner and photocurrent); on the schematic (`signoff sim
signoff/susmon.toml model --corner tt --schematic`, 2026-12-25) it reads within 0.2%. The
difference is the drawn feedback network's wiring and resistor capacitance, which the model's loop (the
leaf's Rf and Cf) does not have. In range 2 the model is faster still: +6.3% at tt, +7.3% at ss_cold,
+6.5% at ss_hot and +5.5% at ff_hot on the extraction (`signoff sim signoff/susmon.toml model --corner C
--samples 0`, 2026-12-25, the error of largest magnitude of 0, 4 and 8 uA; range 1 read +2.2, +4.8,
+3.5 and -2.4% in the same runs), and +0.9 to +1.5% at tt on the schematic (with `--schematic`; range 1
-0.4 to +0.1%): Rf2's forty drawn units and their wiring carry five times range 1's resistance, so the
same parasitic capacitance slows the extracted range-2 loop more.

The offset vos is taken at INA, stage 1's inverting input (`v(xdut.ina)`, labelled in the layout), not at
IN: IN sits Iph x R_on of the force switch under the selected foot, and an offset read at IN (-0.1 to
-7.1 mV from 0 to 40 uA at tt) put that drop into the model a second time, in front of the feedback
leaf's own switch; the closed loop's OUT then read up to 6.7 mV under REF + Iph x Rf1 at 40 uA.

The planted fault tests/faults/vbp_decoupling_to_avss.patch (VBP's decoupling capacitor tied to AVSS) is
aimed at the printed supply-rejection figure, which it moves by 17 to 23 dB; the bandwidth figure alone
would not catch it.

## The range controller's logic bench

`python -m model logic` (`model/logic.py`, the signoff bench `logic`, at tt) fits the card as the model
bench does, measures Rf1 and Rf2 on the susmon_feedback leaf at that corner (an operating point with
0.8 V from FB to the selected foot), and runs one transient of about 100 us: the controller
(build/logic/susmon_ctrl_cosim.vvp through ngspice's d_cosim and Icarus) on a 50 MHz clock, its f1 s1 f2
s2 through dac_bridges into the kit's sky130_fd_sc_hd__buf_2, the four susmon_driver leaves and the
feedback leaf as transistors around susmon_amp, with the common bench's photodiode, REF, IBIAS and load.
The stimulus is seeded (numpy's default_rng): range requests (written again to the same range, and
changed during a sequence), resets (some a few clocks into a sequence, one shorter than a clock), RDY
dropping and returning, and photocurrent steps (range 1: 8 to 40 uA, range 2 and every change: 0 to
8 uA). The record is sampled 1 ns before each rising edge, and every clock is checked: the invariants, the
transition from the clock before (one switch at most, a switch falls only where its partner of the other
range was on, only closing across a reset), the reset state while rst_n is low, valid (one range's pair,
range_ack naming it, the switches unchanged for SETTLE_COUNT clocks, RDY high for START_COUNT clocks up to
the synchronisers' latency), OUT within 8 mV of REF + Iph x Rf_k at each rise of valid, and, where the
inputs have been steady long enough, valid high for the range requested. The counts are read from the
RTL's parameter defaults. It prints `failures` (row logic_failures), `checks` (row logic_checks) and
each kind's counts; the first failures go to the log. tests/faults/one_clock_swap.patch (every switch
decoded from the range register) is its planted fault.

## Long records

`make ripple` runs the model in the closed loop for hundreds of microseconds of serializer-like ripple on
AVDD at every corner and at 0, 20 and 40 uA, with a short stretch of the same input on the extracted
transistors; doc/ripple.md holds the records. In the run it records (2026-12-25) the model ran the 5 us
stretch 25 to 35 times faster than the extracted core, and its output error's peak-to-peak read 5 to 20%
below the extracted core's at tt, ss_cold and ss_hot and 6.5% above it at ff_hot.

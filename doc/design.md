# Susmon: design

How the circuit works and why it is sized as it is: the signal path and its signs, the ports, the
budgets that the sizes serve, the two ranges and their switching, and the bias. The sizes themselves are
in the leaves (`xschem/`) and the top level (`netlist/susmon_core.spice`), each with its reason beside
it; the limits are those of `signoff/susmon.limits.toml`. Every figure below names the run or the
document that it comes from. "CI run" is the run that the datasheet's Characteristics name: `signoff
run` on a clean clone of commit 208e51e, 2026-12-26, on the extracted core. "Design-bench runs" are
`signoff sim signoff/susmon.toml BENCH --corner C --samples 0` (the commands of `make design-benches`)
on commit 6a3e0f1, 2026-12-26, on the extracted core.

## Block diagram and signs

```
                 stage 1               stage 2                stage 3
           +-------------+  N1   +-------------+  N2   +--------------------+
 INA ----->| PMOS pair   |--+--->| NMOS common |--+--->| M5 into the mirror |--+----> OUT (force)
 REF ----->| NMOS mirror |  |    | source, PMOS|  |    | M6:M7 (1:6), sink  |  |
           +-------------+  |    | load        |  |    | M8c/M8             |  |
                            |    +-------------+  |    +--------------------+  |
                            |                     |                            |
                            +--||--- NZ --/\/\/---+                            |
                            |  Cm2        Rz                                   |
                            |  3.75 pF    45 squares                           |
                            +--||------------------------------------ CM ------+ (tied in susmon)
                               Cm1 4.5 pF                                      |
                                                                  FB (sense) --+ (tied in susmon)
                                                                               |
                                      +----------------------------------------+
                                      |                                        |
                                 Rf1 || Cf1                               Rf2 || Cf2
                                      |                                        |
                                      X1                                       X2
                                     /  \                                     /  \
                                  MF1    MS1                               MF2    MS2
                                   |      |                                 |      |
                                   IN     INA                               IN     INA

 IN: photodiode cathode (anode on AVSS). Range k: MFk and MSk on, the other range's switches off.
```

The amplifier has three stages. Stage 1 is a PMOS pair (M1, M2) with an NMOS mirror load (M3, M4);
stage 2 an NMOS common source (M9) with a PMOS current-source load (M10); stage 3 an NMOS
transconductor (M5) into a PMOS mirror (M6, M7, ratio 6) that sources OUT against a cascoded NMOS sink
(M8c, M8). The inner Miller capacitor Cm2, in series with Rz, spans stage 2 (N2 to N1); the outer one,
Cm1, runs from CM (the output) back to N1. This is reversed nested Miller compensation: the output
stage carries no compensation capacitor of its own, and Rz cancels the feedforward through Cm2, so no
large capacitor is needed against a right-half-plane zero, as it would be in a two-stage Miller
amplifier, where that capacitor also couples the supply into the output.

| path | sign | why |
|---|---|---|
| INA to N1 | + | INA is the gate of M1, on the side of the mirror diode M3: INA up, less current in M3 and so in its copy M4, and M2's current lifts N1 |
| REF to N1 | - | REF is the gate of M2, on N1's side: REF up, M2 puts less current into N1 |
| N1 to N2 | - | M9 is a common source with a current-source load |
| N2 to OUT | + | N2 up, M5 draws more from the diode M6, and M7 sources six times that into OUT against the fixed sink |
| INA to OUT | - | the product of the three: INA is the inverting input, REF the non-inverting one |
| OUT to INA | + | through FB, Rf_k, the foot Xk and the sense switch MSk: with INA to OUT inverting, the loop is negative |

Why the output stage must not invert. Cm1 works as a Miller capacitor only if the gain from N1, where
it lands, to OUT, where it starts, is negative. Stage 2 inverts (and Cm2 across it is a Miller capacitor
too), so stage 3 must not: an NMOS transconductor into a PMOS mirror gives a non-inverting stage with
no capacitor of its own and a low-impedance output. An inverting output stage would turn Cm1 into
positive feedback.

The photodiode's cathode is IN and its anode AVSS, so the photocurrent leaves IN. The loop holds the
selected foot Xk at REF, the photocurrent flows from OUT through Rf_k, and OUT = REF + Iph x Rf_k. Stage
3 is class A: its output branch carries the sink's 90 uA plus the load's current plus the photocurrent,
so its gm and its output and mirror poles move with Iph. The loop is therefore judged at 0, 20 and
40 uA (0, 4 and 8 uA in range 2).

## Ports

### susmon_core and susmon

| pin | susmon_core | susmon | what it is |
|---|---|---|---|
| AVDD, AVSS | yes | yes | analog supply (1.62 to 1.98 V) and ground; AVSS is every resistor's substrate terminal |
| IN | yes | yes | photodiode cathode; the force switches' common node |
| REF | yes | yes | 0.35 V reference, the output's level at Iph = 0; a gate, no DC current |
| IBIAS | yes | yes | 10 uA into the pin from a reference on AVDD |
| OUT | yes | yes | the stage-3 drains (force) |
| CM | yes | tied to OUT | the top plate of Cm1 |
| FB | yes | tied to OUT | the top of Rf1, Cf1, Rf2 and Cf2 (the feedback's sense) |
| F1, S1, F2, S2 | yes | yes | switch inputs from the controller, VCCD logic, high = on; each drives one switch gate through a susmon_driver in AVDD |
| RDY | yes | yes | AVDD logic, high once the bias current runs |

OUT, CM and FB are separate pins of the core so that a bench can break the loops where they meet. A
probe between OUT and CM+FB opens every loop through the output (the Cm1 loop and the Rf loop
together); a probe between OUT+CM and FB opens the transimpedance loop alone. The two read different
things and both are needed: the first crosses over in the Cm1 loop at tens of MHz and is set by the
damping of the RNMC pole pair, so a weak outer loop would pass it; the second alone would pass a core
whose inner pair is underdamped (doc/failures.md, F1 and F5). susmon ties the three at the load, as an
integrator does. Benches that open the loop for an open-loop figure tie CM to OUT.

Inside the core: the amplifier's inverting input is INA (stage 1's INP, behind the sense switches), its
non-inverting input REF (stage 1's INN); N1, N2 and NZ are the stage outputs and Rz's node; VBP, VBN and
VBNC the bias lines; G1F, G1S, G2F and G2S the switch gates; X1 and X2 the feet of the two feedback
resistors.

| leaf | ports |
|---|---|
| susmon_bias | AVDD AVSS IBIAS VBP VBN VBNC |
| susmon_stage1 | AVDD AVSS INP INN VBP N1 (the core puts INA on INP, REF on INN) |
| susmon_stage2 | AVDD AVSS N1 VBP N2 |
| susmon_stage3 | AVDD AVSS N2 VBN VBNC OUT |
| susmon_feedback | FB IN INA AVSS G1F G1S G2F G2S |
| susmon_driver | AVDD AVSS A Y |
| susmon_ready | AVDD AVSS VBP VBN RDY |

### susmon_ctrl

The range controller, `logic/susmon_ctrl.sv`: synthesisable SystemVerilog on VCCD (1.62 to 1.98 V,
independent of AVDD), for the kit's sky130_fd_sc_hd cells.

| port | direction | what it is |
|---|---|---|
| clk | in | 10 to 50 MHz; timed at 50 MHz |
| rst_n | in | low active; asserted at once, released through a two-stage synchroniser |
| range_req | in, asynchronous | low range 1, high range 2; two-stage synchroniser |
| rdy | in, asynchronous | the core's RDY; two-stage synchroniser |
| f1, s1, f2, s2 | out | the core's F1 S1 F2 S2 |
| valid | out | OUT equals REF + Iph x Rf of the range that range_ack names |
| range_ack | out | the range that the switches select, low range 1, high range 2 |

## Budgets

Each budget below is a design target with the limit that it serves; the limits themselves are locked.

### Currents

| branch | current at tt, Iph = 0 | why |
|---|---|---|
| IBIAS (the bench's reference, drawn from AVDD) | 10.1 uA | the reference current, into MB1 |
| VBP diode MP1, fed by MB3 | 10.1 uA | a 1:1 cascoded copy of the reference makes VBP |
| stage-1 tail MT | 9.9 uA | 1:1 copy of MP1; 5 uA a side puts the 200/1 pair in weak inversion, the most gm per uA |
| stage-2 load M10 | 20.2 uA | 2 x MP1; stage 2's current sets gm2, which enters the RNMC pair's damping term (-1/gm2) |
| stage-3 transconductor M5 (through the diode M6) | 15.3 uA | M7's current over the mirror ratio 6 |
| output device M7 | 94.2 uA | the sink M8 (nine reference units, 90.7 uA) and the load's 3.5 uA at OUT = 0.35 V: gm_out puts the output pole well above the crossover |
| ready detector | 1.7 uA | its copy MPC and always-on branch MPL |
| switch drivers | pA | static CMOS, every gate at a rail |
| AVDD in all | 161.4 uA | limit 220 uA (supply_current); the CI run read 161.4 uA in either range |

The branch currents are an operating point of the supply bench's deck on the schematic at tt, range 1
(`signoff sim signoff/susmon.toml supply --corner tt --schematic --samples 0`, 2026-12-26, its run.sp
with an `op` and device currents in place of the transient; a scratch run, not committed); that run's
row read 161.40 uA. At 40 uA M7 sources the photocurrent and the load's higher current as well, about
48 uA more; the sink stays fixed, so stage 3's gm rises with Iph.

### Headroom

- Input: the pair's gates sit near REF, 0.35 V, so its common source TAIL sits at 0.35 V plus the pair's
  Vsg: 1.28 V at tt in the operating point above. Weak inversion (W/L 200/1 a side) keeps Vsg small, each
  n-well on TAIL removes the body effect, and the tail is one device without a cascode. Target: the tail
  MT keeps Vsd >= 150 mV at ss_cold, 1.62 V. The tail design bench read 198 mV there (design-bench run);
  the lowest at the crossings was 168.6 mV (process sf, 1.62 V, -40 C, resistors and capacitors high;
  doc/crossings.md, 2026-12-25).
- Output ceiling: at 40 uA OUT reaches 1.15 V at tt and more where the resistor is high and hot. The
  output device M7 (60/0.5) is wide and short so that its Vsd stays small at that current. Target: Vsd
  >= 330 mV at ss_hot, 1.62 V, 40 uA. The ceiling design bench read 334 mV there (design-bench run); at
  the crossing ff, 1.62 V, 85 C, resistors and capacitors high it read 326.7 mV, 3 mV under the
  target, while the transfer row held there (0.137 mV; doc/crossings.md, 2026-12-25).
- Sink: M8 and its cascode M8c must stay saturated with OUT at 0.35 V. RC's drop sets VBNC a margin
  above VBN (the self-biased cascode, below); the reference unit is 16/1, wide for a low saturation
  voltage. Scratch operating points at the four corners put MB1, M8 and M8c at least 51 mV over
  saturation (doc/failures.md, F7).

### Offset

Target: systematic offset near zero and random offset well under the 15 mV limit (mean plus three sigma).
Stage 2's M9 (8/4) is four times the mirror diode M3 (2/4) at the same L and current density, so its Vgs
equals the diode's and N1 sits where the mirror balances. The pair is 200 um2 a side and the mirror
load long (L = 4 um) for matching. The offset row read -3.19 mV (mean and three sigma of 30 samples, tt,
CI run); `make crossings` gave -3.02 and -3.15 mV at ss_cold and ff_hot with the same samples.

### Phase margins

Two loops pass through the output, and each must keep 55 deg at every corner and photocurrent in both
ranges:

- Every loop through the output (OUT against CM+FB, the locked phase_margin row): it crosses over in the
  Cm1 loop, near (gm2 Rz - 1) gm_out / (2 pi C_out), and its margin is the damping of the RNMC pole pair,
  whose term Cm2 (C_out / (gm_out Cm1) - 1/gm2 + Rz) is smallest at fast, hot, resistors low. Rz in
  series with Cm2 makes that term positive; a large Rz pushes the crossover into the mirror and N2 poles
  at ss_cold, so Cm2 is made large (3.75 pF) to damp the pair with a moderate Rz (45 squares, about
  15 kOhm at tt).
- The transimpedance loop alone (OUT+CM against FB, the project's outer_phase_margin row): Cm1 (4.5 pF)
  sets the amplifier's gain-bandwidth with stage 1's gm and so the outer crossover, near 2.1 MHz at tt
  (doc/sizing.md, `make sizing` of 2026-12-25, schematic); Cf1 (3.3 pF) leads the feedback pole of Rf1
  with the input's 2 pF of photodiode and stage 1's gate capacitance.

The two trade: more Cm1 gains outer margin and costs drain margin at ff_hot and noise, more Cm2 the
reverse. doc/sizing.md has the sweep and the DPI tool's tables. In the CI run the worst margins were
61.3 deg at the drains and 57.4 deg on the outer loop (both ff_hot, 0 uA), and 63.7 and 62.9 deg in
range 2; the closed loop had no right-half-plane pole at any corner (row rhp_poles).

### Noise

Target: at most 4 nA rms from 1 kHz to 2 MHz, input-referred (a stretch row). Rf1 alone gives 4kT/R, about
0.91 pA/rtHz, or 1.3 nA over the band. The rest comes from the bias and from stages 1 and 2: noise that
lands on N1 or N2 near the crossover is referred to the input through stage 1's gain there, which falls
as Cm1 + Cm2 grows. On the schematic after the present compensation was chosen, the bias gave most of
the power, through VBP (MB3 31%, MP1 7%) and the reference (MB1 15%, RB 10%), then stage 2 and stage 1's
mirror load (doc/failures.md, F9). The CI run read 6.25 nA rms in range 1 (not met) and 3.81 nA rms in
range 2 (met). The filtered bias line is the fix being designed (Bias filter, below).

### Supply rejection

Limits: 46 dB at 10 kHz and 20 dB at 1 MHz; a stretch row asks 20 dB from 1 to 200 MHz. The outer loop
crosses over near 2 MHz, so at 1 MHz it has little gain left to cancel what AVDD injects: the open-loop
path from AVDD to OUT must be small by itself. So the PMOS gates follow AVDD (VBP decoupled to AVDD by
CDPa and CDPb; G6 on its own diode), the NMOS gates are filtered and decoupled to AVSS (RB with CDN,
RBC with CDC), and Cm1 and Cm2 see only nodes referred to AVSS. Target: the open-loop AVDD-to-OUT gain
at most -10 dB at 1 MHz at every corner. The olpsrr design bench read, at 40 uA, -31.0 and -30.5 dB
(10 kHz and 1 MHz) at tt, -25.9 and -27.7 dB at ss_cold, -24.9 and -25.3 dB at ss_hot, -32.6 and
-31.4 dB at ff_hot (design-bench runs). Closed loop, the CI run's worst figures were 71.9 dB at 10 kHz
and 30.4 dB at 1 MHz (both ss_hot, 40 uA). Above 1 MHz the stretch row is not met (17.8 dB at ss_cold,
40 uA, CI run): AVDD reaches N2 through the stage-2 load's drain junction and overlap, and stage 3
carries it to OUT (doc/failures.md, F8 and F10).

## Two ranges and their switching

| range | feedback | photocurrent | OUT |
|---|---|---|---|
| 1 | Rf1 20 kOhm (8 res_high_po units), Cf1 3.3 pF (11 MIM units) | 0 to 40 uA | 0.35 to 1.15 V |
| 2 | Rf2 100 kOhm (40 of the same units), Cf2 2.1 pF (7 of Cf1's units) | 0 to 8 uA | 0.35 to 1.15 V |

Rf2 is built of Rf1's unit, so the ratio holds over process and temperature by construction. The
output swing and load are the same in both ranges, so the output stage serves both unchanged. Cf2 is
not Cf1 scaled by the ratio: the input's capacitance is the same while Rf is five times larger, so the
feedback pole falls under the crossover and needs more lead (doc/failures.md, F19; doc/sizing.md).

### Kelvin force and sense

Each range k has Rf_k with Cf_k from FB to its own foot Xk, a force switch MFk from Xk to IN that
carries the photocurrent, and a sense switch MSk from Xk to INA that carries none. The loop holds the
selected foot at REF through the sense switch, so OUT = REF + Iph x Rf_k whatever the force switch's
resistance, and IN sits Iph x Ron below REF. The transfer bench measures Rf_k from FB to Xk, never to
IN, so a sense wired to IN shows as a slope error (the planted fault sense1_at_in).

All four switches are NMOS with their sources near 0.35 V, where an AVDD gate of 1.62 V still leaves
overdrive at ss_cold; a transmission gate at OUT would have a dead band there. Budgets, from one-device
runs noted beside the devices in `xschem/susmon_feedback.sch`:

| switch | W/L | Ron | budget | why |
|---|---|---|---|---|
| force MF1, MF2 | 6/0.15 | about 180 Ohm at tt, 340 Ohm at ss 85 C | 500 Ohm | with 2 pF at IN its pole stays above 90 MHz; minimum L, since every fF at IN adds noise |
| sense MS1, MS2 | 2/0.15 | about 570 Ohm at tt, 730 Ohm at ss -40 C | 1 kOhm | with stage 1's input capacitance a pole above 200 MHz |

An unselected foot floats up to OUT through its resistor; its off switches, gates at 0 V and sources at
0.35 V or more, leak picoamperes.

### Make before break

A change from range j to range k takes one switch a clock: force k on; a wait; sense k on; sense j off;
force j off. Every path is made before its partner breaks. While both force switches are on both feet
sit within Iph x Ron of IN, so both sense switches may be on together and INA is never left floating.
During that overlap OUT reads Iph x (Rf1 || Rf2), about 16.7 kOhm, and then steps to the new level; the
loop's step response overshoots by 5 to 10%, which is why the range change misses its 50 mV excursion
row at 8 uA (74.6 mV worst in the CI run; doc/failures.md, F20). The closing force switch also dumps
Cf1's charge into IN in a change 2 -> 1 (about 2.6 pC, F20).

### Drivers

Each switch gate is driven from AVDD by its own susmon_driver (two inverters: MP1 0.42/1 and MN1
0.42/0.15, then MP2 1/0.5 and MN2 0.5/0.5), whose input comes from the controller's standard cells on
VCCD. No VCCD node reaches a switch gate, so the controller's clock cannot couple through the switches'
gate capacitance into IN or INA. AVDD and VCCD are independent, so the input stage must take a high of
1.62 V under an AVDD of 1.98 V: the long MP1 then passes picoamperes. Budget: under 1 uA static a driver
at every combination of AVDD and VCCD, and a delay well under the 20 ns clock. The driver bench read at
most 65 pA and at most 1.81 ns (datasheet, Switch-gate driver; `make leaf-benches`, 2026-12-25,
schematic).

### RDY and the controller's counts

The controller resets to the overlap (all four switches on, reached from any state by closing switches
only), steps to range 1, and raises valid only once RDY has been high for its start-up count. After a
change valid waits for the settle count. A request that arrives during a sequence is served after it.

| count | clocks | at 50 MHz | why |
|---|---|---|---|
| WAIT_COUNT | 1 | 20 ns | a longer wait only lengthens the overlap; the excursion was least at the shortest wait (F20) |
| SETTLE_COUNT | 80 | 1.6 us | rangestep's slowest settling after the last switch step, 1.07 us (tt, 8 uA, 50 MHz), +50% |
| START_COUNT | 300 | 6.0 us | ctrlstart's slowest settling after RDY's rise, 3.69 us (ss_hot, 40 uA, AVDD over 10 us), +65% (F23) |

The counts are clocks of the highest clock (50 MHz); at a slower clock they last longer and may be
shortened in proportion. The controller's rows (logic_failures, reset_unknowns, the flow's slack,
range_valid_early, start_valid_bad_cycles) and their figures are in the datasheet, Range controller.

## Bias

### Self-biased cascode reference

The bench's 10 uA enters IBIAS and flows through RC (res_high_po, 0.69 x 50 um) into the reference
branch, the cascode MB1c (8/0.5) over the reference MB1 (16/1). The cascode's gate is the pin itself,
the reference's gate NG sits RC's drop below it, so the branch is a low-voltage cascode that biases
itself: it conducts as soon as the pin rises, with no loop through the branches it feeds. An earlier
bias whose cascode gate came from those branches started only through an impossible voltage on the pin
(doc/failures.md, F6). The benches' IBIAS source has the compliance of a real reference (it cannot lift
the pin above AVDD), and the startup bench prints the pin's peak. The pin sits near 0.87 V at tt
(datasheet, Pins).

### VBP, VBN and VBNC

- VBN, the NMOS sinks' gate, is NG through RB with CDN to AVSS; VBNC, the cascodes' gate, is the pin
  through RBC with CDC to AVSS. The two filters are equal, so both gates see the same filter, and AVDD
  ripple on the pin does not reach the sinks.
- VBP comes from the PMOS diode MP1 (20/1), fed by MB3c over MB3, a cascoded 1:1 copy of the reference,
  so the PMOS currents do not move with the diode's drain voltage. The tail MT and the stage-2 load M10
  copy MP1 at its L and current density. VBP is decoupled to AVDD by CDPa and CDPb, so the PMOS gates
  follow AVDD; VBP decoupled to AVSS instead is the planted model fault vbp_decoupling_to_avss.
- In the schematic's operating point at tt (Currents, above) VBP is 0.69 V, VBN 0.63 V and VBNC 0.87 V.

Start-up: the CI run's startup row (AVDD, REF and the bias ramped together over 10 us) read at most
9.76 us, and the power-on row (AVDD in 1 us, REF present) at most 0.83 us after the ramp.

### Ready detector

susmon_ready, beside the bias in the AVDD domain, tells the controller that the bias runs. At its node C
MPC (2/1, a tenth of MP1 by width) sources a copy of the bias current from VBP, MNH (1.2/1) sinks about
half of it from VBN, and MND, mirrored from the long always-on MPL (0.5/20), sinks a small current of its
own. With no bias VBP sits near AVDD and VBN near AVSS: both copies are off and MND holds C low. Once the
bias runs the copy's excess lifts C, and two inverters give RDY. VBP is the last node of the bias to
settle, so a copy taken from it reports the whole chain. CC (5 x 5 um MIM) holds C low while AVDD rises,
before MPL conducts; long always-on devices on C itself lifted RDY in a ramp with no bias (F17).

C flips where the copy's excess equals MND's current: at 1.6 to 5.5 uA of the 10 uA over the corners and
AVDD; with no bias RDY stays low to the controller through a supply ramp, and with the bias it rises 0.60
to 0.83 us into a 1 us ramp (datasheet, susmon_ready; `make leaf-benches`, 2026-12-25, schematic). The
controller's start-up count then covers the amplifier's own settling.

## Bias filter

Not built yet: the leaves and netlists here are still the core without it. A first cut was simulated on
the schematic (`signoff sim signoff/susmon.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic
--samples 0`, 2026-12-26, on a work commit that has not landed; its failures are doc/failures.md, F28 to
F32). What it showed, for the drawing and the model still to come:

- VBPF, for the stage-1 tail and the stage-2 load: ten nfet 0.5/20 in series from VBP, gates on AVDD
  (4.4 MOhm at tt, 2.7 to 6.8 MOhm over the corners), four 20 x 20 MIM units to AVDD (about 3.9 pF with
  the gates), a corner of 5.5 to 13.5 kHz; its own noise 2 to 2.5 nV/rtHz at 1 MHz.
- VBNF, for the stage-3 sink: two such units from VBN (0.6 to 1.6 MOhm) and two MIM units to AVSS; more
  units coupled AVDD into the sink's gate (F28).
- Both bypassed (nfet 0.5/0.5) while RDY is low and for 4.5 to 8 us after it rises (a starved delay on a
  10 x 10 MIM and two inverters), the bypass fed from an always-on replica of the VBP branch, so that its
  charge never reaches VBP, which the ready detector reads (F29, F30); the VBP branch and its replica 5 uA
  each.
- Stage 2's load cascoded (pfet 8/0.5 in its own n-well, gate on a diode VBPC), stage 1's mirror 2/5,
  M9 16/4, Rz 22 um.
- On the schematic: noise 3.28 nA rms in range 1 and 1.75 nA in range 2 (the bias 2.9% and 3.4% of the
  power), supply rejection from 1 to 200 MHz at least 28.9 dB (range 2: 29.2 dB), 161.9 uA at tt, every
  phase margin and settling row met at the four corners, power-on within 2.02 us; the headroom at
  ss_hot, 1.62 V, 40 uA: N2 at most 0.82 V, the cascode's Vsd 452 mV, the load's 347 mV, 211 mV left
  (101 mV at ss_cold).
- Open: the behavioural model's supply path is one first-order section fitted from about 10 kHz, inside
  the filters' corners, and finds no stable fit (F32); the model needs a section for each filtered line
  before the model and logic benches run on this circuit.

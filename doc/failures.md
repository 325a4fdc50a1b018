# Design failures

Each failure met while designing Susmon, with its cause and its fix. Figures name the run that showed
them; scratch runs were plain ngspice decks at the corner named, on the leaf cells and netlist/susmon_core.spice
of the time (with a stand-in feedback resistor of four res_high_po units where the feedback leaf did not
exist yet).

## F1. Closed loop oscillated while the Tian probe read 64 to 68 degrees (RNMC pole pair undamped)

- Seen: tt 27 C, a 5 to 35 uA step: the output rang at 0.9 V peak to peak to the end of the 11 us run,
  with Cm2 = 0.5 or 1 pF and Rz = 10 squares (3.6 kOhm), after the mirror load and stage 2 moved from
  L = 2 to L = 4 um (gm2 fell from 0.20 to 0.14 mS). The Tian probe between OUT and FB read a phase margin
  of 63 to 68 degrees on the same circuit.
- Cause: the probe opens only the outer loop; the inner RNMC loops (Cm1 from OUT to N1, Cm2 across
  stage 2) stay closed. The non-dominant pole pair's damping term, Cm2 (C_out/(gm_out Cm1) - 1/gm2 + Rz),
  was negative (C_out/(gm_out Cm1) is about 2.8 kOhm against 1/gm2 = 7.1 kOhm), so that pair sat in the
  right half plane, which the probe reads as phase lead.
- Fix: Rz = 40 squares (about 13.5 kOhm, about 2/gm2 at tt) in series with Cm2 = 0.5 pF. The same step
  then settled to 1% in 0.39 to 0.57 us at tt, ss_cold, ss_hot and ff_hot, with no ringing left after
  4.5 us. The phase margin is no longer trusted alone: the command bench `stability` counts the closed
  loop's right-half-plane natural frequencies (row rhp_poles of the project's configuration). F4 then
  raised Cm2 and Rz.

## F2. Sink cascode in triode at OUT = 0.35 V

- Seen: tt, Iph = 0: VBNC = 1.00 V put the stage-3 sink's bottom device at Vds = 0.27 V and its cascode
  at 0.08 V.
- Cause: the VBNC diode (W/L 1/4 at 5 uA) was too narrow.
- Fix: W/L 2/4: VBNC = 0.85 V, the bottom device at 0.16 V and the cascode at 0.19 V (tt).

## F3. Input-referred noise near the 4 nA stretch limit

- Seen: tt, .noise 1 kHz to 2 MHz: 3.73 nA rms; the stage-1 NMOS mirror load (W/L 2/2) gave 62% of the
  noise power, flicker and thermal.
- Cause: its gm was too close to the pair's (its noise is referred to the input by gm3/gm1) and its area
  small for flicker noise.
- Fix: mirror W/L 2/4, stage-2 device 8/4 (same current density, so no systematic offset): 3.41 nA.
  Longer still (L = 6 or 8 um) cost phase margin through the lower gm2 and, at L = 8 um, noise too.

## F4. RNMC pole pair damped to zeta 0.10 at ff_hot

- Seen: `signoff sim signoff/susmon.toml stability --corner ff_hot` with Cm2 = 0.5 pF and Rz = 40 squares:
  no right-half-plane pole, but the least-damped closed-loop pair had zeta 0.100, 0.106 and 0.113 near 27
  to 31 MHz at 0, 20 and 40 uA (0.23 to 0.27 at tt). The row phase_margin read 65 deg there and passed.
- Cause: the pair's damping term Cm2 (C_out/(gm_out Cm1) - 1/gm2 + Rz) is smallest where gm_out is
  highest and Rz lowest: fast process, res low, hot (gm2 low). 40 squares left too little of Rz's share.
- Fix: Cm2 = 0.75 pF (one MIM unit equal to Cm1's) and Rz = 60 squares (41.4 um, about 20 kOhm). The same
  bench then gave zeta 0.56 at ff_hot, 0 uA (the pair is real at 20 and 40 uA), 0.49 to 0.56 at tt and
  ss_hot, and 0.30 at worst (ss_cold, 40 uA, a pair near 83 MHz); phase margin 63.8 deg at ff_hot (was
  65.0), 67.3 at tt; settling and supply rejection moved by under 0.01 us and 1.5 dB (same session, tt,
  ss_cold, ss_hot, ff_hot). doc/sizing.md holds the DPI tool's tables for both sizes.
- Side effect: the planted fault tests/faults/cm2_across_stage3.patch (Cm2 moved across stage 3), which
  the phase_margin row caught at ff_hot with the old sizes, leaves a stable amplifier with the new ones
  (phase margin 74 to 80 deg at the four corners in signoff's fault run; no right-half-plane pole at tt, ss_cold, ss_hot, ff_hot by the stability bench): it stays in as a
  listed miss (signoff/pending).

## F5. Phase margin 35 to 47 degrees at the stage-3 drains, behind 63 to 68 at the feedback pin

- Seen: with OUT, CM and FB made separate pins of the core, the loop bench's first probe (OUT against
  CM+FB, every loop through the output open) read 46.6 deg at tt, 0 uA, crossing over at 33.5 MHz, and
  39.3 deg at ss_cold, 40 uA (63 MHz, gain margin 6.6 dB), on Cm1 3 pF, Cm2 0.75 pF, Rz 60 squares; the
  OUT-FB probe of the first cut read 67.8 and 71.1 deg on the same circuit (scratch runs of
  benches/loop.sp, this session).
- Cause: the first cut's probe left Cm1's loop closed (Cm1 hung on OUT and FB alike). With every loop open
  the probe crosses over in the Cm1 loop, at (gm2 Rz - 1) gm_out / (2 pi C_out) roughly: Rz sets stage 2's
  gain above the Cm2 Rz zero. Large Rz raises that crossover into the mirror and N2 poles at ss_cold (res
  high, gm2 high when cold); small Rz leaves the RNMC pair underdamped at ff_hot, where the damping term
  Cm2 (C_out/(gm_out Cm1) - 1/gm2 + Rz) is smallest (F4). No one Rz held both with Cm2 at 0.75 pF.
- Fix: Cm2 raised to 3.75 pF (five units) so the pair is damped with a smaller Rz, Rz 31 um (45 squares),
  Cm1 4.5 pF (six units; fewer units lower C_out/(gm_out Cm1)'s loss and keep the outer crossover near
  2 MHz). The sweep over Cm1, Cm2, Rz and stage 3's mirror ratio is in doc/sizing.md; a lower mirror ratio
  (more transconductor current) moved nothing, so the mirror pole was not the cause.

## F6. The bias started only through an impossible bench voltage

- Seen (design review D6): in the startup bench the IBIAS pin rose to 16.5 V at ss_cold before the bias
  conducted; the uncascoded VBP feed MB3 ran the tail and stage-2 currents 6.6 to 7.0% high.
- Cause: the reference's cascode gate VBNC came from the branches that the reference feeds (MB3, MP1,
  MP2, MB2), so the input branch could not conduct until they did, and the ideal 10 uA source lifted the
  pin without limit meanwhile.
- Fix: a self-biased low-voltage cascode (RC from the pin to the reference's gate node, the cascode's gate
  on the pin), which conducts as soon as the pin rises; MB3 cascoded; the VBNC branch (MP2, MB2) removed.
  The benches' IBIAS source got a real reference's compliance (benches/common.inc), and the startup bench
  prints the pin's peak (ibias_peak_v) and its excess over AVDD (ibias_over_avdd_mv).

## F7. Reference and sink within 33 mV of saturation at ff_hot

- Seen: with the self-biased cascode of F6 and the old 8/1 reference unit, RC at 40 um left the stage-3
  sink M8 33 mV above its saturation voltage at ff_hot (Vds 156 mV against Vdsat 123 mV), and larger RC
  took the margin from its cascode M8c at ss_hot (scratch operating points at the four corners).
- Cause: RC's drop (res low) and the Vgs difference between reference and cascode (hot) shrink together at
  ff_hot, while an 8/1 unit at 10 uA needs about 0.12 V when hot.
- Fix: reference unit 16/1 (MB1, MB3; M8 nine such units, 144/1), cascodes kept at 8/0.5, RC 50 um: at
  least 51 mV over saturation on MB1, M8 and M8c at the four corners (same scratch runs).

## F8. Supply rejection under 20 dB between 30 and 80 MHz (open: the stretch row psrr_hf)

- Seen (design review D5): 13.9 to 18.1 dB between 27 and 79 MHz on the first cut. After F5's sizing,
  19.1 dB at 71 MHz at ss_cold, 40 uA, and 20.3 dB at ss_hot, 40 uA (psrr bench, 10 Hz to 1 GHz).
- Path, read from the node voltages of the psrr bench at ss_cold, 40 uA: N2 carries the ripple at
  -13 dB at 71 MHz (N1 -19 dB, OUT -19 dB, G6 and VBP follow AVDD). AVDD reaches N2 through the stage-2
  load M10's drain junction and gate-drain overlap (its gate follows AVDD through VBP); at those
  frequencies N2's impedance is Rz's, so the ripple is about 2 pi f Rz C(M10), and M5 and the output
  mirror carry it to OUT, where the inner loop has no gain left to cancel it.
- Tried: (1) damping the RNMC pair (F5's sizing): 13.9 to 19.1 dB worst; (2) M10 at L 0.5 um and half the
  width (half the coupling capacitance): 20.1 dB at ss_cold, but the 1 MHz rejection fell 3.5 dB and the
  10 kHz one 2 dB (M10's gds), not kept; (3) 60 and 150 fF from N2 to AVSS to divide the coupling: worse,
  17.3 and 15.7 dB, and the drain phase margin fell to 40 deg at ss_cold, so N2 must stay lightly loaded in
  the layout too. Not mended: the row is a stretch row and stays printed as missed where it is.

## F9. Input-referred noise 5.8 nA rms, over the 4 nA stretch limit (open: the stretch row noise)

- Seen: `signoff run signoff/susmon.toml --only spec` on the schematic after F5's sizing: 5.87 nA rms at
  tt (the first cut read 3.60 nA). Half of it lies between 1 and 2 MHz (7.4 pA/rtHz at 2 MHz).
- Cause, from the noise bench's per-device vectors: the bias's VBP branch (MB3 31%, MP1 7% of the power)
  and the reference (MB1 15%, RB 10%), then stage 2 (M9, M10) and the stage-1 mirror load. VBP's noise
  reaches N2 through the stage-2 load M10, and noise injected at N2 is referred to the input through
  stage 1's gain at that frequency, which falls as Cm1 + Cm2 rises: 3.76 nA with the first cut's Cm1 and
  Cm2 (and the new bias), 5.77 nA with F5's (scratch runs of benches/noise.sp at tt). An ideal filter on
  M10's gate alone (1 GOhm, 1 nF) took it to 3.82 nA, which names the path.
- Tried: (1) smaller compensation, Cm1 3 pF, Cm2 2.25 pF, Rz 33 um: 4.31 nA, but 56.5 deg at the drains at
  ff_hot before any layout parasitics, too thin; (2) stage 2 doubled (40 uA) with Rz halved: 4.30 nA at
  the same margins, no gain for 20 uA more; (3) an on-chip RC filter for M10's gate was weighed and not
  built: its resistor's own noise, kT/C over 2.4 pF (41 uV rms), exceeds VBP's noise in the band (about
  14 uV rms by a hand estimate). Not mended: the row is a stretch row, the locked phase_margin row binds, and the noise
  stays printed as missed.

## F10. Phase margin 50.7 deg and supply rejection 13.9 dB on the first drawn core

- Seen: `signoff run signoff/susmon.toml --only spec` on the first extraction: phase_margin 50.74 deg at
  ss_cold, 40 uA (the schematic read 61 deg there), psrr_hf 13.9 dB (schematic 19.9 dB).
- Cause: N2, stage 2's output, whose impedance is Rz's (about 15 kOhm), ran as a metal4 spine across the
  whole channel, 1 um from the N1 and NZ spines: about 50 fF of wiring (15 fF to AVSS, 10 to NZ, 8.6 to
  N1, 3.2 to AVDD, 2.7 to VBP). Deleting N2's extracted capacitors alone took the margin back to 65 deg
  (scratch runs of benches/loop.sp on the extraction); each of the N1, NZ and AVSS parts cost about
  3 deg. VBP ran among signal spines (34 fF to nets other than AVDD), so it lagged AVDD above 1 MHz.
- Fix: the stage-2 and stage-3 devices on one short N2 line with Rz standing on it, no spine for N2, G6
  or VBP, VBP between AVDD tracks over n-well. The second drawing extracted N2 at 10.4 fF, VBP at 9.7 fF
  to nets other than AVDD, G6 at 11.8 fF; phase_margin 62.4 deg and psrr_hf 17.5 dB at ss_cold, 40 uA
  (`signoff sim` of the loop and psrr benches). The rest of the psrr_hf gap is N2's coupling to AVDD and
  VBP (2.2 dB when deleted) and F8's path, which the schematic already shows.

## F11. Slips while drawing the core (each caught by DRC or LVS before it landed)

- D1 shorted to N1: the pair's two rows first shared their source/drain tracks, and where an A finger
  faced a B finger the metal1 strips crossed the other row's tracks. Fix: each row its own tracks.
- LU.3: the pair's middle fingers were over 15 um from the TAIL ring. Fix: a TAIL tap strip between each
  active row and its dummy row.
- CM and IN shorted to AVDD: the MIM top plates' vias landed on the AVDD spine. Fix: the MIMs stand
  3.6 um above it, and their metal3 keeps 1.34 um from any capm (capm.11).
- NZ shorted to OUT and to NB1 after MIM columns moved: a column's stub landed on another net's drop.
  Fix: each column's stubs placed clear of the drops below them.
- capm.11 between CDN and CDC, and a metal3 notch where CDN's top-plate via met M8's gate track: CDN and
  CDC 2 um further apart, their vias on the gate track's y.
- A floating n-well (nwell.4) where G6's n-well missed M6/M7's by 0.2 um. Fix: it overlaps theirs.
- `make layout` kept a stale GDS when Magic stopped inside the script (Magic exits 0 there). Fix: the
  target removes the GDS first and fails unless Magic writes a new one.

## F12. The loop bench read 393 degrees of phase margin on a loop 33 degrees past -1

- Seen: the planted fault tests/faults/cm2_across_stage3.patch (Cm2 across stage 3), run by `signoff sim`
  of the loop bench on its extraction in a scratch copy: pm_deg 385 to 395 at the four corners, so
  the phase_margin row passed and the fault went uncaught.
- Cause: with Cm2 on OUT, the loop at the stage-3 drains rises in phase (lead) and crosses unity at
  +213 deg, after passing +180 deg while |T| was 4 dB above 1. The measurement took 180 + phase, right
  only for a loop whose phase falls, and looked for phase crossovers at -180 deg alone.
- Fix: the margin is 180 - |phase| (the angular distance of T from -1, negative once the phase has
  passed +-180 deg on its way from DC), and phase crossovers are taken at every odd multiple of 180 deg
  (benches/measure.py, with tests on rising-phase loops that fail on the old formula). The fault then
  reads -25 to -35 deg and fails the row; the design's own margins are unchanged (their phase falls).

## F13. The model's closed loop found no operating point at ss_cold, 20 and 40 uA

- Seen: the first model bench at ss_cold (`signoff sim signoff/susmon.toml model --corner ss_cold`,
  2026-12-25) printed a 1 MHz rejection of 310 dB and the same bandwidth at 20 and 40 uA; the model loop's
  log showed gmin and source stepping failing and the transient operating point taking over, which left
  OUT at 1.56 V with IN 0.32 V above REF.
- Cause: two things in the first model. The dominant pole's drive was limited (a tanh knee on A0 vd), so
  wherever Newton's method stepped outside the linear band, whose width is a microvolt at A0 = 1.7e6, the
  loop's gain vanished from the Jacobian and no iteration could come back; and the parameters moved
  piecewise linearly between the three operating points, so the 20 and 40 uA points sat on a kink. The
  transient operating point that ngspice falls back on cannot settle a pole of 60 ms.
- Fix: the path from vd to the dominant pole's state is linear, and that state is held within the swing's
  span by a steep one-sided conductance beyond it (no wind-up, and the loop's gain stays in every
  iteration); beyond the output's knees a small leak keeps a slope; the parameters move along a quadratic
  through the three points, smooth at each. The model bench then converged at every corner and
  photocurrent; at tt, where the first model had converged, its figures moved by under 0.01 points.

## F14. The model's long ripple records stalled at small time steps

- Seen: in the first `make ripple` (2026-12-25) the 500 us record of the model's closed loop at tt,
  40 uA was still running after 27 min, where 0 and 20 uA had taken about 3 min each. The same deck
  without the ripple, 25 ns long, did not finish in 20 s with a print step of 0.25 ns and finished in
  0.3 s with 0.2 ns; a gmin of 1e-10, first-order integration or a constant rout each let it run: the
  step control was caught on something numerical. A first fix (below) let the records run, but the
  time-step check of the same script (largest step 0.1 ns) then stalled at tt, 40 uA: about 8 Newton
  iterations a point and 181 rejected points in the first 300 ns, against 2 and none with gs = 0.
- Cause: each state's equation had a ddt scaled by a parameter that moves with the operating level
  (tp1 ddt(V(n1)), sqrt(tp2) ddt(V(n2)), and gs tsz ddt(V(AVDD) - vdd0) in the supply path). That is
  no charge of the node voltages, so OpenVAF adds an implicit node that holds the derivative, in volts
  per second; ngspice's convergence test asks every node voltage to settle within 1 mV in 1 V and 1 uV,
  and a derivative of a few volts per second moves by more than that whenever V(AVDD) moves by a
  picovolt in a 0.1 ns step.
- Fix: each state's equation divided by its time constant, so that every ddt acts on a node voltage
  alone; the supply path written as its high-frequency gain gs tsz / tsp plus a lag, with no ddt of
  AVDD. The model's equations are the same (the model bench at tt gave the same 2.24 %, 37.55 dB and
  -0.2794 dB); the 5 us check at tt, 40 uA then took 2 iterations a point, no rejected point and 1 s.
- The first fix, now known not to be the cure: the anti-wind-up term gwind knee ln(1 + e^u) was put
  down to rounding in 1 + e^u and replaced by a ramp that is exactly zero inside the span, quadratic
  over the knee and then linear. It moved the stall without curing it (with the time constants divided
  out, ln(1 + e^u) runs as well); the ramp is kept, since it leaves the state's equation linear in
  normal operation. An earlier trial had put a stall with trapezoidal integration down to the supply
  path's ddt of V(AVDD); that was this same cause, and the records now use ngspice's default
  (trapezoidal).

## F15. The loop bench's gain margin was the first phase crossing, not the worst

- Seen: Susmon design review, third round, E1: on a loop whose phase crosses -180 deg above the crossover
  at 15 dB of margin and again, where |T| rises, at 8.3 dB, the loop bench printed 15 dB; the unit test
  of a conditionally stable loop with later crossings at 16 and 14.67 dB asserted the first one's 20 dB.
- Cause: benches/measure.py took the first crossing of an odd multiple of 180 deg above the crossover
  and the last one below it, the crossings nearest the crossover, and the DPI tool's margins() likewise
  the first above; a resonance or a zero pair can bring a later crossing nearer 0 dB.
- Fix: the upper gain margin is the smallest over every such crossing above the crossover, the lower one
  the crossing nearest 0 dB below it (both tools), with tests whose answers are worked by hand or by
  Brent's method on a written transfer function, the worst crossing first and last. Susmon's own loops
  cross once above the crossover: `signoff sim signoff/susmon.toml loop --corner tt --samples 0` printed
  the same figures as before (gm_upper_db 14.78, 13.97 and 13.45 dB at 0, 20 and 40 uA).

## F16. The start-up row timed the bench's reference ramp, not the circuit

- Seen: Susmon design review, third round, E7: the startup row read 9.72 to 9.75 us at every corner and
  photocurrent (CI run on a clean clone of 0372608), just short of the end of the bench's 10 us ramp.
- Cause: benches/startup.sp ramps REF with AVDD over 10 us and the output follows REF to within 8 mV
  near its end; the circuit was up well before, so its own start-up was never timed.
- Fix: a power-on bench (benches/poweron.sp) and the project's row poweron: AVDD ramps from 0 in 1 us
  with REF at 0.35 V from the start and the bias current rising with AVDD, timed from the end of the
  ramp to the last entry into 8 mV of 0.35 V + Iph x Rf. `signoff sim signoff/susmon.toml poweron
  --samples 0` read 0.596, 0.358 and 0.570 us at tt and 0.779, 0.568 and 1.097 us at ss_cold (0, 20 and
  40 uA), under the row's 20 us. The startup row stays as it is.

## F17. RDY rose during a supply ramp with no bias (susmon_ready, first two drawings)

- Seen: the ready bench at tt (AVDD 1.8 V), AVDD ramped from 0 in 1 us with no bias current (the
  10 MOhm across IBIAS alone). First drawing: the copy sunk by an NMOS from VBN, half of it sourced by a
  PMOS from VBP, and C held high by two always-on PMOS of W/L 0.6/20 in series (RDY = C inverted three
  times): C followed AVDD at about 40%, and RDY stood at AVDD from 0.65 to 0.9 us into the ramp.
  Second drawing, the present polarity with an always-on pull-down of eight NMOS of W/L 0.5/20 in
  series, gates on AVDD: C rose to 1.3 V, and RDY stood at AVDD from 0.6 us into the ramp and was
  still there at 1.2 us (low again by 5 us).
- Cause: a long always-on device is a large gate capacitance tied to the rail opposite the one it
  pulls to. While AVDD rises, the PMOS stack's channel took its holes from C (pulling it down, the
  ready side in the first drawing), and the NMOS stack's 80 um2 of gate took its channel's electrons
  from C and the stack's inner nodes (pushing C up, the ready side in the second), faster than the
  stack's own resistance could restore them; the inverters after C already work at about 1 V.
- Fix: the pull-down is MND (W/L 0.5/4) on C, mirrored from a diode MNL fed by one long PMOS MPL
  (W/L 0.5/20, gate on AVSS) that pulls only the diode's node, and a MIM of 5 x 5 um (CC) from C to
  AVSS holds C low until MPL conducts. On the ready bench (RDY into a sky130_fd_sc_hd__buf_2 input,
  time step at most 100 ns) RDY's highest voltage during the ramp with no bias was 109 to 226 mV at the
  four corners and AVDD of 1.62 and 1.98 V (`make leaf-benches`); that load and step understate the
  peak (datasheet, susmon_ready). With CC taken out of the netlist it was 1.2 to 1.3 V at tt and
  ff_hot. A plain ngspice run of the two leaves with ramps of 0.1, 10 and 100 us (tt, ss -40 C, ff
  85 C) kept RDY under 0.27 V.

## F18. The kit's model stopped the slow corner's run at W = 0.42 um, L = 20 um

- Seen: plain ngspice at ss, -40 C: "Fatal: Pclm = -0.001 is not positive" for pfet_01v8 and
  nfet_01v8 of W = 0.42 um at L = 20 um (and the NMOS at 19.9 um); the run stopped with no operating
  point. The same devices run at tt and ff.
- Cause: the bin of W 0.42 to 0.55 um and L 8 to 20.2 um gives a negative channel-length modulation
  coefficient at the slow corner near W = 0.42 um. Beyond L = 20.2 um no bin exists (L = 40 and 80 um
  gave the L = 20 um current).
- Fix: the long devices are W = 0.5 um (MPL of susmon_ready), which runs at every corner; no device
  is longer than 20 um.

## F19. Cf2 of 1.5 pF: 56 deg at ff_hot and 8% overshoot in range 2

- Seen: `signoff sim signoff/susmon.toml loop --schematic --samples 0 --at range=2 --at iph=0,4u,8u`
  with Cf2 of five units (1.5 pF, the low end of the range first planned for Cf2): outer_pm_deg 60.4
  at tt and 56.1 at ff_hot; the settle bench in range 2 read 1.22 us at ss_hot (limit 1.5 us) and its
  1 to 7 uA step overshot by 8.3% (tt); the rangestep bench's 1 -> 2 change at 8 uA overshot the range-2
  level by 58 mV.
- Cause: with 100 kOhm the feedback pole of Rf2 with the input's 2.4 pF falls under the outer loop's
  crossover; 1.5 pF of lead left the loop near the row's 55 deg where the extraction takes a few more.
- Fix: seven units, 2.1 pF. On the schematic: outer_pm_deg 70.0 (ss_hot) and 63.8 deg (ff_hot); settling
  0.85 us at ss_hot and 0.91 us at ff_hot (the ringing gone, so faster than with 1.5 pF); the 1 -> 2
  overshoot 34 mV. Eight units (2.4 pF) gave 66.5 deg at ff_hot but 1.10 us at ss_hot and 37 mV.

## F20. The range change overshoots its two levels by more than 50 mV at 8 uA

- Seen: `signoff sim signoff/susmon.toml rangestep --schematic --samples 0 --at iph=4u,8u --at
  tclk=100n,20n` at tt: the excursion beyond the two levels is 27 to 28 mV at 4 uA and 58 to 68 mV at
  8 uA (the project's row range_excursion: at most 50 mV); recovery 1.0 to 1.4 us (row: at most 3 us).
- Cause: while both force switches are on, OUT reads Iph x (Rf1 || Rf2), 27 mV under the range-1 level at
  8 uA, by the make-before-break order itself; then the output steps by 0.64 V and the loop's step
  response overshoots by 5 to 10% (the settle bench shows 5.5% up and 7.6% down in range 1 at tt). In the
  change 2 -> 1 the closing force switch also dumps Cf1's charge (about 2.6 pC) into IN.
- Attempts: (1) the wait count, 0 to 20 clocks at 10 and 50 MHz: the change 1 -> 2 stays at 58 mV, the
  change 2 -> 1 reads 61 to 75 mV, least at the shortest wait. (2) Cf2 from 1.5 to 2.1 pF (kept, F19):
  1 -> 2 falls from 58 to 34 mV, 2 -> 1 stays at 59 mV. (3) Cf1 from 3.3 to 3.9, 4.5 and 5.7 pF (13, 15 and 19 units): 2 -> 1 at 55.5,
  52.5 and 47.5 mV with 50 MHz steps at tt, but 59.4 mV with 10 MHz steps (5.7 pF; the overlap then
  lasts 300 ns or more, and the loop with both resistors and both capacitors overshoots on its own),
  while the locked phase_margin row's ff_hot figure falls (61.0, 60.0 and 58.5 deg on the schematic,
  from 61.5); not kept. The row stays unmet and listed in signoff/pending with its best
  figure; the 1% recovery, which the controller's settle count has to cover, holds.

## F21. Slips while drawing the second range into the core (each caught by DRC, LVS or the extraction before it landed)

- X2 open: LVS found Rf2's foot and Cf2 on one net and the switches' X2 on another. Cause: the metal2
  run along the gap between the ring's rows began at R2U1's head, east of where X2 rises out of the
  ring. Fix: the run starts at the rise.
- capm.2b_a (KLayout) and capm.11 (Magic): the drivers' AVDD drop ran down between CDN and CDC, whose
  bottom plates' metal3 leave 2.1 um between them, less than the 1.2 um each side and the drop need.
  Fix: AVDD comes down beside AVSS, between Cf2 and CDN.
- The ready detector's VBP gate track first ran the whole PMOS row beside MPL's AVSS gate track: VBP
  read 6.4 fF to AVSS (3.8 fF once the track ends just past MPC).

## F22. The two-range core's operating points need ngspice's gmin stepping

- Seen: in the transfer bench's DC sweep at tt on the two-range schematic, 45 of the 81 points log
  "Dynamic gmin stepping failed", then "True gmin stepping completed" (`signoff sim
  signoff/susmon.toml transfer --corner tt --schematic --samples 0`, run.log); the core before the
  second range logged none (the same command on commit 9ff305a). Every figure still comes from a
  converged operating point, and the figures match the stand-in tests' known answers.
- Cause: the four switch drivers. With each driver replaced by an ideal copy of its input (a scratch
  netlist, not committed) the same sweep logs no gmin stepping at all: Newton's first step from zero
  does not settle the two inverters between VCCD's input and AVDD's rails, and ngspice's true gmin
  stepping does.
- Not changed: the operating point is found at every corner, sample and crossing (the CI run of
  2c320da and `make crossings` of 2026-12-25: no run without figures); a
  `.nodeset` on the drivers' inner nodes would need the nets' names inside the flat extraction.

## F23. The start-up count, sized on a 1 us AVDD ramp, let valid rise early after a 10 us ramp

- Seen: with START_COUNT 100 (about 2.1 us at 50 MHz after RDY's rise, 2.5 times ctrlstart's slowest
  rdy_settle_us of 0.81 us, which the bench then read with AVDD ramped over 1 us), ctrlstart with AVDD
  ramped over 10 us read 3 cycles of valid high while OUT was outside its 8 mV band at ss_cold, 0 uA,
  and 81 at ss_hot, 40 uA, where OUT settled 3.69 us after RDY rose (`signoff sim signoff/susmon.toml
  ctrlstart --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --at iph=0,40u --at tramp=1u,10u`, extracted).
- Cause: RDY rises once the bias current passes the detector's switching point, 1.6 to 5.5 uA of the
  10 uA, which on a slow ramp is several microseconds before AVDD and the bias are at their final
  levels; the amplifier settles only after that. A count sized on the fastest ramp alone is short.
- Fix: START_COUNT 300 (about 6.1 us at 50 MHz), 3.69 us with 65% to spare, and the row
  start_valid_bad_cycles judged at both ramps, 1 and 10 us: all 16 runs read 0 cycles, valid rising
  about 6.07 us after RDY, at least 2.38 us after OUT settled (ss_hot, 40 uA, 10 us ramp). A supply that
  ramps more slowly than 10 us needs a longer count, or rst_n held low until AVDD is up; the datasheet
  says so.

## F24. The model bench took the amplifier's offset at IN, counting the force switch's drop twice

- Seen: once the model bench fitted susmon_amp on the two-range core, its closed loop sat a few
  millivolts off the transistors' at 40 uA, and its bandwidth error at tt read 3.07%.
- Cause: the fit read the amplifier's input offset between REF and IN. With the Kelvin switches, IN
  carries the force switch's drop (Iph x Ron, -7.1 mV at 40 uA), which the model's closed loop (with the
  feedback network on its own) adds again; the amplifier's own input is INA, behind the sense switch.
- Fix: the offset is taken at INA. model_bw at tt from 3.07 to 2.24%; in range 1 ss_cold 4.76%, ss_hot
  3.48%, ff_hot -2.38% (`signoff sim signoff/susmon.toml model`, each corner).

## F25. A co-simulation that never ran the controller passed in silence

- Seen: with build/logic/susmon_ctrl_cosim.vvp missing (a bench run before `make logic`), ngspice's
  d_cosim warned that it could not open the file and ran on with the controller's outputs held at 0;
  ngspice's exit status was 0, and the logic bench read a record of switches that never moved.
- Cause: d_cosim reports a missing or mismatched co-simulator only in its log.
- Fix: the logic bench refuses to run without the compiled controller and fails the run on any of
  d_cosim's trouble lines in ngspice's log; every make target whose benches run the controller builds
  it first (`make logic`). rangestep fails on a record whose switch inputs do not follow the reset
  sequence, and ctrlstart on one in which valid never rises.

## F26. Slips in the controller's measurements (each caught by a test of known answer or a bench run before it landed)

- The logic bench read a request as unserved where a short reset had restarted the sequence: its
  "served" check now starts counting only once no reset has come and rdy and range_req have been steady
  for the counts that the RTL's parameters give.
- rangestep read the old level at the sample where the change's first step crossed VCCD/2, where OUT
  may already follow the edge; it now reads the last sample before that crossing (a test with an
  output that moves on the edge).
- The row range_valid_early is a lone maximum of 0: a signed figure (valid rising after OUT settled
  reads negative) would meet it by its sign alone however large it is, so the row's figure is clamped at
  0 and the signed margin is printed beside it as valid_margin_us.

## F27. The model's bandwidth error grew with the second range on the extraction (not mended)

- Seen: model_bw read 3.6% at ss_cold on the extraction of the core before the second range and 5.8%
  on the two-range core (the CI run of 2c320da); with the offset taken at INA (F24), 4.76% at ss_cold,
  3.48% at ss_hot, 2.24% at tt and -2.38% at ff_hot, and model_bw_r2 5.54 to 7.32% (the CI run of
  51cba33).
- Cause: the model's closed loop carries the feedback leaf's schematic, the transistors' loop the drawn
  feedback network, whose extraction puts the wiring and resistor capacitance of Rf2's forty units and
  the four switches on FB, X1 and X2. On the schematic the two loops agree more closely: `signoff sim
  signoff/susmon.toml model --corner C --schematic --samples 0` read model_bw -0.42% at tt, 1.14% at
  ss_hot and -2.85% at ff_hot, and model_bw_r2 1.47%, 1.99% and 0.96% (2026-12-26, on commit 6a3e0f1).
  The drawn network's capacitance slows the transistors' loop, and the model's loop does not see it: the
  error rises by 2.3 to 2.7 points in range 1 and by 4.6 to 4.8 in range 2 at tt and ss_hot, where range
  2's 100 kOhm feels it most; at ff_hot the schematic and the extraction read alike in range 1.
- Not mended: the flat extraction does not part the feedback network from the amplifier, so the model's
  loop cannot take the drawn network alone; an estimated capacitance in the model's loop would be a fit
  to the answer. The rows (within 10%) hold at every corner with 2.7% or more to spare.
- Also seen: on the schematic at ss_cold the model bench stops at 0 uA with "the pole pair's fit is not
  stable" (its open-loop phase passes -180 deg near 30 MHz, the top of the fitted band, and the
  two-by-two rational fit returns a negative damping term); on the extraction, which CI runs, the fit
  holds at every corner. Not mended yet.

## The quiet bias's first cut on the schematic (F28 to F32: not in the netlists yet)

The filtered bias lines and the cascoded stage-2 load were designed on the schematic as a first cut
(its sizes in doc/design.md, "Bias filter") and have not landed: the core's layout is not redrawn and
the behavioural model cannot yet follow the filtered lines (F32), so the leaves and the netlists of this
repository are still the core before it. The failures met on the way:

## F28. The stage-3 sink's filter coupled AVDD into its gate

- Seen: with VBPF built, the noise bench's per-device vectors still gave the bias 8 to 10% of the power
  at tt (range 1 and 2), MB1 and RB through VBN into the stage-3 sink M8 (an ideal noiseless copy of VBN
  on M8 alone took the bias to 1%). VBNF, VBN through eight nfet 0.5/20 with their gates on AVDD and three
  20 x 20 MIM units to AVSS, cut that to 1.7%, but psrr_1m at ff_hot, 0 uA fell from 42.4 to 32.9 dB
  (range 2: 37.1 to 27.3 dB) (`signoff sim signoff/susmon.toml psrr --schematic --samples 0`, scratch
  netlists, 2026-12-26).
- Cause: the series element's channel lies under gates on AVDD. Its 680 fF of gate capacitance,
  distributed along the line, couples AVDD into VBNF, whose shunt goes to AVSS: about 10% of the supply's
  ripple on M8's gate, carried to OUT by M8's gm. VBPF has no such path: its shunt goes to AVDD as well.
- Fix: two units only (0.76 MOhm at tt, 0.6 to 1.6 MOhm over the corners) and two MIM units: the bias
  then gives 2.9% of the noise power at tt, and the coupling that is left moved psrr_1m up, to 37.5 dB
  at worst over the four corners (both ranges, 0 to 40 uA); one unit read the same within 1 dB.

## F29. The filtered line stayed near AVDD after a fast start at ss_cold

- Seen: the bypass switch, an nfet 0.5/0.5 gated by RDY inverted, at first opened when RDY rose. The
  power-on bench at ss_hot, 40 uA then read 6.1 us (0.8 us before the filter): RDY rises while the bias
  current is still 16 to 55% of its final value, and VBPF, left 0.1 V above VBP, relaxed with the
  filter's 24 us. With a starved delay on the inverter's output, the same bench at ss_cold found no end
  at all: OUT was 0.35 to 1.1 V from its target at 60 us, VBPF 1.17 V above VBP (`signoff sim
  signoff/susmon.toml poweron --schematic --samples 0`, scratch netlists, 2026-12-26).
- Cause: at -40 C the inverter's PMOS (|Vt| about 1.1 V) lifted the switch's gate only to 1.07 V by the
  time RDY rose, 0.82 us into the 1 us ramp, so the switch never conducted; VBPF, dragged up with AVDD by
  its MIM, sat within a threshold of AVDD, where the series element (gates on AVDD) is off as well, and
  only leakage could bring it down.
- Fix: the delay node DB (a 10 x 10 MIM, charged by MDP while RDY is low, discharged by MDS, 0.5/20 on
  VBN, about 16 nA, once RDY is high) drives the switches through two inverters, so BYP is at AVDD until
  the delay ends and falls sharply 4.5 to 8 us after RDY. Power-on then read at most 2.02 us, start-up
  9.81 us, at the four corners and 0 to 40 uA.

## F30. RDY toggled on a slow fall of the bias once the bypass worked on VBP

- Seen: the ready bench (bias current ramped down over 100 us) could not measure: RDY crossed AVDD/2
  three times where it fell (tt, 1.8 V, and every corner but ss_cold, 1.62 V); VBP dipped 12 mV as RDY
  fell. In the start-up benches RDY rose 1.5 to 1.7 us into the AVDD ramp (0.6 to 0.8 us before), and
  ctrlstart's record at ss_hot, 0 uA ended 1.97 us after valid's rise, where the bench needs 2 us
  (`signoff sim signoff/susmon.toml ready` and `ctrlstart`, scratch netlists, 2026-12-26).
- Cause: the bypass switch joined VBPF to VBP itself. On a falling bias VBPF lags VBP by 20 to 30 mV
  (the filter's 17 us); closing the switch as RDY fell put that charge (about 0.1 pC) on VBP, which the
  ready detector reads, in the direction that turns its copy MPC on: with no hysteresis, C crossed back.
  At start-up VBPF's 3.25 pF hung on the 10 uA generator.
- Attempts: (1) a longer switch (L of 2, 4 and 8 um): still three crossings at most corners; (2) a
  gradual close through a pull-up starved from VBP: the starved device's channel charge kicked VBP by
  hundreds of mV, three crossings at ff_hot; (3) a replica of the VBP branch as the switch's other side,
  its current switched by BYP: its turn-on kicked VBN by 4.6 mV, three crossings at ff_hot, 1.98 V.
- Fix: the replica always on (MPR, MBRc, MBR: one finger each of MP1, MB3c, MB3, 5 uA), and the VBP
  branch halved to one finger each (5 uA; MT and M10 now copy two and four fingers), so the AVDD current
  stays 161.9 uA at tt; the delay's starved MDS below MDN. The ready bench then measured at every corner
  and supply (one crossing each way, switching points within 0.2 uA of the datasheet's), RDY rose 0.57
  to 0.82 us into the ramp, and ctrlstart measured every run (0 bad cycles; valid at least 3.2 us
  after OUT settled, 2.2 us before). About
  1 mV of kick on VBP and VBN remains at RDY's edges; the detector still has no hysteresis.

## F31. Cutting the non-bias noise ran into the outer margin and range 2's settling

- Seen, on the schematic with the quiet bias (range 1, tt, noise bench; loop and settle benches at the
  four corners; scratch netlists, 2026-12-26): the stage-1 mirror at W/L 2/8 read 3.30 nA rms but
  outer_phase_margin 55.6 deg at ff_hot, 0 uA (58.7 at 2/4); 2/6 with M9 at 16/4 and Rz 22 um read
  3.16 nA and 57.8 deg; seven Cm1 units brought the outer margin back (60.1 deg at 3.23 nA) but range 2's
  settling at ss_hot reached 1.36 to 1.46 us against the 1.5 us row (0.85 us before); M5 at 6/1.5 or
  8/2 (less flicker noise) took the drain margin at ss_cold, 40 uA to 58.8 and 51.8 deg.
- Cause: the mirror's pole, with the input pair's drains on it, falls with its length toward the outer
  crossover (about 2.3 MHz); Cm1 trades the same margin against bandwidth; M5's gate loads N2, whose
  impedance sets the inner loop's margin (F8, F10).
- Kept: mirror 2/5, M9 16/4 (nf 4), Rz 22 um, six Cm1 units, M5 as it was: 3.28 nA rms (range 2:
  1.75 nA), outer margin 58.5 deg and drain margin 65.2 deg at worst, range 2's settling 1.10 us.

## F32. The behavioural model's supply path cannot follow the filtered bias lines (open)

- Seen: on the schematic with the quiet bias, the model bench stops at every corner before its closed
  loop: "the supply path's pole is not in the left half-plane (tsp = -4.23e-09 s)" at tt, -1.8 to
  -2.7e-09 s at the other corners; the logic bench, which fits the model at tt first, stops the same way
  (`signoff sim signoff/susmon.toml dpi model --corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0`
  and `... logic --corner tt --schematic --samples 0`, 2026-12-26). The first cut's schematic fitted at
  tt with a supply-fit error of 1.6 dB.
- Cause: the model's supply path is the input-referred supply gain read below fu/10000 plus one gain,
  one zero and one pole fitted from fu/300 (about 10 kHz) to ten times fu. The filters' corners (VBPF
  5.5 to 14 kHz, VBNF near 90 kHz at tt) lie in that band, and the PMOS sources and the sink see AVDD
  differently on either side of them: what is left after the input-referred part (flat at -34.8 dB with
  one zero near 3 MHz before) now rises to -27.6 dB near 30 kHz and turns through about 330 deg of phase
  by 10 MHz (tt, 0 uA). No first-order section fits it.
- Attempts: (1) the supply band started at fu/100, fu/30 or fu/10 (the block simulations of the
  failing runs, refitted offline): a stable pole from fu/30 up, but fit errors of 2 to 18 dB over the
  corners; (2) VBNF's bypass held on (no sink filter): still a right-half-plane pole at tt; (3) VBPF's
  bypass held on: the fit runs, but model_psrr_error reads 12.2 dB at tt (limit 3 dB).
- Not mended here: the model needs the filtered lines in its supply path (a first-order section for
  each filter, fitted with the filters' corners), in model/susmon_amp.va and model/fit.py. Until then the
  rows model_bw, model_psrr_1m, model_psrr_error, model_bw_r2, logic_failures and logic_checks are not
  measured on this schematic.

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
  ss_cold, ss_hot, ff_hot). docs/sizing.md holds the DPI tool's tables for both sizes.
- Side effect: the planted fault tests/faults/cm2_across_stage3.patch (Cm2 moved across stage 3), which
  the phase_margin row caught at ff_hot with the old sizes, leaves a stable amplifier with the new ones
  (phase margin 74 to 80 deg at the four corners in signoff's fault run; no right-half-plane pole at tt, ss_cold, ss_hot, ff_hot by the stability bench): it stays in as a
  listed miss (signoff/pending).

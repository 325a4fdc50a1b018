# Sizing of Cm1, Cm2, Rz, Cf and Cf2

The compensation (Cm1, Cm2 with Rz) and the feedback capacitor Cf are sized on two loop gains
(doc/design.md, "Ports" and "Phase margins"):

- at the stage-3 drains, with every loop through the output open (OUT against CM+FB): the loop bench's
  first Tian probe, `pm_deg`, the locked row phase_margin. It crosses over in the Cm1 loop at tens of MHz,
  and its margin is the damping of the RNMC pole pair;
- the transimpedance loop alone (OUT+CM against FB): the loop bench's second probe, `outer_pm_deg` (the
  project's row outer_phase_margin), and the project's driving-point-impedance tool (`dpi/`, after
  "Lecture 4: Driving Point Impedance (DPI) Method", the sections on the new algorithm for Mason's rule),
  which takes A x beta from the closed circuit with photodiode, Rf, Cf and load, and counts the closed
  loop's right-half-plane natural frequencies and its least-damped pair.

Both hold at every corner and at 0 and 40 uA: the first sets Cm2 and Rz (the pair's damping), the second
Cm1 (the outer crossover). The two trade: the inner loop's crossover is about (gm2 Rz - 1) gm_out /
(2 pi C_out), so a large Rz takes it into the mirror and N2 poles at ss_cold (res high, gm2 high), while a
small Rz leaves the pair underdamped at ff_hot, where Cm2 (C_out / (gm_out Cm1) - 1/gm2 + Rz) is smallest
(doc/failures.md, F4 and F5). A larger Cm2 damps the pair with a smaller Rz; a smaller Cm1 raises
C_out / (gm_out Cm1) and helps the same term, at the cost of a higher outer crossover.

## Chosen values

| element | value | why |
|---|---|---|
| Cm1 | 4.5 pF, six 0.75 pF MIM units (19.37 um square), CM to N1 | outer crossover near 2.2 MHz at tt; seven or eight units gain outer margin but cost drain margin at ff_hot and noise (the sweep below) |
| Cm2 | 3.75 pF, five units as Cm1's, NZ to N1 | damps the RNMC pair with an Rz small enough for ss_cold; three or four units leave under 57 deg at ff_hot or ss_cold |
| Rz | res_high_po 0.69 x 31 um, 45 squares (about 15 kOhm at tt), N2 to NZ | 28 um leaves 49 deg at ff_hot, 33 um 56.5 deg at ss_cold (with four Cm2 units) |
| Cf | 3.3 pF, eleven 0.3 pF units | kept: the DPI tables below show 2.7 pF costing 2 to 3 deg of outer margin, 3.9 pF gaining about 2 deg for a lower closed-loop pole |
| Cf2 (range 2) | 2.1 pF, seven of Cf's 0.3 pF units, X2 to FB | with 100 kOhm the feedback pole of Rf2 and the input's 2.4 pF falls under the outer crossover: the DPI tables below give 60.5 deg at tt and 56.2 deg at ff_hot with five units (1.5 pF), 67.9 and 63.9 deg with seven; the loop bench read 63.8 deg at ff_hot on the schematic and the range-2 step settles faster with seven (less ringing, 0.85 to 0.91 us at ss_hot and ff_hot); eight units (2.4 pF) add 2.6 deg and slow the step (doc/failures.md, F19) |

The price is noise: input-referred noise rises with Cm1 + Cm2, since stage 2's and the bias's noise is
referred to the input through a smaller stage-1 gain at a given frequency (doc/failures.md, F9).

## Sweep of the drain and outer margins (loop bench)

Each line is the worst of `pm_deg` and of `outer_pm_deg` over tt, ss_cold, ss_hot and ff_hot at 0 and 40 uA,
from the loop bench (benches/loop.sp, its two probes, post.py's measurement) run by plain ngspice with the
corner's model files as signoff loads them, on the leaves of this commit's schematics and
netlist/susmon_core.spice with Cm1, Cm2 and Rz edited (runs of 2026-12-25, a scratch harness that is not
part of the project). "K" is the output mirror's ratio; the K = 4 and K = 3 lines raise the transconductor's
current at the same output current; the "stage 2 at 40 uA" lines double stage 2 (and halve Rz). The
chosen line is 6, 5, 31 um.

| Cm1 (units, pF at tt) | Cm2 (units, pF at tt) | Rz (um at 0.69 um, squares) | stage 3, stage 2 | worst pm_deg (at MHz) | where | worst outer_pm_deg (at MHz) | where |
|---|---|---|---|---|---|---|---|
| 4, 3.00 | 2, 1.50 | 18, 26 | K = 6, stage 2 at 40 uA (M9 16/4, M10 80/1) | 51.3 (21.7) | ff_hot, 0 | 61.7 (3.2) | ff_hot, 0 |
| 4, 3.00 | 3, 2.25 | 16, 23 | K = 6, stage 2 at 40 uA (M9 16/4, M10 80/1) | 57.5 (16.3) | ff_hot, 0 | 58.8 (3.2) | ff_hot, 0 |
| 4, 3.00 | 3, 2.25 | 33, 48 | K = 6 | 56.6 (15.1) | ff_hot, 0 | 58.2 (3.2) | ff_hot, 0 |
| 4, 3.00 | 4, 3.00 | 31, 45 | K = 6 | 59.6 (12.7) | ff_hot, 0 | 55.4 (3.2) | ff_hot, 0 |
| 5, 3.75 | 3, 2.25 | 16, 23 | K = 6, stage 2 at 40 uA (M9 16/4, M10 80/1) | 54.6 (17.7) | ff_hot, 0 | 61.5 (2.7) | ff_hot, 0 |
| 5, 3.75 | 4, 3.00 | 31, 45 | K = 6 | 58.2 (13.4) | ff_hot, 0 | 58.8 (2.7) | ff_hot, 0 |
| 5, 3.75 | 4, 3.00 | 33, 48 | K = 6 | 57.8 (49.6) | ss_cold, 40u | 59.0 (2.7) | ff_hot, 0 |
| 6, 4.50 | 3, 2.25 | 45, 65 | K = 6 | 36.2 (71.8) | ss_cold, 40u | 63.3 (2.3) | ff_hot, 0 |
| 6, 4.50 | 4, 3.00 | 28, 41 | K = 6 | 49.3 (12.5) | ff_hot, 0 | 61.1 (2.4) | ff_hot, 0 |
| 6, 4.50 | 4, 3.00 | 31, 45 | K = 6 | 56.9 (13.9) | ff_hot, 0 | 61.2 (2.4) | ff_hot, 0 |
| 6, 4.50 | 4, 3.00 | 33, 48 | K = 6 | 56.5 (50.3) | ss_cold, 40u | 61.3 (2.4) | ff_hot, 0 |
| 6, 4.50 | 5, 3.75 | 31, 45 | K = 6 | 60.9 (46.0) | ss_cold, 40u | 59.6 (2.3) | ff_hot, 0 |
| 8, 6.00 | 2, 1.50 | 41.4, 60 | K = 6 | 39.1 (66.6) | ss_cold, 40u | 67.3 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 22, 32 | K = 6 | 27.0 (11.4) | ff_hot, 0 | 64.6 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 31, 45 | K = 6 | 55.0 (14.5) | ff_hot, 0 | 64.7 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 33, 48 | K = 6 | 54.9 (51.0) | ss_cold, 40u | 64.7 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 35, 51 | K = 6 | 51.6 (55.1) | ss_cold, 40u | 64.8 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 35, 51 | K = 3 (M6 20/0.5, M5 8/1) | 49.3 (54.9) | ss_cold, 40u | 64.9 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 35, 51 | K = 4 (M6 15/0.5, M5 6/1) | 50.8 (55.5) | ss_cold, 40u | 64.8 (1.9) | ff_hot, 0 |
| 8, 6.00 | 4, 3.00 | 45, 65 | K = 6 | 35.4 (72.6) | ss_cold, 40u | 65.0 (1.9) | ff_hot, 0 |
| 8, 6.00 | 6, 4.50 | 18, 26 | K = 6 | 14.3 (10.1) | ff_hot, 40u | 61.9 (1.9) | ff_hot, 0 |
| 8, 6.00 | 6, 4.50 | 25, 36 | K = 6 | 47.2 (9.9) | ff_hot, 0 | 62.0 (1.9) | ff_hot, 0 |
| 10, 7.50 | 4, 3.00 | 31, 45 | K = 6 | 53.8 (14.8) | ff_hot, 0 | 67.3 (1.6) | ff_hot, 0 |
| 10, 7.50 | 5, 3.75 | 35, 51 | K = 6 | 51.4 (55.6) | ss_cold, 40u | 66.4 (1.6) | ff_hot, 0 |

## Output of `make sizing`, 2026-12-25, on the two-range schematic

The DPI tool on the outer loop (OUT+CM against FB, CM on OUT), at tt (Cm1, Cm2, Cf varied) and at ff_hot
(Cm2 and Rz varied) in range 1, and in range 2 at tt and ff_hot (Cf2 varied). Each group's value is the sum
of the matching elements as ngspice evaluated them at that corner (MIM about 2% over nominal at tt and 10%
under at ff_hot, cap low; Rz at res low and 85 C). Varying Rz scales its resistance only, not its
substrate capacitance. The switch inputs come from VCCD sources through the kit's buffer, as in the
benches; ngspice ran with signoff's start-up lines for sky130 (`set ngbehavior=hsa`, `set
ng_nomodcheck`), and the loop gain's graph keeps the dpi bench's nodes and the probe's neighbours (every
other node eliminated first, exactly). The least-damped pair near 720 to 775 MHz is the same in every
line and in the tables before the second range: it is not the RNMC pair.

### tt (27 C, 1.8 V), range 1

| Iph (uA) | Cm1 (pF) | Cm2 (pF) | Cf (pF) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.795 | 3.048 | 2.706 | 2.468 | 59.6 | 18.7 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 3.048 | 3.300 | 2.492 | 62.4 | 18.0 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 3.048 | 3.894 | 2.527 | 64.6 | 17.5 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 3.810 | 2.706 | 2.436 | 58.3 | 19.1 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 3.810 | 3.300 | 2.458 | 61.0 | 18.4 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 3.810 | 3.894 | 2.491 | 63.2 | 17.9 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 4.572 | 2.706 | 2.402 | 57.3 | 19.4 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 4.572 | 3.300 | 2.422 | 60.0 | 18.8 | 0 | 0.527 | 774.4 |
| 0 | 3.795 | 4.572 | 3.894 | 2.452 | 62.2 | 18.3 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.048 | 2.706 | 2.154 | 61.5 | 19.4 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.048 | 3.300 | 2.162 | 64.1 | 18.7 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.048 | 3.894 | 2.180 | 66.3 | 18.2 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.810 | 2.706 | 2.135 | 60.4 | 19.8 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.810 | 3.300 | 2.143 | 62.9 | 19.1 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 3.810 | 3.894 | 2.159 | 65.1 | 18.6 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 4.572 | 2.706 | 2.113 | 59.4 | 20.1 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 4.572 | 3.300 | 2.120 | 61.9 | 19.4 | 0 | 0.527 | 774.4 |
| 0 | 4.572 | 4.572 | 3.894 | 2.136 | 64.1 | 18.9 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.048 | 2.706 | 1.917 | 63.2 | 20.0 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.048 | 3.300 | 1.916 | 65.5 | 19.3 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.048 | 3.894 | 1.923 | 67.6 | 18.8 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.810 | 2.706 | 1.905 | 62.1 | 20.3 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.810 | 3.300 | 1.904 | 64.4 | 19.7 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 3.810 | 3.894 | 1.911 | 66.5 | 19.1 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 4.572 | 2.706 | 1.891 | 61.2 | 20.6 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 4.572 | 3.300 | 1.890 | 63.5 | 19.9 | 0 | 0.527 | 774.4 |
| 0 | 5.350 | 4.572 | 3.894 | 1.896 | 65.5 | 19.4 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.048 | 2.706 | 2.463 | 61.0 | 19.8 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.048 | 3.300 | 2.486 | 63.8 | 19.1 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.048 | 3.894 | 2.520 | 66.0 | 18.6 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.810 | 2.706 | 2.435 | 59.9 | 20.1 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.810 | 3.300 | 2.457 | 62.7 | 19.5 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 3.810 | 3.894 | 2.489 | 64.9 | 18.9 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 4.572 | 2.706 | 2.406 | 59.1 | 20.4 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 4.572 | 3.300 | 2.426 | 61.8 | 19.7 | 0 | 0.527 | 774.4 |
| 40 | 3.795 | 4.572 | 3.894 | 2.455 | 64.0 | 19.2 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.048 | 2.706 | 2.148 | 62.6 | 20.5 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.048 | 3.300 | 2.156 | 65.2 | 19.9 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.048 | 3.894 | 2.173 | 67.4 | 19.3 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.810 | 2.706 | 2.132 | 61.7 | 20.9 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.810 | 3.300 | 2.139 | 64.2 | 20.2 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 3.810 | 3.894 | 2.155 | 66.4 | 19.7 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 4.572 | 2.706 | 2.113 | 60.9 | 21.1 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 4.572 | 3.300 | 2.119 | 63.4 | 20.5 | 0 | 0.527 | 774.4 |
| 40 | 4.572 | 4.572 | 3.894 | 2.134 | 65.6 | 19.9 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.048 | 2.706 | 1.912 | 64.1 | 21.2 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.048 | 3.300 | 1.911 | 66.4 | 20.5 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.048 | 3.894 | 1.917 | 68.4 | 19.9 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.810 | 2.706 | 1.901 | 63.2 | 21.5 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.810 | 3.300 | 1.900 | 65.5 | 20.8 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 3.810 | 3.894 | 1.906 | 67.5 | 20.3 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 4.572 | 2.706 | 1.889 | 62.5 | 21.7 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 4.572 | 3.300 | 1.887 | 64.8 | 21.1 | 0 | 0.527 | 774.4 |
| 40 | 5.350 | 4.572 | 3.894 | 1.893 | 66.8 | 20.5 | 0 | 0.527 | 774.4 |

### ff_hot (85 C, 1.98 V, res low, cap low), range 1

| Iph (uA) | Cm2 (pF) | Rz (kOhm) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.687 | 10.830 | 2.384 | 60.7 | 11.3 | 0 | 0.436 | 11.0 |
| 0 | 2.687 | 13.537 | 2.356 | 60.9 | 15.0 | 0 | 0.575 | 722.4 |
| 0 | 2.687 | 16.244 | 2.332 | 61.2 | 17.8 | 0 | 0.575 | 722.4 |
| 0 | 3.358 | 10.830 | 2.384 | 58.8 | 11.4 | 0 | 0.500 | 9.6 |
| 0 | 3.358 | 13.537 | 2.343 | 59.2 | 15.4 | 0 | 0.575 | 722.4 |
| 0 | 3.358 | 16.244 | 2.310 | 59.8 | 18.2 | 0 | 0.575 | 722.4 |
| 0 | 4.030 | 10.830 | 2.380 | 56.9 | 11.5 | 0 | 0.555 | 8.6 |
| 0 | 4.030 | 13.537 | 2.324 | 57.7 | 15.8 | 0 | 0.575 | 722.4 |
| 0 | 4.030 | 16.244 | 2.284 | 58.7 | 18.5 | 0 | 0.575 | 722.4 |
| 40 | 2.687 | 10.830 | 2.366 | 62.0 | 12.3 | 0 | 0.455 | 12.6 |
| 40 | 2.687 | 13.537 | 2.344 | 62.1 | 16.3 | 0 | 0.575 | 722.5 |
| 40 | 2.687 | 16.244 | 2.325 | 62.4 | 19.0 | 0 | 0.575 | 722.5 |
| 40 | 3.358 | 10.830 | 2.366 | 60.4 | 12.5 | 0 | 0.524 | 11.1 |
| 40 | 3.358 | 13.537 | 2.333 | 60.8 | 16.7 | 0 | 0.575 | 722.5 |
| 40 | 3.358 | 16.244 | 2.306 | 61.3 | 19.4 | 0 | 0.575 | 722.5 |
| 40 | 4.030 | 10.830 | 2.361 | 58.9 | 12.6 | 0 | 0.575 | 722.5 |
| 40 | 4.030 | 13.537 | 2.317 | 59.5 | 17.0 | 0 | 0.575 | 722.5 |
| 40 | 4.030 | 16.244 | 2.285 | 60.4 | 19.7 | 0 | 0.575 | 722.5 |

### Range 2 (Rf2 = 100 kOhm), tt

| Iph (uA) | Cf2 (pF) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|
| 0 | 1.499 | 1.324 | 60.5 | 23.4 | 0 | 0.527 | 774.4 |
| 0 | 1.800 | 1.383 | 64.7 | 22.4 | 0 | 0.527 | 774.4 |
| 0 | 2.100 | 1.447 | 67.9 | 21.7 | 0 | 0.527 | 774.4 |
| 0 | 2.400 | 1.513 | 70.3 | 21.0 | 0 | 0.527 | 774.4 |
| 8 | 1.499 | 1.322 | 60.6 | 23.9 | 0 | 0.527 | 774.4 |
| 8 | 1.800 | 1.380 | 64.9 | 22.9 | 0 | 0.527 | 774.4 |
| 8 | 2.100 | 1.444 | 68.1 | 22.1 | 0 | 0.527 | 774.4 |
| 8 | 2.400 | 1.509 | 70.5 | 21.4 | 0 | 0.527 | 774.4 |

### Range 2 (Rf2 = 100 kOhm), ff_hot

| Iph (uA) | Cf2 (pF) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|
| 0 | 1.313 | 1.414 | 56.2 | 20.2 | 0 | 0.575 | 722.4 |
| 0 | 1.576 | 1.461 | 60.5 | 19.2 | 0 | 0.575 | 722.4 |
| 0 | 1.840 | 1.517 | 63.9 | 18.4 | 0 | 0.575 | 722.4 |
| 0 | 2.103 | 1.575 | 66.6 | 17.7 | 0 | 0.575 | 722.4 |
| 8 | 1.313 | 1.412 | 56.3 | 20.6 | 0 | 0.575 | 722.5 |
| 8 | 1.576 | 1.459 | 60.6 | 19.6 | 0 | 0.575 | 722.5 |
| 8 | 1.840 | 1.514 | 64.1 | 18.9 | 0 | 0.575 | 722.5 |
| 8 | 2.103 | 1.572 | 66.8 | 18.2 | 0 | 0.575 | 722.5 |

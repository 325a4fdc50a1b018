# Sizing of Cm1, Cm2, Rz and Cf by the DPI tool

The compensation (Cm1, Cm2 with Rz) and the feedback capacitor Cf are sized on the loop gain A x beta that
the project's driving-point-impedance tool (`dpi/`, after "Lecture 4: Driving Point Impedance (DPI)
Method", the sections on the new algorithm for Mason's rule) takes from the closed circuit: the five leaf
cells and netlist/susmon_core.spice in the common bench of the Susmon architecture, section 4
(photodiode 2 pF with its junction, Rf and Cf, 5 pF and 100 kOhm load), the loop opened at a 0 V probe
between OUT and FB. Every MOS's gm, gds, gmbs and capacitances and every R and C are ngspice's own at the
corner's operating point. For each combination the tool prints the crossover fc, the phase and gain
margins, the closed loop's right-half-plane natural frequencies and its least-damped complex pair.

Command: `make sizing` (two runs of `python -m dpi size`, at tt and at ff_hot; headers as signoff loads
the models). Each group's value is the sum of the matching elements as ngspice evaluated them at that
corner: MIM capacitance is about 2 % over nominal at tt and 10 % under at ff_hot (cap low); Rz is 60
squares at res low and 85 C there. Varying Rz scales its resistance only, not its substrate capacitance.

## Chosen values

| element | value | why (from the tables below) |
|---|---|---|
| Cm1 | 3.0 pF, four 0.75 pF MIM units | 2.3 pF moves fc from 3.2 to 4.1 MHz for 1.5 deg less margin at tt; 3.8 pF gains under 1 deg and drops fc to 2.7 MHz, slower settling and less loop gain at 1 MHz for supply rejection |
| Cf | 3.3 pF, eleven 0.3 pF units | 2.7 pF costs 3 deg of margin; 3.9 pF gains 2.4 deg but moves the closed-loop pole 1/(2 pi Rf Cf) from 2.4 to 2.0 MHz |
| Cm2 | 0.75 pF, one unit equal to Cm1's | with Rz = 60 squares the RNMC pair is real at ff_hot (least-damped pair then a parasitic one near 856 MHz, zeta 0.58); 0.5 pF leaves it at zeta 0.33 to 0.37; 1 pF costs about 1 deg more margin for no more damping |
| Rz | 60 squares of res_high_po, 0.69 x 41.4 um (about 20 kOhm at tt, 17.9 kOhm at ff_hot) | 40 squares (12 kOhm at ff_hot) leaves zeta 0.21 to 0.23 at 0.75 pF and 0.10 to 0.12 at 0.5 pF (docs/failures.md, F4); 90 squares brings up another pair near 57 to 66 MHz at zeta 0.33 to 0.38 |

The tool's margins agree with the loop bench's Tian probe at the chosen point: 67.3 deg at tt, 0 uA
(loop bench 67.28 deg), 63.8 deg at ff_hot, 0 uA (loop bench 63.78 deg); these loop-bench figures are from
`signoff sim signoff/susmon.toml loop` at those corners in the same session.

## Output of `make sizing`, 2026-12-25, netlist of this commit

### tt (27 C, 1.8 V)

| Iph (uA) | Cm1 (pF) | Cm2 (pF) | Cf (pF) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.286 | 0.511 | 2.706 | 3.972 | 64.2 | 15.4 | 0 | 0.516 | 49.1 |
| 0 | 2.286 | 0.511 | 3.300 | 4.120 | 67.3 | 14.6 | 0 | 0.536 | 48.0 |
| 0 | 2.286 | 0.511 | 3.894 | 4.274 | 69.5 | 14.0 | 0 | 0.554 | 47.2 |
| 0 | 2.286 | 0.762 | 2.706 | 3.960 | 62.8 | 16.1 | 0 | 0.549 | 57.1 |
| 0 | 2.286 | 0.762 | 3.300 | 4.107 | 65.8 | 15.3 | 0 | 0.564 | 867.0 |
| 0 | 2.286 | 0.762 | 3.894 | 4.260 | 67.9 | 14.8 | 0 | 0.564 | 867.0 |
| 0 | 2.286 | 1.014 | 2.706 | 3.935 | 61.4 | 16.7 | 0 | 0.545 | 60.5 |
| 0 | 2.286 | 1.014 | 3.300 | 4.079 | 64.4 | 15.9 | 0 | 0.560 | 60.1 |
| 0 | 2.286 | 1.014 | 3.894 | 4.228 | 66.5 | 15.3 | 0 | 0.564 | 867.0 |
| 0 | 3.048 | 0.511 | 2.706 | 3.153 | 65.2 | 17.2 | 0 | 0.477 | 48.3 |
| 0 | 3.048 | 0.511 | 3.300 | 3.224 | 68.3 | 16.3 | 0 | 0.493 | 47.1 |
| 0 | 3.048 | 0.511 | 3.894 | 3.305 | 70.8 | 15.7 | 0 | 0.507 | 46.2 |
| 0 | 3.048 | 0.762 | 2.706 | 3.151 | 64.2 | 17.8 | 0 | 0.531 | 55.9 |
| 0 | 3.048 | 0.762 | 3.300 | 3.222 | 67.3 | 17.0 | 0 | 0.547 | 55.3 |
| 0 | 3.048 | 0.762 | 3.894 | 3.304 | 69.7 | 16.4 | 0 | 0.560 | 54.9 |
| 0 | 3.048 | 1.014 | 2.706 | 3.143 | 63.2 | 18.3 | 0 | 0.531 | 59.5 |
| 0 | 3.048 | 1.014 | 3.300 | 3.214 | 66.3 | 17.5 | 0 | 0.545 | 59.0 |
| 0 | 3.048 | 1.014 | 3.894 | 3.295 | 68.7 | 16.9 | 0 | 0.557 | 58.6 |
| 0 | 3.810 | 0.511 | 2.706 | 2.650 | 65.8 | 18.5 | 0 | 0.453 | 47.9 |
| 0 | 3.810 | 0.511 | 3.300 | 2.683 | 68.8 | 17.6 | 0 | 0.466 | 46.8 |
| 0 | 3.810 | 0.511 | 3.894 | 2.727 | 71.2 | 17.0 | 0 | 0.477 | 45.9 |
| 0 | 3.810 | 0.762 | 2.706 | 2.650 | 65.1 | 19.0 | 0 | 0.518 | 55.2 |
| 0 | 3.810 | 0.762 | 3.300 | 2.684 | 68.1 | 18.2 | 0 | 0.534 | 54.6 |
| 0 | 3.810 | 0.762 | 3.894 | 2.728 | 70.5 | 17.6 | 0 | 0.547 | 54.0 |
| 0 | 3.810 | 1.014 | 2.706 | 2.648 | 64.3 | 19.5 | 0 | 0.521 | 58.8 |
| 0 | 3.810 | 1.014 | 3.300 | 2.681 | 67.3 | 18.7 | 0 | 0.536 | 58.3 |
| 0 | 3.810 | 1.014 | 3.894 | 2.726 | 69.7 | 18.1 | 0 | 0.547 | 57.9 |
| 40 | 2.286 | 0.511 | 2.706 | 3.961 | 64.7 | 16.9 | 0 | 0.463 | 60.2 |
| 40 | 2.286 | 0.511 | 3.300 | 4.107 | 67.9 | 16.1 | 0 | 0.479 | 59.2 |
| 40 | 2.286 | 0.511 | 3.894 | 4.257 | 70.1 | 15.4 | 0 | 0.493 | 58.5 |
| 40 | 2.286 | 0.762 | 2.706 | 3.949 | 63.5 | 17.4 | 0 | 0.485 | 66.9 |
| 40 | 2.286 | 0.762 | 3.300 | 4.094 | 66.6 | 16.6 | 0 | 0.500 | 66.2 |
| 40 | 2.286 | 0.762 | 3.894 | 4.243 | 68.8 | 16.0 | 0 | 0.512 | 65.7 |
| 40 | 2.286 | 1.014 | 2.706 | 3.927 | 62.5 | 17.9 | 0 | 0.484 | 69.9 |
| 40 | 2.286 | 1.014 | 3.300 | 4.068 | 65.5 | 17.1 | 0 | 0.498 | 69.4 |
| 40 | 2.286 | 1.014 | 3.894 | 4.216 | 67.6 | 16.5 | 0 | 0.509 | 68.9 |
| 40 | 3.048 | 0.511 | 2.706 | 3.147 | 65.5 | 18.7 | 0 | 0.436 | 59.6 |
| 40 | 3.048 | 0.511 | 3.300 | 3.217 | 68.7 | 17.9 | 0 | 0.450 | 58.6 |
| 40 | 3.048 | 0.511 | 3.894 | 3.297 | 71.1 | 17.2 | 0 | 0.462 | 57.8 |
| 40 | 3.048 | 0.762 | 2.706 | 3.144 | 64.7 | 19.2 | 0 | 0.468 | 66.1 |
| 40 | 3.048 | 0.762 | 3.300 | 3.214 | 67.8 | 18.4 | 0 | 0.482 | 65.4 |
| 40 | 3.048 | 0.762 | 3.894 | 3.294 | 70.2 | 17.8 | 0 | 0.493 | 64.9 |
| 40 | 3.048 | 1.014 | 2.706 | 3.136 | 63.9 | 19.6 | 0 | 0.470 | 69.2 |
| 40 | 3.048 | 1.014 | 3.300 | 3.206 | 67.0 | 18.8 | 0 | 0.483 | 68.6 |
| 40 | 3.048 | 1.014 | 3.894 | 3.285 | 69.4 | 18.2 | 0 | 0.493 | 68.1 |
| 40 | 3.810 | 0.511 | 2.706 | 2.646 | 66.0 | 20.0 | 0 | 0.419 | 59.3 |
| 40 | 3.810 | 0.511 | 3.300 | 2.679 | 69.1 | 19.2 | 0 | 0.432 | 58.3 |
| 40 | 3.810 | 0.511 | 3.894 | 2.722 | 71.5 | 18.6 | 0 | 0.443 | 57.5 |
| 40 | 3.810 | 0.762 | 2.706 | 2.645 | 65.4 | 20.5 | 0 | 0.456 | 65.6 |
| 40 | 3.810 | 0.762 | 3.300 | 2.678 | 68.4 | 19.7 | 0 | 0.470 | 64.9 |
| 40 | 3.810 | 0.762 | 3.894 | 2.722 | 70.8 | 19.1 | 0 | 0.481 | 64.4 |
| 40 | 3.810 | 1.014 | 2.706 | 2.642 | 64.8 | 20.8 | 0 | 0.460 | 68.7 |
| 40 | 3.810 | 1.014 | 3.300 | 2.675 | 67.8 | 20.1 | 0 | 0.473 | 68.1 |
| 40 | 3.810 | 1.014 | 3.894 | 2.719 | 70.2 | 19.5 | 0 | 0.483 | 67.6 |

### ff_hot (85 C, 1.98 V, res low, cap low)

| Iph (uA) | Cm2 (pF) | Rz (kOhm) | fc (MHz) | PM (deg) | GM (dB) | RHP poles | least-damped pair zeta | at (MHz) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.450 | 12.008 | 3.445 | 65.0 | 8.9 | 0 | 0.105 | 27.6 |
| 0 | 0.450 | 17.922 | 3.438 | 65.0 | 13.8 | 0 | 0.334 | 31.8 |
| 0 | 0.450 | 26.883 | 3.428 | 65.0 | 17.4 | 0 | 0.361 | 53.0 |
| 0 | 0.672 | 12.008 | 3.458 | 63.8 | 9.9 | 0 | 0.207 | 23.1 |
| 0 | 0.672 | 17.922 | 3.443 | 63.8 | 14.3 | 0 | 0.578 | 855.6 |
| 0 | 0.672 | 26.883 | 3.421 | 63.9 | 18.0 | 0 | 0.384 | 57.1 |
| 0 | 0.893 | 12.008 | 3.468 | 62.6 | 10.3 | 0 | 0.286 | 20.0 |
| 0 | 0.893 | 17.922 | 3.440 | 62.7 | 14.8 | 0 | 0.578 | 855.6 |
| 0 | 0.893 | 26.883 | 3.404 | 62.9 | 18.5 | 0 | 0.388 | 59.1 |
| 40 | 0.450 | 12.008 | 3.436 | 65.4 | 10.6 | 0 | 0.119 | 31.5 |
| 40 | 0.450 | 17.922 | 3.430 | 65.4 | 15.4 | 0 | 0.373 | 37.9 |
| 40 | 0.450 | 26.883 | 3.422 | 65.4 | 19.0 | 0 | 0.309 | 62.8 |
| 40 | 0.672 | 12.008 | 3.445 | 64.4 | 11.3 | 0 | 0.228 | 26.4 |
| 40 | 0.672 | 17.922 | 3.433 | 64.4 | 15.8 | 0 | 0.578 | 855.5 |
| 40 | 0.672 | 26.883 | 3.415 | 64.5 | 19.5 | 0 | 0.326 | 66.4 |
| 40 | 0.893 | 12.008 | 3.452 | 63.5 | 11.6 | 0 | 0.314 | 23.0 |
| 40 | 0.893 | 17.922 | 3.430 | 63.5 | 16.2 | 0 | 0.578 | 855.5 |
| 40 | 0.893 | 26.883 | 3.401 | 63.7 | 19.9 | 0 | 0.330 | 68.1 |

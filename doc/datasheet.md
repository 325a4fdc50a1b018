# Susmon: monitor-photodiode transimpedance amplifier, SKY130

Susmon turns the current of a laser's monitor photodiode, 0 to 40 uA, into 0.35 V + Iph x 20 kOhm
(0.35 to 1.15 V) for the laser power loop, and keeps that voltage clean while serializer logic beside it
shakes the 1.8 V analog supply. It is a three-stage amplifier with reversed nested Miller compensation
around a res_high_po feedback resistor and its MIM phase-lead capacitor, built of the kit's nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 alone, drawn in one Magic script (162.4 x 157.0 um).

Every figure in this sheet says where it comes from: **extracted** (ngspice on Magic's capacitance
extraction of the drawn core, the netlist that every row is judged on), **schematic** (the xschem
leaves and the SPICE top level), or **model** (the Verilog-A model susmon_amp, fitted at that corner
from block simulations of the extracted core); and it names the run that made it.

In the CI run named under Characteristics (extracted, every corner unless named):

- Transimpedance 20.0 kOhm at tt (res_high_po, 8 units); slope within 0.0005% of the resistor's own value
- Loop phase margin at least 61.5 deg at the output, 57.9 deg on the transimpedance loop alone
- Supply rejection at least 73.1 dB at 10 kHz and 30.9 dB at 1 MHz
- 1% settling of 30 uA steps in 0.83 us or less; start-up 9.75 us from the start of a 10 us AVDD ramp
- 160 uA from AVDD at Iph = 0 and tt, the 10 uA bias included
- Behavioural model in Verilog-A (OpenVAF): closed-loop bandwidth within 3.6% of the extracted core's
- Under a 40 mV serializer pattern on AVDD: at most 7.2 mV p-p of error at OUT (model, ss_hot, 40 uA;
  `make ripple`, below)

## Pins

| pin | cell | direction | what it is |
|---|---|---|---|
| AVDD | susmon, susmon_core | supply | analog supply, 1.62 to 1.98 V |
| AVSS | susmon, susmon_core | supply | ground; the substrate terminal of every resistor |
| IN | susmon, susmon_core | input | photodiode cathode (the anode on AVSS): the photocurrent leaves IN |
| REF | susmon, susmon_core | input | 0.35 V reference, the output's level at Iph = 0 (a gate: no DC current) |
| IBIAS | susmon, susmon_core | input | 10 uA bias current from a reference (into the pin); the pin sits near 0.87 V at tt |
| OUT | susmon, susmon_core | output | 0.35 V + Iph x Rf_k in range k; drives 5 pF and 100 kOhm |
| CM | susmon_core | - | the top plate of the outer Miller capacitor Cm1; tie to OUT |
| FB | susmon_core | - | the top of Rf1, Cf1, Rf2 and Cf2 (the feedback's sense); tie to OUT at the load |
| F1 | susmon, susmon_core | input (VCCD logic) | range 1's force switch MF1 (X1 to IN) on when high |
| S1 | susmon, susmon_core | input (VCCD logic) | range 1's sense switch MS1 (X1 to INA) on when high |
| F2 | susmon, susmon_core | input (VCCD logic) | range 2's force switch MF2 (X2 to IN) on when high |
| S2 | susmon, susmon_core | input (VCCD logic) | range 2's sense switch MS2 (X2 to INA) on when high |
| RDY | susmon, susmon_core | output (AVDD logic) | high once the bias current runs; low while AVDD is off or the bias has not started |

susmon ties OUT, CM and FB inside; susmon_core brings them out apart so that a bench can open each
loop (Susmon architecture, section 2). F1 S1 F2 S2 come from the range controller's standard cells on
VCCD (1.62 to 1.98 V, independent of AVDD); each drives one switch gate through a susmon_driver on AVDD,
so no VCCD node reaches a switch gate. Range 1 is F1 = S1 = 1, F2 = S2 = 0; range 2 the other way round.
A range change makes each path before it breaks its partner, one step a clock: the new range's force
switch on, a wait, its sense switch on, the old sense switch off, the old force switch off (Susmon
architecture, section 11). While both force switches are on, OUT reads Iph x (Rf1 || Rf2), about
16.7 kOhm. The benches drive the four inputs from a VCCD source through sky130_fd_sc_hd__buf_2. The behavioural model susmon_amp has the pins `avdd avss inp inn
ibias out` (INP the core's REF, INN its IN) and leaves out the feedback network.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| VCCD (the switch inputs' logic supply) | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| photocurrent Iph, range 1 (20 kOhm) | 0 | | 40 | uA |
| photocurrent Iph, range 2 (100 kOhm) | 0 | | 8 | uA |
| photodiode (bench model) | | 2 pF with 50 MOhm | | |
| REF | | 0.35 | | V (from a source of 1 kOhm in the benches) |
| IBIAS | | 10 | | uA (from AVDD, with a reference's compliance) |
| load on OUT | | 5 pF and 100 kOhm | | |

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C), with the
kit's resistor and capacitor corners moving with the process (Susmon specification, section 10); VCCD
equals AVDD at each corner, and the crossings set them apart (doc/crossings.md).

## Characteristics

Every row of the specification and the project's own rows, as `signoff run` judged them in the CI run on a
clean clone of commit 0372608, 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run`; both configurations ended
SIGNOFF PASS; every planted fault was caught: Rz cut to a sixth, on rows phase_margin and rhp_poles;
Cm2 across stage 3, on phase_margin; VBP's decoupling on AVSS, on model_psrr_1m; and a pair unit wired to
the wrong side, by LVS). "Figure at tt" is
the typical corner (at 0, 20 and 40 uA where the row is judged at each); "worst" is over the four corners,
as signoff prints it. The tables are typed out from that run's reports by `doc/results.py`. Netlist
"extracted": ngspice on Magic's extraction of the drawn core; "model": the Verilog-A model's closed loop
against the extracted core's, both in the same run. The specification names the offset row on the
schematic with mismatch and the dc_gain row on the schematic; here both run on the extraction.

`signoff run signoff/susmon.toml`, the CI run on a clean clone of commit 0372608, 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run`):

| row | limit | figure at tt | worst over the corners (as signoff prints it) | netlist | verdict |
|---|---|---|---|---|---|
| slope | -0.2 to 0.2 % | -0.000301 | -0.00047 % at ff_hot; 4 values from -0.00047 to -0.000188 | extracted | met |
| settle_rise | <= 1.5 us | 0.628864 | 0.829835 us at ss_hot; 4 values from 0.53165 to 0.82983 | extracted | met |
| settle_fall | <= 1.5 us | 0.646052 | 0.819326 us at ss_hot; 4 values from 0.53685 to 0.81933 | extracted | met |
| phase_margin | >= 55 deg | 73.3827 (Iph 0), 72.5692 (Iph 20u), 72.0926 (Iph 40u) | 61.51197 deg at ff_hot iph=0; 12 values from 61.512 to 74.302 | extracted | met |
| psrr_10k | >= 46 dB | 82.184 (Iph 0), 81.2756 (Iph 20u), 79.8348 (Iph 40u) | 73.09473 dB at ss_hot iph=40u; 12 values from 73.095 to 82.848 | extracted | met |
| psrr_1m | >= 20 dB | 40.0569 (Iph 0), 39.1999 (Iph 20u), 37.8278 (Iph 40u) | 30.91392 dB at ss_hot iph=40u; 12 values from 30.914 to 40.71 | extracted | met |
| offset | -15 to 15 mV | -3.364247 mV (mean and 3 sigma of the samples) | -3.364247 mV at tt, 3sigma of 30 samples; 2 values from -3.3642 to 3.0934 | extracted | met |
| supply_current | <= 220 uA | 159.684 | 159.6838 uA at tt | extracted | met |
| noise (stretch) | <= 4 nA rms | 6.23103 | 6.231032 nA rms (at most 4) at tt | extracted | not met |
| dc_gain (stretch) | >= 100 dB | (row judged at ss_cold only) | 124.7671 dB at ss_cold | extracted | met |
| transfer_typical | <= 8 mV | 0.037833 | 0.037833 mV at tt | extracted | met |
| transfer | <= 8 mV | 0.019983 | 0.079229 mV at ff_hot; 4 values from 0.003484 to 0.079229 | extracted | met |
| startup | <= 30 us | 9.7504 (Iph 0), 9.74823 (Iph 20u), 9.74609 (Iph 40u) | 9.7504 us at tt iph=0; 12 values from 9.7218 to 9.7504 | extracted | met |
| dpi_ugf | -15 to 15 % | -0.0081 | -0.032 % at ff_hot; 4 values from -0.032 to 0.0093 | extracted | met |
| model_bw | -10 to 10 % | 2.24 | 3.552 % at ss_cold; 4 values from 0.5868 to 3.552 | model, against the extracted core | met |
| outer_phase_margin (project's own row) | >= 55 deg | 61.7284 (Iph 0), 62.4565 (Iph 20u), 63.0033 (Iph 40u) | 57.9017 deg at ff_hot iph=0; 12 values from 57.902 to 66.21 | extracted | met |
| psrr_hf (stretch) | >= 20 dB | 21.9947 (Iph 0), 21.0201 (Iph 20u), 20.2179 (Iph 40u) | 17.4989 dB (at least 20) at ss_cold iph=40u; 12 values from 17.499 to 21.995, 5 outside | extracted | not met |
| rhp_poles (project's own row) | <= 0 poles | 0 (Iph 0), 0 (Iph 20u), 0 (Iph 40u) | 0 poles at tt iph=0; 12 values from 0 to 0 | extracted | met |
| model_psrr_1m (project's own row) | >= 20 dB | 37.55 | 30.74 dB at ss_hot; 4 values from 30.74 to 39.03 | model, against the extracted core | met |
| model_psrr_error (project's own row) | -3 to 3 dB | -0.2794 | -0.2794 dB at tt; 4 values from -0.2794 to -0.06616 | model, against the extracted core | met |

`signoff run signoff/susmon_core.toml`, the CI run on a clean clone of commit 0372608, 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run`):

| row | limit | figure at tt | worst over the corners (as signoff prints it) | netlist | verdict |
|---|---|---|---|---|---|
| phase_margin_core (project's own row) | >= 55 deg | 73.3827 (Iph 0), 72.0926 (Iph 40u) | 61.51197 deg at ff_hot iph=0; 6 values from 61.512 to 73.383 | extracted | met |

## The behavioural model against the transistors

The model bench (model/bench.py) fits susmon_amp at each corner from block simulations of the extracted
core at 0, 20 and 40 uA, then runs the same closed loop (photodiode, the kit's Rf and Cf, load) on the
model and on the transistors. Its figures in the CI run named above, typed out by `doc/results.py --model`:

| corner | Iph | bandwidth, transistors (MHz) | bandwidth, model (MHz) | error (%) | 1 MHz rejection, transistors (dB) | 1 MHz rejection, model (dB) | error (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 uA | 2.2108 | 2.2566 | 2.07 | 40.06 | 39.79 | -0.2659 |
| tt | 20 uA | 2.1723 | 2.2189 | 2.146 | 39.2 | 38.93 | -0.274 |
| tt | 40 uA | 2.1441 | 2.1921 | 2.24 | 37.83 | 37.55 | -0.2794 |
| ss_cold | 0 uA | 1.858 | 1.924 | 3.552 | 40.2 | 40.24 | 0.03556 |
| ss_cold | 20 uA | 1.8375 | 1.9012 | 3.468 | 38.78 | 38.76 | -0.02279 |
| ss_cold | 40 uA | 1.8203 | 1.8807 | 3.318 | 36.02 | 35.95 | -0.06616 |
| ss_hot | 0 uA | 1.6896 | 1.7267 | 2.196 | 36.19 | 36.08 | -0.1057 |
| ss_hot | 20 uA | 1.665 | 1.7012 | 2.177 | 34.85 | 34.71 | -0.1376 |
| ss_hot | 40 uA | 1.6389 | 1.6754 | 2.23 | 30.91 | 30.74 | -0.1755 |
| ff_hot | 0 uA | 2.8523 | 2.8372 | -0.5286 | 40.71 | 40.6 | -0.109 |
| ff_hot | 20 uA | 2.7687 | 2.7744 | 0.2064 | 40.06 | 39.94 | -0.117 |
| ff_hot | 40 uA | 2.7148 | 2.7307 | 0.5868 | 39.16 | 39.03 | -0.1277 |

The model's bandwidth reads -0.5 to +3.6% from the transistors' on the extraction and within 0.2% on the schematic (`signoff
sim ... model --corner tt --schematic`, 2026-12-25): the difference is the drawn feedback network's wiring
and resistor capacitance, which the model's loop (the feedback leaf's Rf and Cf) does not have. The rows:
model_bw (locked, within 10%), model_psrr_1m (the model's least 1 MHz rejection, at least 20 dB) and
model_psrr_error (within 3 dB of the transistors'); all met at every corner. The planted fault
vbp_decoupling_to_avss (VBP's decoupling capacitor on AVSS) moves the model's 1 MHz rejection to 12.1 to
19.0 dB in that run and is caught by model_psrr_1m; it moves the bandwidth figure by under 0.02 points.

## Crossings and mismatch

The corners above are the signed-off ones. Outside CI, each block's shortest bench ran once at the
eleven crossings of the specification's ranges (`make crossings`, 2026-12-25, on the extracted core;
doc/crossings.md holds every line): every locked row held at every crossing; the phase margins stayed at
61.2 deg or more (outer loop 57.8 deg or more); settling at 0.82 us or less. The project's stretch row
psrr_hf (20 dB from 1 to 200 MHz) read 17.1 to 19.8 dB at eight of them (below).

Mismatch: the offset row runs 30 fixed-seed samples of the kit's mismatch models on the extracted core.
In the CI run named above, mean and three sigma reached -3.36 mV at tt; in `make crossings` the same 30
samples at ss_cold and ff_hot gave -3.22 mV and -3.33 mV (sigma 1.03 and 1.08 mV), against 15 mV.

## Plots

Each plot is drawn by `doc/plots.py` from the run folders of `signoff sim` at tt on the extracted core
(`make plots`); its footnote names the run. The ripple spectrum is drawn by `model/ripple.py`, the layout
by `layout/render.py`.

| | |
|---|---|
| ![transfer](plot_transfer.png) | ![closed-loop transimpedance](plot_transimpedance.png) |
| Transfer: OUT against Iph, and its error against 0.35 V + Iph x Rf (extracted) | Closed-loop transimpedance, transistors (extracted) and model |
| ![loop gain](plot_loop.png) | ![supply rejection](plot_psrr.png) |
| Loop gain at the output by the Tian probes, 0, 20, 40 uA (extracted) | Supply rejection, 10 Hz to 1 GHz (extracted) |
| ![settling](plot_settle.png) | ![start-up](plot_startup.png) |
| Settling of 5 to 35 to 5 uA steps (extracted) | Start-up from a 10 us AVDD ramp (extracted) |
| ![noise](plot_noise.png) | ![ripple spectrum](ripple_spectrum.png) |
| Input-referred noise density (extracted) | Spectrum of a ripple record's output error (model and extracted) |
| ![layout](layout.png) | |
| The drawn core, 162.4 x 157.0 um | |

## Serializer ripple on AVDD

`make ripple` (model/ripple.py; the run of 2026-12-25 that doc/ripple.md records, 35.5 min, no failure)
puts a seeded serializer pattern on the AVDD source: random NRZ data at 312.5 MHz in frames of 0.8 us
(bursts of 40 to 90% of a frame, then idle), drooping the source 15 mV in a burst and 40 mV in a symbol
with a data transition, with 0.4 ns edges (16.4 mV ac rms; its largest line 13.1 mV at the 1.25 MHz frame
rate). The model runs 500 us of it at each corner and photocurrent in the closed loop with the kit's Rf and
Cf; the first 5 us of the same pattern run on the model and on the extracted core side by side.

| corner | OUT error p-p, model, worst over 0, 20, 40 uA (mV) | OUT error rms, model (uV) | first 5 us, p-p model / extracted at 40 uA (mV) |
|---|---|---|---|
| tt | 6.01 at 40 uA | 768 | 5.80 / 6.28 |
| ss_cold | 6.39 at 40 uA | 862 | 6.21 / 7.71 |
| ss_hot | 7.21 at 40 uA | 972 | 6.93 / 7.52 |
| ff_hot | 6.60 at 40 uA | 801 | 6.31 / 5.93 |

(**model**, against **extracted** in the last column; all from that run.) The ripple reaches OUT mostly
between 1 and 100 MHz, where the supply rejection is least (the stretch row psrr_hf, below): the records'
rejection of the pattern's ac rms is 24.5 to 28.2 dB. On the same 5 us the model's error p-p reads 5 to
20% below the extracted core's at tt, ss_cold and ss_hot and 6.5% above it at ff_hot; the rms of the
difference is 0.15 to 0.28 of the extracted core's error rms, largest at ss_cold. The model's supply path
is one gain, one zero and one pole, fitted up to ten times the open-loop unity-gain frequency, and the
pattern's energy reaches 1 GHz: the records say how far that carries, not more. The model ran the 5 us stretch 25 to 35 times faster than the extracted core (0.5 to 0.7 s
against 15 to 23 s, wall clock in the same run), and a 500 us record in 135 to 166 s.

## Switch-gate driver and bias-ready detector

Two leaf cells of the second range (Susmon architecture, section 11), drawn in xschem: susmon_driver
(AVDD AVSS A Y), one a range switch, which takes a logic level from the controller's standard cells in
VCCD and drives the switch's gate rail to rail in AVDD; and susmon_ready (AVDD AVSS VBP VBN RDY), beside
susmon_bias, which drives RDY high once the bias runs.

Every figure below is **schematic** (the two leaves' xschem netlists on their own benches), from
the design benches `driver` and `ready` as `make leaf-benches` ran them on 2026-12-25, on commit 9ff305a
with these two cells added: `signoff sim signoff/susmon.toml driver --corner C --samples 0 --at
vdd=1.62,1.98 --at vccd=1.62,1.98` and `signoff sim signoff/susmon.toml ready --corner C --samples 0 --at
vdd=1.62,1.98` for C in tt, ss_cold, ss_hot and ff_hot (the corner's process and temperature, AVDD and
VCCD as given), and both at tt with 1.8 V supplies. No mismatch samples were run.

### susmon_driver

| device | type | W/L (um) | why |
|---|---|---|---|
| MP1 | pfet_01v8 | 0.42/1 | input pull-up; with A at VCCD = 1.62 V under AVDD = 1.98 V it sees Vsg = 0.36 V, and at L = 1 um passes picoamperes there (a one-device run gave 0.29 uA for 0.42/0.15 at ff 85 C) |
| MN1 | nfet_01v8 | 0.42/0.15 | input pull-down, the smallest gate; VCCD >= 1.62 V on it overpowers MP1 at any AVDD |
| MP2 | pfet_01v8 | 1/0.5 | output pull-up into the switch's gate; L = 0.5 um, as a 1/0.15 PMOS passes 57 nA off at ff 85 C (one-device run) |
| MN2 | nfet_01v8 | 0.5/0.5 | output pull-down |

Bench: A from a VCCD source through sky130_fd_sc_hd__buf_2 (transistors, on VCCD); Y loads the gate of
an nfet_01v8 W/L 10/0.5 with its channel at 0.35 V (the force switch). Static current is the mean AVDD
current over the last 0.5 us of each 2 us level; delays run from A's crossing of VCCD/2 to Y's crossing of
AVDD/2; the charge into A is that of its rising edge over VCCD.

| corner | AVDD (V) | VCCD (V) | AVDD current, A low (pA) | AVDD current, A high (pA) | A to Y, rising (ns) | A to Y, falling (ns) | Y 10-90%, rise / fall (ns) | charge into A (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 1.8 | 4.2 | 4.6 | 0.45 | 1.17 | 1.20 / 0.59 | 2.67 |
| tt | 1.62 | 1.62 | 3.4 | 3.6 | 0.59 | 1.43 | 1.45 / 0.65 | 2.74 |
| tt | 1.98 | 1.62 | 5.7 | 5.5 | 0.42 | 0.99 | 1.04 / 0.57 | 3.29 |
| tt | 1.62 | 1.98 | 3.4 | 4.8 | 0.54 | 1.46 | 1.45 / 0.65 | 2.25 |
| tt | 1.98 | 1.98 | 5.7 | 6.7 | 0.39 | 1.00 | 1.06 / 0.57 | 2.56 |
| ss_cold | 1.62 | 1.62 | 3.4 | 3.6 | 0.70 | 1.54 | 1.61 / 0.62 | 2.60 |
| ss_cold | 1.98 | 1.62 | 5.6 | 4.5 | 0.44 | 0.97 | 1.07 / 0.49 | 3.15 |
| ss_cold | 1.62 | 1.98 | 3.4 | 5.1 | 0.68 | 1.58 | 1.60 / 0.61 | 2.44 |
| ss_cold | 1.98 | 1.98 | 5.6 | 7.4 | 0.40 | 0.98 | 1.05 / 0.49 | 2.69 |
| ss_hot | 1.62 | 1.62 | 4.1 | 5.3 | 0.62 | 1.80 | 1.52 / 0.87 | 2.74 |
| ss_hot | 1.98 | 1.62 | 6.4 | 38.2 | 0.48 | 1.30 | 1.13 / 0.75 | 3.30 |
| ss_hot | 1.62 | 1.98 | 4.1 | 6.9 | 0.60 | 1.81 | 1.49 / 0.88 | 2.59 |
| ss_hot | 1.98 | 1.98 | 6.4 | 9.3 | 0.44 | 1.31 | 1.14 / 0.78 | 3.00 |
| ff_hot | 1.62 | 1.62 | 13.9 | 7.4 | 0.51 | 1.29 | 1.29 / 0.69 | 2.64 |
| ff_hot | 1.98 | 1.62 | 19.5 | 64.7 | 0.39 | 0.95 | 0.98 / 0.58 | 3.22 |
| ff_hot | 1.62 | 1.98 | 13.9 | 8.3 | 0.48 | 1.31 | 1.31 / 0.72 | 2.18 |
| ff_hot | 1.98 | 1.98 | 19.5 | 10.1 | 0.37 | 0.95 | 1.04 / 0.59 | 2.59 |

The static current is at most 65 pA (ff_hot, AVDD 1.98 V, VCCD 1.62 V, A high: MP1 at Vsg = 0.36 V),
against the budget of 1 uA a driver; four drivers draw under 0.3 nA. Y sits within 0.1 uV of its rails
in both states. A to Y takes at most 0.70 ns rising and 1.81 ns falling (ss_hot, AVDD 1.62 V), well
under one period of the controller's 50 MHz clock.

### susmon_ready

| device | type | W/L (um) | why |
|---|---|---|---|
| MPC | pfet_01v8 | 2/1 | the copy: 1/10 of the VBP diode MP1 of susmon_bias (20/1) by width, at its L; 1.46 to 1.58 uA at a 10 uA bias |
| MNH | nfet_01v8 | 1.2/1 | the half copy: 3/40 of the reference MB1 (16/1) at its L, sized to half of MPC's measured current at tt; 0.56 to 0.88 uA, 0.36 to 0.57 of MPC's |
| MPL | pfet_01v8 | 0.5/20 | always-on, gate on AVSS: 0.35 to 1.0 uA into MNL, the whole current with no bias |
| MNL | nfet_01v8 | 0.5/1 | diode of the pull-down mirror |
| MND | nfet_01v8 | 0.5/4 | pull-down on C, 0.16 to 0.36 uA at C = AVDD/2 |
| CC | cap_mim_m3_1 | 5 x 5 | from C to AVSS: holds C low while AVDD rises, before MPL conducts |
| MP3, MN3 | pfet, nfet_01v8 | 0.42/1 each | first inverter; long, for a small crowbar current while C moves slowly |
| MP4, MN4 | pfet, nfet_01v8 | 1/0.5, 0.5/0.5 | output into the controller's synchroniser |

(Device currents in this table: a plain ngspice run of the devices with the bias leaf at 10 uA, drains
at AVDD/2, at the four corners and AVDD of 1.62, 1.8 and 1.98 V.)

How it works. At the comparing node C, MPC sources a copy of the bias current from VBP and MNH sinks
about half of it from VBN (0.36 to 0.57 of it over the corners, 0.49 at tt); MND, mirrored from the long always-on MPL, sinks a small current of its own.
With no bias, VBP sits near AVDD and VBN near AVSS: both copies are off and MND holds C low, so RDY (C
through two inverters) is low. Once the bias runs, MPC's excess over MNH lifts C to AVDD and RDY goes
high. VBP is the last node of the bias to settle (IBIAS to VBN, then MB3 into the VBP diode), so a
copy taken from VBP reports the whole chain.

Switching point. C flips where MPC's excess over MNH, 0.065 to 0.10 of the bias current, equals MND's
current. MND's current follows MPL's, which moves mostly with AVDD (Vsg = AVDD), so the switching point
does too: 1.6 to 5.5 uA of the 10 uA, lowest at ss_cold and 1.62 V, highest at ff_hot and 1.98 V. The
bench ramps the IBIAS pin's current from 0 to 10 uA and back over 100 us each way and reads the pin's
current (the 10 MOhm across the source included) where RDY crosses AVDD/2; the detector has no
hysteresis of its own, and the two directions differ by 0.12 to 0.27 uA, the lag of C's capacitance
charged by the small net current near the switching point on that ramp. In the supply ramps AVDD rises
from 0 in 1 us, first with no bias current (the 10 MOhm alone), then with the full 10 uA.

| corner | AVDD (V) | RDY rises at (uA) | RDY falls at (uA) | RDY highest in the ramp with no bias (mV) | AVDD current, no bias (uA) | AVDD current, bias on (uA) | RDY high after the ramp's start, with bias (us) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 3.25 | 3.08 | 156 | 0.66 | 1.72 | 0.70 |
| tt | 1.62 | 2.52 | 2.32 | 166 | 0.43 | 1.39 | 0.75 |
| tt | 1.98 | 4.15 | 4.00 | 166 | 0.95 | 2.11 | 0.65 |
| ss_cold | 1.62 | 1.63 | 1.37 | 226 | 0.35 | 1.14 | 0.83 |
| ss_cold | 1.98 | 2.95 | 2.75 | 224 | 0.91 | 1.91 | 0.71 |
| ss_hot | 1.62 | 2.48 | 2.23 | 140 | 0.40 | 1.30 | 0.76 |
| ss_hot | 1.98 | 3.89 | 3.69 | 140 | 0.82 | 1.89 | 0.66 |
| ff_hot | 1.62 | 3.56 | 3.42 | 109 | 0.51 | 1.62 | 0.69 |
| ff_hot | 1.98 | 5.50 | 5.38 | 109 | 1.02 | 2.33 | 0.60 |

RDY stays under 0.23 V through the supply ramp with no bias and the 19 us after it, and sits within
0.1 uV of AVDD with the bias on. The detector draws at most 1.0 uA from AVDD with no bias and 2.3 uA with
it, against the amplifier's 220 uA limit (about 160 uA drawn now). With the bias present from the start,
RDY rises 0.60 to 0.83 us into the 1 us ramp, as the bias's current passes the switching point; the
controller's start-up count after RDY then covers the amplifier's own start-up.

## Not built, and not met

- The range controller (Susmon architecture, section 11) is not built: its seven locked rows are pending,
  and the range change is driven by bench sources in the controller's order.
- Stretch row noise (at most 4 nA rms from 1 kHz to 2 MHz, tt): 6.23 nA rms on the extracted core. The
  larger Cm1 and Cm2 that the phase margin at the stage-3 drains needs refer stage 2's and the bias's
  noise to the input through less stage-1 gain (doc/failures.md, F9, three attempts).
- The project's stretch row psrr_hf (at least 20 dB from 1 to 200 MHz): 17.5 dB at ss_cold, 40 uA on the
  extracted core; AVDD reaches N2 through the stage-2 load and N2's wiring (doc/failures.md, F8 and F10).
- The behavioural model has no noise, and its supply path is one gain, one zero and one pole, fitted up
  to ten times the open-loop unity-gain frequency: above about 30 MHz its supply rejection is not the
  transistors' (the ripple records compare the two on the same input).

signoff/pending lists each of these; `make test` prints it.

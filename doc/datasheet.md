# Susmon: monitor-photodiode transimpedance amplifier, SKY130

Susmon turns the current of a laser's monitor photodiode, 0 to 40 uA, into 0.35 V + Iph x 20 kOhm
(0.35 to 1.15 V) for the laser power loop, and keeps that voltage clean while serializer logic beside it
shakes the 1.8 V analog supply. It is a three-stage amplifier with reversed nested Miller compensation
around a res_high_po feedback resistor and its MIM phase-lead capacitor, built of the kit's nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 alone, drawn in one Magic script (162.6 x 220.6 um). A second,
sensitive range turns 0 to 8 uA into the same 0.35 to 1.15 V through 100 kOhm, its feedback resistor and
capacitor switched at the input by Kelvin-connected NMOS switches (a force switch that carries the
photocurrent, a sense switch that carries none), their gates driven from AVDD.

Every figure in this sheet says where it comes from: **extracted** (ngspice on Magic's capacitance
extraction of the drawn core, the netlist that every row is judged on), **schematic** (the xschem
leaves and the SPICE top level), or **model** (the Verilog-A model susmon_amp, fitted at that corner
from block simulations of the extracted core); and it names the run that made it.

In the CI run named under Characteristics (extracted, every corner unless named):

- Range 1: transimpedance 20.0 kOhm at tt (res_high_po, 8 units); slope within 0.0011% of the resistor's
  own value (measured from FB to its foot X1, not through the force switch)
- Range 2: 100 kOhm at tt (40 of the same units); slope within 0.0008% of Rf2's own value
- Loop phase margin at least 61.3 deg at the output (63.7 deg in range 2), 57.4 deg on the
  transimpedance loop alone (62.9 deg in range 2)
- Supply rejection at least 71.9 dB at 10 kHz and 30.4 dB at 1 MHz (77.5 and 29.0 dB in range 2)
- 1% settling of 30 uA steps in 0.83 us or less, of 6 uA steps in range 2 in 1.07 us or less; power-on in
  0.83 us or less after a 1 us AVDD ramp
- Range change, sequenced by the range controller at 10 and 50 MHz: back within 1% in 1.46 us or less;
  valid rises 0.57 us or more after OUT has settled; it overshoots the two levels by 31 to 33 mV at 4 uA
  and 64 to 75 mV at 8 uA (the project's 50 mV row is missed at 8 uA)
- Start-up with the controller: valid about 6.1 us after RDY at 50 MHz, never while OUT is outside 8 mV
  of its level (AVDD ramped over 1 or 10 us); the controller routed by the stock OpenROAD flow with
  6.87 ns setup and 0.16 ns hold slack or more at 50 MHz (204 cells, 1845.5 um2)
- 161 uA from AVDD at Iph = 0 and tt in either range, the 10 uA bias included
- Behavioural model in Verilog-A (OpenVAF): closed-loop bandwidth within 4.8% of the extracted core's in
  range 1, 7.3% in range 2
- Under a 40 mV serializer pattern on AVDD: at most 7.2 mV p-p of error at OUT (model, ss_hot, 40 uA;
  `make ripple`, below, recorded on the core before the second range)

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

susmon ties OUT, CM and FB inside; susmon_core brings them out apart so that a bench can open each loop
(doc/design.md, "Ports"). F1 S1 F2 S2 come from the range controller's standard cells on VCCD (1.62 to
1.98 V, independent of AVDD); each drives one switch gate through a susmon_driver on AVDD, so no VCCD
node reaches a switch gate. Range 1 is F1 = S1 = 1, F2 = S2 = 0; range 2 the other way round. A range
change makes each path before it breaks its partner, one step a clock: the new range's force switch on, a
wait, its sense switch on, the old sense switch off, the old force switch off (doc/design.md, "Make
before break"). While both force switches are on, OUT reads Iph x (Rf1 || Rf2), about 16.7 kOhm. The
benches drive the four inputs from a VCCD source, or from the range controller in Icarus (rangestep,
ctrlstart and the logic bench), through sky130_fd_sc_hd__buf_2. The behavioural model susmon_amp has the
pins `avdd avss inp inn ibias out` (INP the core's REF, INN its IN) and leaves out the feedback network.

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
kit's resistor and capacitor corners moving with the process (the corners of the locked limits); VCCD
equals AVDD at each corner, and the crossings set them apart (doc/crossings.md).

## Characteristics

Every row of the specification and the project's own rows, as `signoff run` judged them in the CI run
on a clean clone of commit 208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`, 19 min 7 s)
(signoff/susmon.toml ended SIGNOFF OPEN, its one open item the project's row range_excursion;
signoff/susmon_core.toml ended SIGNOFF PASS). Every planted fault was caught: Rz cut to a sixth, on rows
phase_margin and rhp_poles; Cm2 across stage 3, on phase_margin; VBP's decoupling on AVSS, on
model_psrr_1m; range 1's sense switch on IN instead of X1, on slope (0.88 to 1.28%); the controller
swapping a range in one clock, on logic_failures (22); its settle count cut to 20 clocks, on
range_valid_early (0.63 us early); its range register left out of the reset, on reset_unknowns (10
outputs); and a pair unit wired to the wrong side, by LVS. "Figure at tt" is the typical
corner (at each photocurrent and, for the range change, each clock where the row is judged at each);
"worst" is over the four corners, as signoff prints it. The rows named `..._r2` are range 2's, with the
specification's limits. The tables are typed out from that run's reports by `doc/results.py`. Netlist
"extracted": ngspice on Magic's extraction of the drawn core (signoff's own lines say "on the schematic"
because the benches' standard-cell buffer of the switch inputs has no layout); "model": the Verilog-A
model's closed loop against the extracted core's, both in the same run (model_bw_r2 in range 2, the
others in range 1); the controller's rows name what they ran in place of a core, and signoff prints
their one run "at tt". The specification
names the offset row on the schematic with mismatch and the dc_gain row on the schematic; here both run
on the extraction.

`signoff run signoff/susmon.toml`, the CI run on a clean clone of commit 208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`):

| row | limit | figure at tt | worst over the corners (as signoff prints it) | netlist | verdict |
|---|---|---|---|---|---|
| slope | -0.2 to 0.2 % | -0.000646 | -0.00104 % at ss_hot; 4 values from -0.00104 to -0.000606 | extracted | met |
| settle_rise | <= 1.5 us | 0.629774 | 0.830548 us at ss_hot; 4 values from 0.53247 to 0.83055 | extracted | met |
| settle_fall | <= 1.5 us | 0.647073 | 0.820704 us at ss_hot; 4 values from 0.53751 to 0.8207 | extracted | met |
| phase_margin | >= 55 deg | 74.5025 (Iph 0), 74.0444 (Iph 20u), 73.7564 (Iph 40u) | 61.32681 deg at ff_hot iph=0; 12 values from 61.327 to 76.36 | extracted | met |
| psrr_10k | >= 46 dB | 84.5738 (Iph 0), 82.3534 (Iph 20u), 79.927 (Iph 40u) | 71.92767 dB at ss_hot iph=40u; 12 values from 71.928 to 85.258 | extracted | met |
| psrr_1m | >= 20 dB | 40.6946 (Iph 0), 39.528 (Iph 20u), 37.8182 (Iph 40u) | 30.41819 dB at ss_hot iph=40u; 12 values from 30.418 to 41.366 | extracted | met |
| offset | -15 to 15 mV | -3.189194 mV (mean and 3 sigma of the samples) | -3.189194 mV at tt, 3sigma of 30 samples; 2 values from -3.1892 to 2.9682 | extracted | met |
| supply_current | <= 220 uA | 161.401 | 161.4012 uA at tt | extracted | met |
| noise (stretch) | <= 4 nA rms | 6.24936 | 6.249361 nA rms (at most 4) at tt | extracted | not met |
| dc_gain (stretch) | >= 100 dB | (row judged at ss_cold only) | 124.7665 dB at ss_cold | extracted | met |
| transfer_typical | <= 8 mV | 0.040579 | 0.040579 mV at tt | extracted | met |
| transfer | <= 8 mV | 0.020046 | 0.079482 mV at ff_hot; 4 values from 0.008576 to 0.079482 | extracted | met |
| startup | <= 30 us | 9.75139 (Iph 0), 9.74855 (Iph 20u), 9.74574 (Iph 40u) | 9.756884 us at ss_hot iph=40u; 12 values from 9.7328 to 9.7569 | extracted | met |
| dpi_ugf | -15 to 15 % | -0.011 | -0.0359 % at ff_hot; 4 values from -0.0359 to 0.0066 | extracted | met |
| model_bw | -10 to 10 % | 2.239 | 4.761 % at ss_cold; 4 values from -2.38 to 4.761 | model, against the extracted core | met |
| logic_failures | <= 0 failures | 0 | 0 failures at tt | controller (Icarus) around the model fitted at tt | met |
| reset_unknowns | <= 0 outputs | 0 | 0 outputs at tt | controller's RTL (Icarus) | met |
| route_violations | <= 0 violations | 0 | 0 violations at tt | controller through the stock OpenROAD flow | met |
| setup_slack_slow | >= 0 ns | 6.8693 | 6.8693 ns at tt | controller through the stock OpenROAD flow | met |
| hold_slack_slow | >= 0 ns | 0.5265 | 0.5265 ns at tt | controller through the stock OpenROAD flow | met |
| setup_slack_fast | >= 0 ns | 9.0973 | 9.0973 ns at tt | controller through the stock OpenROAD flow | met |
| hold_slack_fast | >= 0 ns | 0.1623 | 0.1623 ns at tt | controller through the stock OpenROAD flow | met |
| outer_phase_margin (project's own row) | >= 55 deg | 61.2712 (Iph 0), 62.0553 (Iph 20u), 62.6493 (Iph 40u) | 57.42518 deg at ff_hot iph=0; 12 values from 57.425 to 65.904 | extracted | met |
| psrr_hf (stretch) | >= 20 dB | 21.9309 (Iph 0), 21.0549 (Iph 20u), 20.3241 (Iph 40u) | 17.81352 dB (at least 20) at ss_cold iph=40u; 12 values from 17.814 to 21.931, 6 outside | extracted | not met |
| rhp_poles (project's own row) | <= 0 poles | 0 (Iph 0), 0 (Iph 20u), 0 (Iph 40u) | 0 poles at tt iph=0; 12 values from 0 to 0 | extracted | met |
| poweron (project's own row) | <= 20 us | 0.596435 (Iph 0), 0.254511 (Iph 20u), 0.486366 (Iph 40u) | 0.832371 us at ss_cold iph=40u; 12 values from 0.18014 to 0.83237 | extracted | met |
| slope_r2 (project's own row) | -0.2 to 0.2 % | -0.000457 | -0.000776 % at ss_hot range=2; 4 values from -0.000776 to -0.000457 | extracted | met |
| transfer_r2 (project's own row) | <= 8 mV | 0.580175 | 0.822932 mV at ss_hot range=2; 4 values from 0.58017 to 0.82293 | extracted | met |
| settle_rise_r2 (project's own row) | <= 1.5 us | 1.03137 | 1.031372 us at tt range=2; 4 values from 0.88203 to 1.0314 | extracted | met |
| settle_fall_r2 (project's own row) | <= 1.5 us | 1.06574 | 1.065743 us at tt range=2; 4 values from 0.81188 to 1.0657 | extracted | met |
| phase_margin_r2 (project's own row) | >= 55 deg | 74.0791 (Iph 0), 73.8678 (Iph 4u), 74.0251 (Iph 8u) | 63.6501 deg at ff_hot iph=0 range=2; 12 values from 63.65 to 76.113 | extracted | met |
| outer_phase_margin_r2 (project's own row) | >= 55 deg | 66.8966 (Iph 0), 66.9635 (Iph 4u), 67.0887 (Iph 8u) | 62.93726 deg at ff_hot iph=0 range=2; 12 values from 62.937 to 70.933 | extracted | met |
| rhp_poles_r2 (project's own row) | <= 0 poles | 0 (Iph 0), 0 (Iph 4u), 0 (Iph 8u) | 0 poles at tt iph=0 range=2; 12 values from 0 to 0 | extracted | met |
| psrr_10k_r2 (project's own row) | >= 46 dB | 88.6623 (Iph 0), 92.2044 (Iph 4u), 94.8604 (Iph 8u) | 77.52719 dB at ss_cold iph=0 range=2; 12 values from 77.527 to 99.074 | extracted | met |
| psrr_1m_r2 (project's own row) | >= 20 dB | 34.8015 (Iph 0), 34.505 (Iph 4u), 33.799 (Iph 8u) | 28.98494 dB at ss_hot iph=8u range=2; 12 values from 28.985 to 34.819 | extracted | met |
| psrr_hf_r2 (stretch) | >= 20 dB | 21.4646 (Iph 0), 21.098 (Iph 4u), 20.7786 (Iph 8u) | 18.39842 dB (at least 20) at ss_cold iph=8u range=2; 12 values from 18.398 to 21.465, 4 outside | extracted | not met |
| noise_r2 (stretch) | <= 4 nA rms | 3.80801 | 3.808008 nA rms at tt range=2 | extracted | met |
| supply_current_r2 (project's own row) | <= 220 uA | 161.409 | 161.4089 uA at tt range=2 | extracted | met |
| range_recovery (project's own row) | <= 3 us | 1.3587 (Iph 4u, clock 100n), 1.05616 (Iph 4u, clock 20n), 1.45781 (Iph 8u, clock 100n), 1.15337 (Iph 8u, clock 20n) | 1.457813 us at tt iph=8u tclk=100n; 16 values from 0.94712 to 1.4578 | extracted | met |
| range_excursion (project's own row) | <= 50 mV | 31.1129 (Iph 4u, clock 100n), 30.786 (Iph 4u, clock 20n), 73.6455 (Iph 8u, clock 100n), 65.7706 (Iph 8u, clock 20n) | 74.58454 mV (at most 50) at ff_hot iph=8u tclk=100n; 16 values from 30.773 to 74.585, 8 outside | extracted | not met (pending) |
| range_valid_early (project's own row) | <= 0 us | 0 (Iph 4u, clock 100n), 0 (Iph 4u, clock 20n), 0 (Iph 8u, clock 100n), 0 (Iph 8u, clock 20n) | 0 us at tt iph=4u tclk=100n; 16 values from 0 to 0 | extracted | met |
| start_valid_bad_cycles (project's own row) | <= 0 cycles | 0 (Iph 0, AVDD ramp 10u), 0 (Iph 0, AVDD ramp 1u), 0 (Iph 40u, AVDD ramp 10u), 0 (Iph 40u, AVDD ramp 1u) | 0 cycles at tt iph=0 tramp=1u; 16 values from 0 to 0 | extracted | met |
| model_psrr_1m (project's own row) | >= 20 dB | 37.12 | 29.11 dB at ss_hot; 4 values from 29.11 to 39.5 | model, against the extracted core | met |
| model_psrr_error (project's own row) | -3 to 3 dB | 0.8149 | -1.474 dB at ss_cold; 4 values from -1.474 to 0.8149 | model, against the extracted core | met |
| reset_state (project's own row) | <= 0 samples | 0 | 0 samples at tt | controller's RTL (Icarus) | met |
| reset_samples (project's own row) | >= 2000 samples | 60786 | 60786 samples at tt | controller's RTL (Icarus) | met |
| model_bw_r2 (project's own row) | -10 to 10 % | 6.274 | 7.319 % at ss_cold; 4 values from 5.54 to 7.319 | model, against the extracted core | met |
| logic_checks (project's own row) | >= 200 checks | 15543 | 15543 checks at tt | controller (Icarus) around the model fitted at tt | met |

`signoff run signoff/susmon_core.toml`, the CI run on a clean clone of commit 208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`):

| row | limit | figure at tt | worst over the corners (as signoff prints it) | netlist | verdict |
|---|---|---|---|---|---|
| phase_margin_core (project's own row) | >= 55 deg | 74.5025 (Iph 0), 73.7564 (Iph 40u) | 61.32681 deg at ff_hot iph=0; 6 values from 61.327 to 74.503 | extracted | met |

## The behavioural model against the transistors

The model bench (model/bench.py) fits susmon_amp at each corner from block simulations of the extracted
core at 0, 20 and 40 uA, then runs the same closed loop (photodiode, the kit's Rf and Cf, load) on the
model and on the transistors. Its figures in the CI run named above, typed out by `doc/results.py --model`:

| corner | Iph | bandwidth, transistors (MHz) | bandwidth, model (MHz) | error (%) | 1 MHz rejection, transistors (dB) | 1 MHz rejection, model (dB) | error (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0 uA | 2.2223 | 2.2516 | 1.319 | 40.69 | 41.51 | 0.8149 |
| tt | 20 uA | 2.1832 | 2.2223 | 1.791 | 39.53 | 39.46 | -0.07191 |
| tt | 40 uA | 2.1539 | 2.2022 | 2.239 | 37.82 | 37.12 | -0.6964 |
| ss_cold | 0 uA | 1.8676 | 1.9395 | 3.848 | 40.79 | 42.1 | 1.305 |
| ss_cold | 20 uA | 1.8457 | 1.9258 | 4.339 | 38.68 | 37.94 | -0.7449 |
| ss_cold | 40 uA | 1.8274 | 1.9144 | 4.761 | 35.26 | 33.79 | -1.474 |
| ss_hot | 0 uA | 1.7004 | 1.7352 | 2.047 | 36.46 | 36.96 | 0.4911 |
| ss_hot | 20 uA | 1.6742 | 1.721 | 2.793 | 34.68 | 33.81 | -0.8728 |
| ss_hot | 40 uA | 1.6477 | 1.7051 | 3.483 | 30.42 | 29.11 | -1.305 |
| ff_hot | 0 uA | 2.8713 | 2.8029 | -2.38 | 41.37 | 42.14 | 0.7736 |
| ff_hot | 20 uA | 2.7845 | 2.7515 | -1.185 | 40.54 | 40.96 | 0.4162 |
| ff_hot | 40 uA | 2.73 | 2.7153 | -0.5379 | 39.45 | 39.5 | 0.04719 |

The model's bandwidth reads -2.4 to +4.8% from the transistors' on the extraction of the two-range core
in range 1, and +5.5 to +7.3% in range 2 (row model_bw_r2, every corner; about 1% on the schematic in
range 2), with the amplifier's offset fitted at INA (doc/failures.md, F24); -0.5 to +3.6% on the core
before the second range, within 0.2% on the schematic there. The difference
is the drawn feedback network's wiring and resistor capacitance, now with range 2's forty units and
switches on the same nets, which the model's loop (the feedback leaf's schematic) does not have. The rows:
model_bw (locked, within 10%), model_bw_r2 (range 2, within 10%), model_psrr_1m (the model's least 1 MHz rejection, at least 20 dB) and
model_psrr_error (within 3 dB of the transistors'); all met at every corner. The planted fault
vbp_decoupling_to_avss (VBP's decoupling capacitor on AVSS) moves the model's 1 MHz rejection to 11.6 to
18.5 dB in that run and is caught by model_psrr_1m.

## Noise by role

The noise bench prints, at every run, each role's share of the noise power from 1 kHz to 2 MHz at the
output (its figures noise_share_ROLE_pct) and referred to the input, its devices classed by the nets
their terminals touch in the netlist the run simulated. On the extracted core at tt
(`signoff sim signoff/susmon.toml noise --corner tt --samples 0`, 2026-12-26, on the merge of the
measurement repairs into main; input-referred noise 6.25 nA rms in range 1 and 3.81 nA rms in range 2):

| role | range 1, output (%) | range 1, input-referred (%) | range 2, output (%) | range 2, input-referred (%) |
|---|---|---|---|---|
| the bias (reference, mirrors, VBP's diode) | 62.22 | 64.17 | 61.33 | 70.47 |
| stage 1's mirror load | 13.22 | 11.75 | 12.58 | 7.48 |
| stage 2's driver | 6.15 | 6.35 | 5.83 | 6.71 |
| the input pair and its tail | 4.95 | 4.59 | 5.18 | 3.70 |
| Rf1 and Rf2 | 4.64 | 4.10 | 6.70 | 2.23 |
| stage 2's load | 4.14 | 4.30 | 3.87 | 4.60 |
| stage 3 | 3.31 | 3.38 | 3.20 | 3.51 |
| Rz | 0.82 | 0.86 | 0.77 | 0.92 |
| the bench (REF's source resistor, the photodiode's shunt, the load) | 0.37 | 0.35 | 0.37 | 0.26 |
| the switches, their drivers and the bench's buffers | 0.17 | 0.16 | 0.17 | 0.12 |
| the bias-ready detector | 0.00 | 0.00 | 0.00 | 0.00 |

The bias's share comes through VBP, which moves the stage-1 tail and the stage-2 load: its largest
devices are MB3 (30.6% of the output noise power in range 1), the reference MB1 (14.6%) and RB (9.8%).

## Crossings and mismatch

The corners above are the signed-off ones. Outside CI, each block's shortest bench ran once at the
thirteen crossings of the specification's ranges (`make crossings`, 2026-12-25, on the extracted
two-range core, each bench at its rows' photocurrents in both ranges; doc/crossings.md holds the table
and every line): eleven crossings of process, supply, temperature and passives with VCCD equal to AVDD,
and two at ff, 85 C with VCCD apart from AVDD (1.98 V against 1.62 V, and the other way round). Every
locked row held at every crossing (171 runs, none without figures; transfer_typical, a tt-only row, is
judged there too and misses as the resistor moves). The phase margins stayed at 58.7 deg or more (outer
loop 56.9 deg; range 2 61.2 and 62.6 deg); settling at 0.82 us or less (range 2 0.97 us); power-on at
0.86 us or less; the range change recovered in 1.38 us or less. Missed: the project's range_excursion at
8 uA at all thirteen (66.2 to 76.1 mV), and the stretch rows psrr_hf (17.3 to 20.6 dB, under 20 dB at
ten) and psrr_hf_r2 (18.1 to 21.1 dB, under at eight).

With VCCD apart from AVDD, the switch driver (its own bench) drew 19.5 pA with A low and 64.7 pA with A
high at AVDD 1.98 V and VCCD 1.62 V, and 13.9 and 8.3 pA at AVDD 1.62 V and VCCD 1.98 V (budget 1 uA a
driver); the whole core drew 162.4 and 161.1 uA there in either range.

Mismatch: the offset row runs 30 fixed-seed samples of the kit's mismatch models on the extracted core.
In the CI run named above, mean and three sigma reached -3.19 mV at tt; in `make crossings` the same 30
samples at ss_cold and ff_hot gave -3.02 and -3.15 mV, against 15 mV.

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
| The drawn core, 162.6 x 220.6 um (both ranges) | |

## Serializer ripple on AVDD

These records were made on the core before the second range (commit 0372608; the amplifier, its bias,
Cf1 and Rf1 are the same, range 2, the switches and the drivers were not there) and have not been run
again. `make ripple` (model/ripple.py; the run of 2026-12-25 that doc/ripple.md records, 35.5 min, no failure)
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

Two leaf cells of the second range (doc/design.md, "Drivers" and "Ready detector"), drawn in xschem:
susmon_driver (AVDD AVSS A Y), one a range switch, which takes a logic level from the controller's
standard cells in VCCD and drives the switch's gate rail to rail in AVDD; and susmon_ready (AVDD AVSS VBP
VBN RDY), beside susmon_bias, which drives RDY high once the bias runs.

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
from 0 in 1 us, first with no bias current (the 10 MOhm alone), then with the full 10 uA. Throughout,
RDY drives the input of a sky130_fd_sc_hd__buf_2 on VCCD.

| corner | AVDD (V) | RDY rises at (uA) | RDY falls at (uA) | AVDD current, no bias (uA) | AVDD current, bias on (uA) | RDY high after the ramp's start, with bias (us) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 3.25 | 3.08 | 0.66 | 1.72 | 0.70 |
| tt | 1.62 | 2.52 | 2.32 | 0.43 | 1.39 | 0.75 |
| tt | 1.98 | 4.15 | 4.00 | 0.95 | 2.11 | 0.65 |
| ss_cold | 1.62 | 1.63 | 1.37 | 0.35 | 1.14 | 0.83 |
| ss_cold | 1.98 | 2.95 | 2.75 | 0.91 | 1.91 | 0.71 |
| ss_hot | 1.62 | 2.48 | 2.23 | 0.40 | 1.30 | 0.76 |
| ss_hot | 1.98 | 3.89 | 3.69 | 0.82 | 1.89 | 0.66 |
| ff_hot | 1.62 | 3.56 | 3.42 | 0.51 | 1.62 | 0.69 |
| ff_hot | 1.98 | 5.50 | 5.38 | 1.02 | 2.33 | 0.60 |

With no bias, RDY stays low to the controller through the supply ramp and the 19 us after it. Its peak
during the ramp depends on RDY's load, and it exceeds 0.23 V with the synchroniser's flip-flop as load
or with nothing on RDY. With the bias on, RDY sits within 0.1 uV of AVDD. The detector draws at most
1.0 uA from AVDD with no bias and 2.3 uA with it, against the amplifier's 220 uA limit (about 160 uA
drawn now). With the bias present from the start, RDY rises 0.60 to 0.83 us into the 1 us ramp, as the
bias's current passes the switching point; the controller's start-up count after RDY then covers the
amplifier's own start-up.

## Range controller

susmon_ctrl (logic/susmon_ctrl.sv) is synthesisable SystemVerilog for the kit's sky130_fd_sc_hd cells on
VCCD. It sequences the four Kelvin switches of a range change, resets them to a known range, and tells
the laser power loop when OUT may be used.

| port | direction | what it is |
|---|---|---|
| clk | input | clock, 10 to 50 MHz; timed at 50 MHz (20 ns) |
| rst_n | input | reset, low active: asserted at once, released on the second rising clock edge after it rises (two-stage reset synchroniser) |
| range_req | input, asynchronous | the range asked for: low range 1 (20 kOhm), high range 2 (100 kOhm); two-stage synchroniser |
| rdy | input, asynchronous | the core's RDY (AVDD logic; the bias runs); two-stage synchroniser |
| f1, s1, f2, s2 | outputs | the core's F1 S1 F2 S2: force and sense switch of each range, high = on |
| valid | output | high: OUT equals REF + Iph x Rf of the range that range_ack names, within 1% of full scale |
| range_ack | output | the range that the switches select (low range 1, high range 2), when the last sequence ended |

Sequence, one switch a clock, each path made before its partner breaks. A change from range j to range
k starts on the clock edge at which the synchronised range_req differs from range_ack while the
controller is idle (two to three clocks after range_req moves); on that edge valid falls and force k
closes. WAIT_COUNT + 1 clocks later (two) sense k closes; on the next edge sense j opens, on the next force j opens and range_ack takes k; then SETTLE_COUNT clocks run, and valid rises 82
clocks after force j opened (1.64 us at 50 MHz), if RDY is still high. A request that arrives or moves
during a sequence is served when it ends, from the range it ended in; one that returns to the current
range before it is seen starts nothing.

Reset. While rst_n is low, and for the two clocks of its synchroniser, all four switches are on (both
ranges in parallel: OUT reads Iph x (Rf1 || Rf2), about 16.7 kOhm), valid is low and range_ack is high;
the asynchronous assertion reaches that state from any other by closing switches only. Then sense 2 opens,
force 2 opens and range_ack falls: range 1. valid rises only once RDY has been high, as the controller
samples it, for START_COUNT clocks in a row (about 304 clocks from RDY's rise, 6.1 us at 50 MHz), and falls
within three clocks of RDY's fall.

| count (parameter) | clocks | at 50 MHz | why |
|---|---|---|---|
| WAIT_COUNT | 1 | 20 ns | the closing force switch dumps its charge into IN; a longer wait only lengthens the overlap in which OUT reads Iph x (Rf1 \|\| Rf2): the excursion was least at the shortest wait at 10 and 50 MHz (doc/failures.md, F20) |
| SETTLE_COUNT | 80 | 1.6 us | rangestep's slowest settling after the last switch step, 1.07 us (tt, 8 uA, 1 -> 2, 50 MHz, extracted), +50% |
| START_COUNT | 300 | 6.0 us | ctrlstart's slowest settling of OUT after RDY's rise, 3.69 us (ss_hot, 40 uA, AVDD ramped over 10 us, extracted), +65% (doc/failures.md, F23) |

The counts are clocks of the highest clock. At a slower clock they last longer in time, and an integrator
may shorten them in proportion (at 10 MHz: SETTLE_COUNT 16, START_COUNT 60). START_COUNT covers an AVDD
that ramps over 10 us or less after the controller's reset; a slower supply needs a longer count, or
rst_n held low until AVDD is up.

### The controller acting on the extracted core

In the CI run named under Characteristics, rangestep and ctrlstart run the controller in Icarus through
ngspice's d_cosim, its outputs through the kit's sky130_fd_sc_hd__buf_2 (transistors) into the extracted
core, and RDY back through a threshold at VCCD/2. rangestep: the controller's reset, then range_req
rises after the start-up count (range 1 -> 2) and falls after valid (2 -> 1), with the clock at 10 and
50 MHz (periods 100 and 20 ns). "valid after OUT settled" is the time from OUT's last exit from its 1%
band (8 mV) to valid's rise, the worse of the two changes (negative would be valid early; the row
range_valid_early, at most 0 us, holds its early part). ctrlstart: VCCD up and the controller's reset
released at 0.2 us, clock at 50 MHz, AVDD ramped from 10 us over 1 or 10 us, Iph 0 or 40 uA throughout;
the row start_valid_bad_cycles (cycles of valid high with OUT outside 8 mV of its level, at most 0).
Typed out by `doc/results.py --controller` from that run:

rangestep, in `signoff run signoff/susmon.toml`, the CI run on a clean clone of commit 208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`):

| corner | Iph | clock period | recovery 1 -> 2 (us) | recovery 2 -> 1 (us) | excursion (mV) | settling after the last step (us) | valid after OUT settled (us) | valid early (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 4u | 100n | 1.359 | 0.5837 | 31.11 | 0.9587 | 7.241 | 0 |
| tt | 4u | 20n | 1.056 | 0.5046 | 30.79 | 0.9762 | 0.6638 | 0 |
| tt | 8u | 100n | 1.458 | 0.6494 | 73.65 | 1.058 | 7.142 | 0 |
| tt | 8u | 20n | 1.153 | 0.6397 | 65.77 | 1.073 | 0.5666 | 0 |
| ss_cold | 4u | 100n | 1.346 | 0.6239 | 32.33 | 0.9457 | 7.254 | 0 |
| ss_cold | 4u | 20n | 1.035 | 0.5723 | 32.78 | 0.9551 | 0.6849 | 0 |
| ss_cold | 8u | 100n | 1.263 | 0.7627 | 66.65 | 0.8632 | 7.337 | 0 |
| ss_cold | 8u | 20n | 0.9471 | 0.7605 | 64.3 | 0.8671 | 0.7729 | 0 |
| ss_hot | 4u | 100n | 1.33 | 0.6745 | 33.01 | 0.9298 | 7.27 | 0 |
| ss_hot | 4u | 20n | 1.023 | 0.6363 | 32.47 | 0.9434 | 0.6966 | 0 |
| ss_hot | 8u | 100n | 1.276 | 0.822 | 70.54 | 0.8761 | 7.324 | 0 |
| ss_hot | 8u | 20n | 0.9681 | 0.8204 | 68.48 | 0.8881 | 0.7519 | 0 |
| ff_hot | 4u | 100n | 1.334 | 0.54 | 30.77 | 0.9338 | 7.266 | 0 |
| ff_hot | 4u | 20n | 1.021 | 0.4265 | 30.87 | 0.9408 | 0.6992 | 0 |
| ff_hot | 8u | 100n | 1.362 | 0.5659 | 74.58 | 0.9617 | 7.238 | 0 |
| ff_hot | 8u | 20n | 1.05 | 0.5232 | 68.88 | 0.9698 | 0.6702 | 0 |

ctrlstart, in `signoff run signoff/susmon.toml`, the CI run on a clean clone of commit 208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`):

| corner | Iph | AVDD ramp | OUT settled after RDY (us) | valid after RDY (us) | valid after OUT settled (us) | cycles with valid | cycles with valid, OUT out of band |
|---|---|---|---|---|---|---|---|
| tt | 0 | 10u | 1.625 | 6.072 | 4.447 | 335 | 0 |
| tt | 0 | 1u | 0.6165 | 6.071 | 5.455 | 148 | 0 |
| tt | 40u | 10u | 1.694 | 6.076 | 4.381 | 335 | 0 |
| tt | 40u | 1u | 0.5148 | 6.06 | 5.545 | 149 | 0 |
| ss_cold | 0 | 10u | 2.125 | 6.065 | 3.94 | 271 | 0 |
| ss_cold | 0 | 1u | 0.7345 | 6.065 | 5.33 | 145 | 0 |
| ss_cold | 40u | 10u | 1.802 | 6.071 | 4.269 | 271 | 0 |
| ss_cold | 40u | 1u | 0.8112 | 6.07 | 5.259 | 146 | 0 |
| ss_hot | 0 | 10u | 1.892 | 6.07 | 4.178 | 324 | 0 |
| ss_hot | 0 | 1u | 0.7033 | 6.078 | 5.375 | 146 | 0 |
| ss_hot | 40u | 10u | 3.689 | 6.073 | 2.384 | 324 | 0 |
| ss_hot | 40u | 1u | 0.5647 | 6.078 | 5.513 | 146 | 0 |
| ff_hot | 0 | 10u | 1.191 | 6.063 | 4.872 | 384 | 0 |
| ff_hot | 0 | 1u | 0.4934 | 6.072 | 5.579 | 150 | 0 |
| ff_hot | 40u | 10u | 1.463 | 6.078 | 4.615 | 383 | 0 |
| ff_hot | 40u | 1u | 0.2957 | 6.074 | 5.778 | 150 | 0 |

### Logic benches and the flow

In the same run (figures from the benches' own lines):

- logic (model/logic.py): the controller through d_cosim around the Verilog-A model fitted at tt, the
  feedback leaf and the four drivers as transistors (schematic), seeded range requests (repeated, and
  during a sequence), resets, RDY dropping and returning, and photocurrent steps in each range, at 50 MHz.
  At every clock it checks the logic levels, the reset state, the switch invariants (a force switch on and
  a sense switch on at every clock; a sense switch only with its own force switch; both sense switches
  only with both force switches), the transition check (at most one switch changes, and one falls only
  where its partner of the other range was already on), valid against its counts, that every request is
  served, and, at each rise of valid, OUT against REF + Iph x Rf_k within 8 mV. Seed 1226, 4206 clocks
  (84 us): 15543 checks, 0 failures (11 rises of valid checked against OUT, worst 0.58 mV; 1230 clocks
  served; 1677 with valid high).
- reset (logic/reset.sh, Icarus alone): random inputs before, during and after reset, with rst_n
  asserted at random points mid-sequence: 21 resets (the first, then 4 each in a sequence, in the settle
  count, with valid high, in the start-up count, and shorter than a clock), 60786 output samples, 0 unknown outputs,
  0 errors of the reset state.
- flow (logic/flow.sh): the stock OpenROAD flow on sky130hd, clk at 20 ns, the slow (ss, -40 C, 1.60 V)
  and fast (ff, -40 C, 1.95 V) Liberty with a 5% derate, build under build/flow/: setup slack 6.869 ns
  (slow) and 9.097 ns (fast), hold slack 0.527 ns (slow) and 0.162 ns (fast), 0 routing violations,
  204 cells (taps included) of 1845.5 um2 on a die of 4054.5 um2.

## Not built, and not met

- Power-down, the filtered bias lines VBPF and VBNF, the cascoded stage-2 load and the core's LEF view
  are not built yet. A first cut of the filtered lines and the cascode on the schematic (doc/design.md,
  "Bias filter") read 3.28 nA rms of noise and at least 28.9 dB of supply rejection from 1 to 200 MHz;
  it waits for the core's layout and for a model supply path that follows the filtered lines
  (doc/failures.md, F32).
- The project's row range_excursion (at most 50 mV beyond the two ranges' levels in a range change):
  64 to 75 mV at 8 uA at every corner (worst 74.6 mV at ff_hot with 10 MHz steps, extracted), 31 to 33 mV
  at 4 uA. While both force switches are on, OUT reads Iph x (Rf1 || Rf2), 27 mV under range 1's level
  at 8 uA, and the 0.64 V step that follows overshoots by 5 to 10% (doc/failures.md, F20, three attempts).
- Stretch row noise (at most 4 nA rms from 1 kHz to 2 MHz, tt): 6.25 nA rms in range 1 on the extracted
  core (3.81 nA rms in range 2). The larger Cm1 and Cm2 that the phase margin at the stage-3 drains needs
  refer stage 2's and the bias's noise to the input through less stage-1 gain (doc/failures.md, F9, three
  attempts).
- The project's stretch rows psrr_hf and psrr_hf_r2 (at least 20 dB from 1 to 200 MHz): 17.8 dB at
  ss_cold, 40 uA, and 18.4 dB at ss_cold, 8 uA in range 2, on the extracted core; AVDD reaches N2 through
  the stage-2 load and N2's wiring (doc/failures.md, F8 and F10).
- The behavioural model has no noise, and its supply path is one gain, one zero and one pole, fitted up
  to ten times the open-loop unity-gain frequency: above about 30 MHz its supply rejection is not the
  transistors' (the ripple records compare the two on the same input). Its bandwidth reads up to 4.8%
  (range 1) and 7.3% (range 2) above the extracted core's, the drawn feedback network's capacitance that
  its loop does not carry (doc/failures.md, F27); on the schematic at ss_cold its fit finds no stable
  pole pair (the extraction, which CI runs, fits at every corner).

signoff/pending lists each of these; `make test` prints it.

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

- Transimpedance 20.0 kOhm (res_high_po, 8 units), slope within 0.0005% of the resistor's own value
- Loop phase margin at least 61 deg at every corner and photocurrent (extracted)
- Supply rejection at least 73 dB at 10 kHz and 30.9 dB at 1 MHz (extracted)
- 1% settling of 30 uA steps in 0.83 us or less; start-up 9.8 us from the start of a 10 us ramp
- 160 uA from AVDD at Iph = 0, the 10 uA bias included
- Behavioural model in Verilog-A (OpenVAF), closed-loop bandwidth within 3.6% of the extracted core

## Pins

| pin | cell | direction | what it is |
|---|---|---|---|
| AVDD | susmon, susmon_core | supply | analog supply, 1.62 to 1.98 V |
| AVSS | susmon, susmon_core | supply | ground; the substrate terminal of every resistor |
| IN | susmon, susmon_core | input | photodiode cathode (the anode on AVSS): the photocurrent leaves IN |
| REF | susmon, susmon_core | input | 0.35 V reference, the output's level at Iph = 0 (a gate: no DC current) |
| IBIAS | susmon, susmon_core | input | 10 uA bias current from a reference (into the pin); the pin sits near 0.87 V at tt |
| OUT | susmon, susmon_core | output | 0.35 V + Iph x Rf; drives 5 pF and 100 kOhm |
| CM | susmon_core | - | the top plate of the outer Miller capacitor Cm1; tie to OUT |
| FB | susmon_core | - | the top of Rf and Cf (the feedback's sense); tie to OUT at the load |

susmon ties OUT, CM and FB inside; susmon_core brings them out apart so that a bench can open each
loop (Susmon architecture, section 2). The behavioural model susmon_amp has the pins `avdd avss inp inn
ibias out` (INP the core's REF, INN its IN) and leaves out the feedback network.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| photocurrent Iph | 0 | | 40 | uA |
| photodiode (bench model) | | 2 pF with 50 MOhm | | |
| REF | | 0.35 | | V (from a source of 1 kOhm in the benches) |
| IBIAS | | 10 | | uA (from AVDD, with a reference's compliance) |
| load on OUT | | 5 pF and 100 kOhm | | |

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C), with the
kit's resistor and capacitor corners moving with the process (Susmon specification, section 10).

## Characteristics

@@CHARACTERISTICS@@

## The behavioural model against the transistors

@@MODEL@@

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

@@RIPPLE@@

## Not built, and not met

- The second range with a switched feedback resistor (Susmon specification, section 8) is later work and
  is not built.
- Stretch row noise (at most 4 nA rms from 1 kHz to 2 MHz, tt): 6.23 nA rms on the extracted core. The
  larger Cm1 and Cm2 that the phase margin at the stage-3 drains needs refer stage 2's and the bias's
  noise to the input through less stage-1 gain (doc/failures.md, F9, three attempts).
- The project's stretch row psrr_hf (at least 20 dB from 1 to 200 MHz): 17.5 dB at ss_cold, 40 uA on the
  extracted core; AVDD reaches N2 through the stage-2 load and N2's wiring (doc/failures.md, F8 and F10).
- The behavioural model has no noise, and its supply path is one gain, one zero and one pole, fitted up
  to ten times the open-loop unity-gain frequency: above about 30 MHz its supply rejection is not the
  transistors' (the ripple records compare the two on the same input).

signoff/pending lists each of these; `make test` prints it.

# Susmon

Susmon is a monitor-photodiode transimpedance amplifier (TIA) on SKY130 for a laser power loop: 0 to
40 uA of photocurrent in, 0.35 V + Iph x 20 kOhm out (0.35 to 1.15 V) into 5 pF and 100 kOhm, from a
1.62 to 1.98 V AVDD that serializer logic shakes. Its amplifier has three stages with reversed nested
Miller compensation (RNMC), sized with the project's driving-point-impedance (DPI) signal-flow-graph tool.
Every block is transistors (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1): five leaf cells drawn in
xschem, a hand-written SPICE top level, and the whole core drawn flat in Magic, on whose extraction every
row is simulated. A Verilog-A model of the amplifier (`model/`), fitted at each corner from block
simulations of the extracted core, runs the long records of serializer ripple on AVDD. The datasheet is
doc/datasheet.md.

## Block diagram

```
                 AVDD
                  |
 IBIAS 10 uA --> [susmon_bias: self-biased cascode reference, cascoded VBP feed] --VBP, VBN, VBNC-->

                                  Cm2 3.75 pF   Rz 45 squares
                                 +------||---------/\/\/\-------+
                                 |  NZ                          |
                 +-----------+   |   +-----------+              |   +-----------+
 REF 0.35 V -INN>| stage 1   |   |   | stage 2   |              |   | stage 3   |
                 | PMOS pair |---+---| NMOS CS,  |--------------+---| NMOS gm,  |------> OUT (force:
 IN --------INP->| NMOS load | N1|   | PMOS load |  N2              | PMOS 1:6, |        stage-3 drains)
  |              +-----------+   |   +-----------+                  | NMOS sink |
  |                              |                                  +-----------+
  |                              +------------------ Cm1 4.5 pF ------------------||----- CM
  |
  +---- susmon_feedback: Rf 20 kOhm (8 x res_high_po) || Cf 3.3 pF ----------------------- FB (sense)
  |                                                 (susmon ties OUT, CM and FB at the load)
 photodiode, cathode IN, anode AVSS: the photocurrent leaves IN, so OUT = REF + Iph x Rf
```

OUT, CM and FB are separate pins of susmon_core so that the benches can open every loop through the
output (OUT against CM+FB, the locked phase-margin row) or the transimpedance loop alone (OUT+CM against
FB, the project's outer_phase_margin row). Signs, ports and budgets: Susmon architecture, sections 1 to 3.
The leaf cells are xschem schematics in `xschem/`; `netlist/susmon_core.spice` and `netlist/susmon.spice`
are the hand-written top levels; `layout/susmon_core.tcl` draws the core (picture: doc/layout.png).

## Results

Every figure below is from ngspice at the corner it is printed for, on the extraction of the drawn core
(Magic, capacitance only), as `signoff run` simulated it in the CI run on a clean clone of commit 0372608,
2026-12-25 (`HOME=$(mktemp -d) bash .ci/run`); the tables are typed out from that run's reports by
`doc/results.py`. The model bench's rows (model_bw, model_psrr_1m, model_psrr_error) compare the
behavioural model's closed loop with the extracted core's in the same run; the datasheet
(doc/datasheet.md) has its figures at each corner and photocurrent.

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

That run ended `SIGNOFF PASS` for signoff/susmon.toml and for signoff/susmon_core.toml (DRC in KLayout
and Magic, LVS, extraction and its row). Its planted faults were all caught: rz_too_small (rows
phase_margin and rhp_poles), cm2_across_stage3 (row phase_margin), vbp_decoupling_to_avss (VBP's
decoupling on AVSS: row model_psrr_1m, 12.1 to 19.0 dB) and, on the drawn core, pair_unit_wrong_side
(LVS). The stretch rows noise and psrr_hf, which gate nothing, read under their limits and are listed in
`signoff/pending` with their causes (doc/failures.md, F8 to F10). At the eleven crossings of the
specification's ranges every locked row held (doc/crossings.md, `make crossings`). The long ripple
records on the model are in doc/ripple.md (`make ripple`, outside CI). `make test` prints the pending
list.

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, not part of this repository). It
  runs every bench at the corners of the specification on the extracted core and holds each figure to
  the locked limits; for the drawn core it also runs DRC (KLayout and Magic), LVS (Magic and netgen) and
  the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, netgen, KLayout, Python 3.11 with `venv`, GNU make, patch, and the SKY130 kit
  at `$PDK_ROOT/sky130A` (default `/opt/pdk`). `.ci/run` installs the Debian packages for any of these
  commands that is missing.
- OpenVAF (`openvaf`), which compiles the behavioural model for ngspice's OSDI. It has no Debian package:
  `.ci/run` stops with a message where it is not installed.

## Commands

- `make`: sets up a Python virtual environment with the pinned packages (`pyproject.toml`), netlists the
  seven leaf cells into `build/netlist/` and assembles the core's schematic there, draws the core
  (`build/gds/susmon_core.gds`), compiles the behavioural model (`build/model/susmon_amp.osdi`), and
  prints every row bench's figures at the typical corner.
- `make test`: the unit tests (pytest), `signoff run` on every configuration in `signoff/`, then the
  pending list. CI (`.ci/run`) runs `make` and then `make test`.
- Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's
  ranges, recorded in doc/crossings.md), `make sizing` (the DPI tool's loop-gain tables, doc/sizing.md),
  `make design-benches` (the tail's and output device's headroom, the open-loop supply gain, and
  `make leaf-benches`: the second range's switch driver and bias-ready detector, doc/datasheet_driver_ready.md),
  `make layout-png` (doc/layout.png from the GDS), `make plots` (the datasheet's plots, doc/plot_*.png,
  from benches run at tt) and `make ripple` (the model's long ripple records, doc/ripple.md).

## Where things are

| folder | contents |
|---|---|
| `xschem/` | the seven leaf cells, drawn: the amplifier's and feedback network's five, and the second range's switch driver (susmon_driver) and bias-ready detector (susmon_ready); the netlisting script and its netlist check |
| `netlist/` | the SPICE top levels susmon_core (leaves, Cm1, Cm2 with Rz) and susmon |
| `layout/` | the Magic script that draws the core, and the script that renders its picture |
| `benches/` | plain ngspice decks sharing `common.inc`, and their measurements (`benches/measure.py`) |
| `dpi/` | the DPI tool: operating point in, signal flow graph and Mason's rule out (`python -m dpi --help`) |
| `signoff/` | the configurations (susmon: every row; susmon_core: the drawn core), the equal copy of the locked limits, the pending list |
| `crossings/` | the configuration of the crossings and the script that records them |
| `tests/` | pytest cases; `tests/cases/` test inputs; `tests/faults/` planted faults (patches) |
| `doc/` | the datasheet (`datasheet.md`) and its plots (`plots.py`, `plot_*.png`), review table (`design_review.rst`), design failures (`failures.md`), sizing (`sizing.md`), crossings (`crossings.md`), ripple records (`ripple.md`), the layout's picture |
| `model/` | the behavioural model `susmon_amp.va` (Verilog-A), its fit and the model bench (`fit.py`, `bench.py`), the ripple records (`ripple.py`) |

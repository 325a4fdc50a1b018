# Susmon

Susmon is a monitor-photodiode transimpedance amplifier (TIA) on SKY130 for a laser power loop: 0 to
40 uA of photocurrent in, 0.35 V + Iph x 20 kOhm out (0.35 to 1.15 V) into 5 pF and 100 kOhm, from a
1.62 to 1.98 V AVDD that serializer logic shakes. A second, sensitive range takes 0 to 8 uA through
100 kOhm to the same output span, its feedback switched at the input by Kelvin-connected NMOS switches,
sequenced by a range controller in SystemVerilog on the kit's standard cells (`logic/`). Its amplifier
has three stages with reversed nested Miller compensation (RNMC), sized with the project's
driving-point-impedance (DPI) signal-flow-graph tool.
Every block is transistors (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1): seven leaf cells drawn in
xschem, a hand-written SPICE top level, and the whole core drawn flat in Magic, on whose extraction every
row is simulated. A Verilog-A model of the amplifier (`model/`), fitted at each corner from block
simulations of the extracted core, runs the long records of serializer ripple on AVDD. The design is
described in doc/design.md (signs, ports, budgets, the two ranges' switching, the bias), the datasheet is
doc/datasheet.md.

## Block diagram

```
                 AVDD
                  |
 IBIAS 10 uA --> [susmon_bias: self-biased cascode reference, cascoded VBP feed] --VBP, VBN, VBNC-->
                                     |
                               [susmon_ready: copy of the bias current against half of it] --> RDY

                                  Cm2 3.75 pF   Rz 45 squares
                                 +------||---------/\/\/\-------+
                                 |  NZ                          |
                 +-----------+   |   +-----------+              |   +-----------+
 REF 0.35 V -INN>| stage 1   |   |   | stage 2   |              |   | stage 3   |
                 | PMOS pair |---+---| NMOS CS,  |--------------+---| NMOS gm,  |------> OUT (force:
 INA -------INP->| NMOS load | N1|   | PMOS load |  N2              | PMOS 1:6, |        stage-3 drains)
  |              +-----------+   |   +-----------+                  | NMOS sink |
  |                              |                                  +-----------+
  |                              +------------------ Cm1 4.5 pF ------------------||----- CM
  |  susmon_feedback (Kelvin-switched, two ranges):
  |
  +--MS1--+ X1 --- Rf1 20 kOhm (8 units) || Cf1 3.3 pF ----+
  |       |                                               |
  |  IN --+--MF1                                          +------------------------------- FB (sense)
  |  |                                                    |
  +--MS2--+ X2 --- Rf2 100 kOhm (40 units) || Cf2 2.1 pF --+   (susmon ties OUT, CM and FB at the load)
     |    |
     +----+--MF2       MFk: force switch (Xk to IN, carries Iph), MSk: sense switch (Xk to INA, no current)
     |
 photodiode, cathode IN, anode AVSS: the photocurrent leaves IN, so OUT = REF + Iph x Rf_k in range k

 F1 S1 F2 S2 (from the controller, VCCD) --> 4 x susmon_driver (AVDD) --> gates of MF1 MS1 MF2 MS2

 susmon_ctrl (VCCD, sky130_fd_sc_hd, clk 10 to 50 MHz):
   rst_n, range_req, RDY --[two-stage synchronisers]--> [sequencer: WAIT 1, SETTLE 80, START 300 clocks]
     --> F1 S1 F2 S2 (one switch a clock, each path made before its partner breaks), valid, range_ack
```

OUT, CM and FB are separate pins of susmon_core so that the benches can open every loop through the
output (OUT against CM+FB, the locked phase-margin row) or the transimpedance loop alone (OUT+CM against
FB, the project's outer_phase_margin row; doc/design.md, "Ports"). The amplifier holds the selected
foot Xk at REF through the sense switch, so the force switch's resistance is no part of the
transimpedance (doc/design.md, "Two ranges and their switching"); a range change makes each path
before it breaks its partner (force k on, a wait, sense k on, sense j off, force j off). The controller
susmon_ctrl (logic/susmon_ctrl.sv) does that one switch a clock, resets to the overlap of both ranges and then to
range 1, and raises valid only after RDY has been high for its start-up count and, after a change, its
settle count has run. The benches of the range change (rangestep), of the start-up with the controller
(ctrlstart) and the logic bench run it in Icarus through ngspice's d_cosim; the other benches drive
F1 S1 F2 S2 from a VCCD source. Either way each input reaches the core through the kit's standard-cell
buffer (sky130_fd_sc_hd__buf_2).
The leaf cells are xschem schematics in `xschem/`; `netlist/susmon_core.spice` and `netlist/susmon.spice`
are the hand-written top levels; `layout/susmon_core.tcl` draws the core (picture: doc/layout.png).

## Results

Every figure below is from ngspice at the corner it is printed for, on the extraction of the drawn core
(Magic, capacitance only), as `signoff run` simulated it in the CI run on a clean clone of commit
208e51e, 2026-12-26 (`HOME=$(mktemp -d) bash .ci/run`, 19 min 7 s); the tables are typed out from that
run's reports by `doc/results.py`. signoff's own lines say "on the schematic" for these rows because the
benches' standard-cell buffer of the switch inputs (the kit's sky130_fd_sc_hd__buf_2) is simulated from
its SPICE netlist with no layout; the core is the extraction. The rows named `..._r2` are range 2's
(100 kOhm, 0 to 8 uA), judged at every corner with the specification's limits; range_recovery and
range_excursion are the range change's, range_valid_early and start_valid_bad_cycles valid's timing
with the controller acting on the extracted core. The controller's own rows name what they ran instead
of a core: logic_failures and logic_checks its logic bench (Icarus through d_cosim around the model),
reset_unknowns, reset_state and reset_samples its reset test in Icarus, and the slack and route rows
the stock OpenROAD flow (signoff prints these commands' figures "at tt", the one run they make). The
model bench's rows (model_bw, model_psrr_1m,
model_psrr_error) compare the behavioural model's closed loop with the extracted core's in the same run,
in range 1; the datasheet (doc/datasheet.md) has its figures at each corner and photocurrent.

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

That run ended `SIGNOFF OPEN` for signoff/susmon.toml and `SIGNOFF PASS` for signoff/susmon_core.toml
(DRC in KLayout and Magic, LVS, extraction and its row). Open, and listed in `signoff/pending`: the
project's row range_excursion alone, which the range change misses at 8 uA at every corner after three
recorded attempts (doc/failures.md, F20). Its eight fault entries, seven planted faults, were all caught: rz_too_small (rows
phase_margin and rhp_poles), cm2_across_stage3 (row phase_margin), vbp_decoupling_to_avss (VBP's
decoupling on AVSS: row model_psrr_1m, 11.6 to 18.5 dB), sense1_at_in (range 1's sense switch on IN
instead of X1, in the layout and the schematic: the slope row read 0.88 to 1.28%), and the controller's
three: one_clock_swap (every switch decoded from the range register: 22 logic_failures), settle_count_short
(SETTLE_COUNT 20: valid 0.63 us before OUT settled, row range_valid_early, 8 of 16 runs) and
cur_not_reset (the range register left out of the reset: 10 unknown outputs, row reset_unknowns); and,
on the drawn core, pair_unit_wrong_side (LVS). The stretch rows noise and psrr_hf (both ranges'
psrr_hf), which gate nothing, read under their limits and are listed in `signoff/pending` with their
causes (doc/failures.md, F8 to F10); range 2's noise_r2 meets its 4 nA rms. At the thirteen crossings of
the specification's ranges (both ranges, and VCCD apart from AVDD at two of them) every locked row held;
range_excursion and the stretch rows psrr_hf and psrr_hf_r2 missed there as at the corners
(doc/crossings.md, `make crossings`, 2026-12-25, on the extracted core, with the range change then driven
by bench sources in the controller's order). The long ripple records on the model are in doc/ripple.md
(`make ripple`, outside CI, recorded before the second range). `make test` prints the pending list, which
also names the parts not built yet (the quiet bias, power-down and the LEF view).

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
- Icarus Verilog (`iverilog`, `vvp`; a Debian package) for the controller's reset test and, through
  ngspice's code model library `ivlng.so` (beside ngspice's own libraries), for d_cosim.
- OpenROAD with the stock OpenROAD flow scripts at `$FLOW_HOME` (default `/opt/orfs/flow`) and Yosys with
  its built-in read_slang, for the controller's flow (`logic/flow.sh`); no Debian package: `.ci/run` stops
  with a message where OpenROAD or the flow is missing.

## Commands

- `make`: sets up a Python virtual environment with the pinned packages (`pyproject.toml`), netlists the
  seven leaf cells into `build/netlist/` and assembles the core's schematic there, draws the core
  (`build/gds/susmon_core.gds`), compiles the behavioural model (`build/model/susmon_amp.osdi`) and the
  controller for d_cosim (`build/logic/susmon_ctrl_cosim.vvp`), and prints every row bench's figures at
  the typical corner.
- `make test`: the unit tests (pytest), `signoff run` on every configuration in `signoff/`, then the
  pending list. CI (`.ci/run`) runs `make` and then `make test`.
- `make logic` (the controller for d_cosim), `make reset` (the controller's reset test in Icarus) and
  `make flow` (the controller through the stock OpenROAD flow on sky130hd, its build in build/flow/;
  slack at the slow and fast corners, routing violations, cells and area): each also runs as a bench
  of `signoff run`.
- Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's
  ranges, recorded in doc/crossings.md), `make sizing` (the DPI tool's loop-gain tables, doc/sizing.md),
  `make design-benches` (the tail's and output device's headroom, the open-loop supply gain, and
  `make leaf-benches`: the second range's switch driver and bias-ready detector, in the datasheet),
  `make layout-png` (doc/layout.png from the GDS), `make plots` (the datasheet's plots, doc/plot_*.png,
  from benches run at tt) and `make ripple` (the model's long ripple records, doc/ripple.md).

## Where things are

| folder | contents |
|---|---|
| `xschem/` | the seven leaf cells, drawn (the amplifier's stages and bias, the two-range feedback network, the switch driver susmon_driver and the bias-ready detector susmon_ready); the netlisting script and its netlist check |
| `netlist/` | the SPICE top levels susmon_core (leaves, Cm1, Cm2 with Rz) and susmon |
| `layout/` | the Magic script that draws the core, and the script that renders its picture |
| `logic/` | the range controller `susmon_ctrl.sv` (SystemVerilog), its d_cosim wrapper, its reset test bench and script, and the flow script with its configuration (`flow.sh`, `flow/`) |
| `benches/` | plain ngspice decks sharing `common.inc`, and their measurements (`benches/measure.py`) |
| `dpi/` | the DPI tool: operating point in, signal flow graph and Mason's rule out (`python -m dpi --help`) |
| `signoff/` | the configurations (susmon: every row; susmon_core: the drawn core), the equal copy of the locked limits, the pending list |
| `crossings/` | the configuration of the crossings and the script that records them |
| `tests/` | pytest cases; `tests/cases/` test inputs; `tests/faults/` planted faults (patches) |
| `doc/` | the design description (`design.md`), the datasheet (`datasheet.md`) and its plots (`plots.py`, `plot_*.png`), review table (`design_review.rst`), design failures (`failures.md`), sizing (`sizing.md`), crossings (`crossings.md`), ripple records (`ripple.md`), the layout's picture |
| `model/` | the behavioural model `susmon_amp.va` (Verilog-A), its fit and the model bench (`fit.py`, `bench.py`), the logic bench around it (`logic.py`), the ripple records (`ripple.py`) |

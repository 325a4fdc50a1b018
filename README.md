# Susmon

Susmon is a monitor-photodiode transimpedance amplifier (TIA) on SKY130 for a laser power loop: 0 to
40 uA of photocurrent in, 0.35 V + Iph x 20 kOhm out (0.35 to 1.15 V) into 5 pF and 100 kOhm, from a
1.62 to 1.98 V AVDD that serializer logic shakes. Its amplifier has three stages with reversed nested
Miller compensation (RNMC), sized with the project's driving-point-impedance (DPI) signal-flow-graph tool.
Every block is transistors (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1): five leaf cells drawn in
xschem, a hand-written SPICE top level, and the whole core drawn flat in Magic, on whose extraction every
row is simulated. The behavioural model is not built yet (signoff/pending).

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

Figures from the CI run on a clean clone of commit 10b9b4c, 2026-12-25 (`HOME=$(mktemp -d) bash .ci/run`, ending SIGNOFF OPEN): `signoff run signoff/susmon.toml`, on the schematic (no layout yet).

| row | limit | figure at tt | worst over the corners (as signoff prints it) | verdict |
|---|---|---|---|---|
| slope | -0.2 to 0.2 % | -0.000315 | -0.000507 % at ff_hot; 4 values from -0.000507 to -0.000196 | met |
| settle_rise | <= 1.5 us | 0.433955 | 0.554741 us at ss_hot; 4 values from 0.37229 to 0.55474 | met |
| settle_fall | <= 1.5 us | 0.441263 | 0.555837 us at ss_hot; 4 values from 0.37387 to 0.55584 | met |
| phase_margin | >= 55 deg | 67.2771 (Iph 0), 67.5997 (Iph 20u), 67.8024 (Iph 40u) | 63.77695 deg at ff_hot iph=0; 12 values from 63.777 to 70.853 | met |
| psrr_10k | >= 46 dB | 85.6963 (Iph 0), 85.4507 (Iph 20u), 85.0243 (Iph 40u) | 78.67358 dB at ss_cold iph=40u; 12 values from 78.674 to 86.676 | met |
| psrr_1m | >= 20 dB | 44.0673 (Iph 0), 43.7884 (Iph 20u), 43.3221 (Iph 40u) | 38.11653 dB at ss_hot iph=40u; 12 values from 38.117 to 45.224 | met |
| offset | -15 to 15 mV | 2.905424 mV (mean and 3 sigma of the samples) | 2.905424 mV at tt, 3sigma of 30 samples; 2 values from -2.1947 to 2.9054 | met |
| supply_current | <= 220 uA | 168.82 | 168.8197 uA at tt | met |
| noise (stretch) | <= 4 nA rms | 3.60294 | 3.602944 nA rms at tt | met |
| dc_gain (stretch) | >= 100 dB | (row judged at ss_cold only) | 124.1709 dB at ss_cold | met |
| transfer_typical | <= 8 mV | 0.101305 | 0.101305 mV at tt | met |
| transfer | <= 8 mV | 0.101305 | 0.137494 mV at ss_hot; 4 values from 0.10131 to 0.13749 | met |
| startup | <= 30 us | 9.74306 (Iph 0), 9.7427 (Iph 20u), 9.74234 (Iph 40u) | 9.743594 us at ff_hot iph=0; 12 values from 9.734 to 9.7436 | met |
| dpi_ugf | -15 to 15 % | -0.0083 | -0.0234 % at ff_hot; 4 values from -0.0234 to 0.0035 | met |
| model_bw | -10 to 10 % | none | there is no [[bench]] named model yet | not met (pending) |
| rhp_poles (project's own row) | <= 0 poles | 0 (Iph 0), 0 (Iph 20u), 0 (Iph 40u) | 0 poles at tt iph=0; 12 values from 0 to 0 | met |

That run ended SIGNOFF OPEN: not signed off. Of its two planted faults, tests/faults/rz_too_small.patch
was caught (row rhp_poles) and tests/faults/cm2_across_stage3.patch was not (a listed miss, with its
reason in signoff/pending). Every figure is from ngspice at the corner it is printed for, on the schematic. "Pending" rows and the
parts not built yet are in `signoff/pending`, which `make test` prints. The table is typed out from the
run's report by `docs/results.py`.

## Tools the project needs

- `signoff`, the project's sign-off command (installed on the machine, not part of this repository). It
  runs every bench at the corners of the specification on the extracted core and holds each figure to
  the locked limits; for the drawn core it also runs DRC (KLayout and Magic), LVS (Magic and netgen) and
  the extraction. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, netgen, KLayout, Python 3.11 with `venv`, GNU make, patch, and the SKY130 kit
  at `$PDK_ROOT/sky130A` (default `/opt/pdk`). `.ci/run` installs the Debian packages for any of these
  commands that is missing.

## Commands

- `make`: sets up a Python virtual environment with the pinned packages (`pyproject.toml`), netlists the
  five leaf cells into `build/netlist/` and assembles the core's schematic there, draws the core
  (`build/gds/susmon_core.gds`), and prints every row bench's figures at the typical corner.
- `make test`: the unit tests (pytest), `signoff run` on every configuration in `signoff/`, then the
  pending list. CI (`.ci/run`) runs `make` and then `make test`.
- Outside CI: `make crossings` (each block's shortest bench at the crossings of the specification's
  ranges, recorded in doc/crossings.md), `make sizing` (the DPI tool's loop-gain tables, doc/sizing.md),
  `make design-benches` (the tail's and output device's headroom, the open-loop supply gain),
  `make layout-png` (doc/layout.png from the GDS).

## Where things are

| folder | contents |
|---|---|
| `xschem/` | the five leaf cells, drawn; the netlisting script and its netlist check |
| `netlist/` | the SPICE top levels susmon_core (leaves, Cm1, Cm2 with Rz) and susmon |
| `layout/` | the Magic script that draws the core, and the script that renders its picture |
| `benches/` | plain ngspice decks sharing `common.inc`, and their measurements (`benches/measure.py`) |
| `dpi/` | the DPI tool: operating point in, signal flow graph and Mason's rule out (`python -m dpi --help`) |
| `signoff/` | the configurations (susmon: every row; susmon_core: the drawn core), the equal copy of the locked limits, the pending list |
| `crossings/` | the configuration of the crossings and the script that records them |
| `tests/` | pytest cases; `tests/cases/` test inputs; `tests/faults/` planted faults (patches) |
| `doc/` | review table (`design_review.rst`), design failures (`failures.md`), sizing (`sizing.md`), crossings (`crossings.md`), the layout's picture |
| `model/` | the description of the behavioural model, not built yet |

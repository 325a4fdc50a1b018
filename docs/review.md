# Review table

Each finding of the Susmon design review (R1 to R10) and of a second review of the plan (S1, S2), with
the test or run that shows it handled. Row names are the rows of `signoff/susmon.toml` and its locked
limits; bench names are `benches/NAME.sp` or the command benches named there. Where a part is not built
yet, the table says so, and signoff/pending lists it.

| id | finding, briefly | how Susmon answers it | shown by |
|---|---|---|---|
| R1 | at ss, -40 C, 1.62 V a cascoded PMOS tail leaves the pair no headroom | one weak-inversion tail device (W/L 20/1), the pair 200/1 a side in weak inversion with its n-well on its common source | design bench `tail`: tail_vsd_mv = 195 at ss_cold (budget 150; `make design-benches`); rows transfer, dc_gain, settle_rise, settle_fall at ss_cold in `signoff run` |
| R2 | phase margin budgeted pole by pole came out under 55 deg | margin as one sum at the crossover; Cm1, Cm2 and Cf sized with the DPI tool's loop gain A x beta with Rf, Cf, photodiode and load | row phase_margin at every corner and at 0, 20, 40 uA; `make sizing` (docs/sizing.md) |
| R3 | 44 uA in the output branch put the output pole at 2 to 7 x crossover | output branch 90 uA at Iph = 0 (gm_out about 1.07 mS at tt), supply kept at about 170 uA | row phase_margin at iph = 0; row supply_current |
| R4 | loop gain at 1 MHz is only 12 to 15 dB, so the open-loop supply path must be under -10 dB | PMOS gates on VBP decoupled to AVDD, output mirror gate on its diode, NMOS gates decoupled to AVSS, Cm1 and Cm2 only on AVSS-referenced nodes | rows psrr_10k, psrr_1m at every corner and photocurrent; design bench `olpsrr`: -28.3 dB or lower at 1 MHz at all four corners, 40 uA (`make design-benches`, after Cm2 and Rz were raised) |
| R5 | res_high_po rises with temperature: at ss_hot OUT must reach 1.29 V | output PMOS 60/0.5 (Vdsat about 0.12 V at 140 uA); Rf sized for 20.0 kOhm at tt 27 C heads included | row transfer at ss_hot; row startup at 40 uA; design bench `ceiling`: out_vsd_mv = 334 at ss_hot, 40 uA (`make design-benches`) |
| R6 | class-A stage 3 moves gm and poles about 2x over the photocurrent range | the loop and supply benches take {iph} | rows phase_margin, psrr_10k, psrr_1m, startup, rhp_poles at 0, 20 and 40 uA at every corner |
| R7 | res_high_po's substrate terminal would float | susmon_feedback has an AVSS port; every unit's and dummy's b on AVSS (xschem/leaf_tables.py; xschem/netlist.sh refuses an unconnected pin) | every bench's DC solution; tests/test_leaves.py; LVS of the drawn core: not built yet (pending `layout`) |
| R8 | element values from the netlist text miss the res and cap corners | the DPI tool reads every R and C as ngspice evaluated it at the run's corner and temperature | row dpi_ugf at every corner; tests/test_dpi_files.py (a cap-high operating point gives other capacitances than the nominal one) |
| R9 | an ideal photocurrent pulls IN to -1.4 V while AVDD is 0 | the bench photodiode has its junction diode, cathode IN, in every deck | row startup at 40 uA at every corner |
| R10 | second range: a transmission gate at OUT has a dead band at ss_cold | switches at the input, Kelvin style, when the second range is built | not built yet (pending `second_range`) |
| S1 | the RNMC pole pair's damping term was negative at the budgeted currents, and the OUT-FB probe reads a right-half-plane pair as phase lead (doc/design_review.rst) | held: seen at tt (docs/failures.md, F1). Fixed at the cause: Rz in series with Cm2, now 60 squares (about 3/gm2) with Cm2 0.75 pF, sized at ff_hot where the term is smallest (F4). Stability is shown by the closed loop's poles, not by the probe alone | command bench `stability` and the project's row rhp_poles (0 at every corner and at 0, 20, 40 uA); planted fault tests/faults/rz_too_small.patch (Rz cut to 10 squares), which the loop bench reads as 67 deg of margin at tt and rhp_poles catches; `make sizing` (docs/sizing.md) |
| S2 | the model's supply path had no stated photocurrent and no printed figure checks it; its planted fault would move no printed figure (doc/design_review.rst) | not built yet: the rule is in the model's description (model/README.md): fit and run at 0, 20 and 40 uA, print the 1 MHz supply-rejection error against the transistors, aim the planted fault at that figure | pending `model`, `fault_model`, `susmon:spec:model_bw` |

* susmon_core: the Susmon amplifier with its feedback network (hand-written SPICE top level).
* Three-stage reversed-nested-Miller (RNMC) amplifier (Susmon specification, section 3):
*   stage 1 (PMOS pair) IN/REF -> N1, stage 2 (NMOS common source, inverting) N1 -> N2,
*   stage 3 (non-inverting: NMOS transconductor, PMOS mirror 1:6, NMOS sink) N2 -> OUT.
*   Inner capacitor Cm2 spans stage 2 (N2 to N1); outer capacitor Cm1 runs from OUT back to N1.
* OUT is the amplifier output (force: Cm1 and the load hang on it); FB is the top of Rf (sense).
* The leaf cells are xschem schematics (xschem/); estimated wire loads stand on the nets between them
* until the core is drawn.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT FB
xbias AVDD AVSS IBIAS VBP VBN VBNC susmon_bias
* IN on the pair's mirror-diode side: IN up raises N1 (architecture, section 1)
xs1 AVDD AVSS IN REF VBP N1 susmon_stage1
xs2 AVDD AVSS N1 VBP N2 susmon_stage2
xs3 AVDD AVSS N2 VBN VBNC OUT susmon_stage3
xfb IN FB AVSS susmon_feedback
* Cm1, outer Miller capacitor, 3.0 pF as four 0.75 pF MIM units (19.37 um square): with gm1 about
* 0.09 mS it sets the amplifier's GBW near 5 MHz and the loop crossover near 3 MHz (docs/sizing.md)
XCm1a OUT N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1b OUT N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1c OUT N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1d OUT N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
* Cm2, inner Miller capacitor across stage 2: 0.75 pF, one MIM unit equal to Cm1's (19.37 um square), in
* series with Rz. Rz cancels the feedforward through Cm2. Without it the non-dominant pole pair of the RNMC
* loop has the damping term Cm2 (C_out/(gm_out Cm1) - 1/gm2), negative here (gm2 = 0.14 mS, gm_out =
* 1.07 mS, Cm1 = 3 pF, C_out about 9 pF); with Rz it is Cm2 (C_out/(gm_out Cm1) - 1/gm2 + Rz).
* Cm2 and Rz are sized for the pair's damping at ff_hot, where gm_out is highest and gm2 low: with 0.5 pF
* and 40 squares the pair's zeta was 0.10 there; with 0.75 pF and 60 squares it is 0.56, and the least
* damped pair anywhere is 0.30 (ss_cold, near 80 MHz), for 1 to 2 deg of phase margin (docs/sizing.md).
* (docs/failures.md: with Rz of about 0.5/gm2 the closed loop oscillated while the Tian probe read 68 deg.)
XCm2 NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
* Rz: 60 squares of res_high_po at 0.69 um (41.4 um long), about 20 kOhm (about 3/gm2 at tt); substrate
* terminal on AVSS
XRz N2 NZ AVSS sky130_fd_pr__res_high_po W=0.69 L=41.4 mult=1
* estimated wire loads (until drawn): long nets between blocks
Cw_n1 N1 AVSS 10f
Cw_n2 N2 AVSS 10f
Cw_nz NZ AVSS 5f
Cw_out OUT AVSS 30f
Cw_in IN AVSS 20f
Cw_fb FB AVSS 10f
Cw_vbp VBP AVSS 10f
Cw_vbn VBN AVSS 10f
Cw_vbnc VBNC AVSS 10f
.ends susmon_core

* susmon_core: the Susmon amplifier with its feedback network (hand-written SPICE top level).

* Pins: OUT (stage-3 drains, force), CM (Cm1's top plate) and FB (the top of Rf and Cf, sense) apart, so
* that a bench can open a loop between them; F1 S1 F2 S2 the switch inputs (VCCD logic), RDY high once
* the bias runs.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
xbias AVDD AVSS IBIAS VBP VBN VBNC susmon_bias
* INA on the pair's mirror-diode side: INA up raises N1; stage 2 inverts, stage 3 does not.
xs1 AVDD AVSS INA REF VBP N1 susmon_stage1
xs2 AVDD AVSS N1 VBP N2 susmon_stage2
xs3 AVDD AVSS N2 VBN VBNC OUT susmon_stage3
xfb FB IN INA AVSS G1F G1S G2F G2S susmon_feedback
* One driver a switch gate (force and sense of each range), each from its own controller input.
xdf1 AVDD AVSS F1 G1F susmon_driver
xds1 AVDD AVSS S1 G1S susmon_driver
xdf2 AVDD AVSS F2 G2F susmon_driver
xds2 AVDD AVSS S2 G2S susmon_driver
* Bias-ready flag for the controller: RDY high once the bias current runs.
xrdy AVDD AVSS VBP VBN RDY susmon_ready
* Cm1, outer Miller capacitor, from CM to N1 as equal MIM units (19.37 um square, 0.75 pF each at
* typical): with gm1 it sets the amplifier's GBW and so the outer loop's crossover (doc/sizing.md).
* The top plate (first terminal) on CM, the low-impedance output side; the metal3 bottom plate on N1.
XCm1a CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1b CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1c CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1d CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1e CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm1f CM N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
* Cm2, inner Miller capacitor across stage 2, in series with Rz, as Cm1's units. Rz cancels the
* feedforward through Cm2: without it the RNMC pole pair has the damping term
* Cm2 (C_out/(gm_out Cm1) - 1/gm2), negative at these currents; with Rz it is
* Cm2 (C_out/(gm_out Cm1) - 1/gm2 + Rz). Cm2 and Rz are sized for the pair's damping where that term is
* smallest (fast, res low, hot) and for the phase margin at the stage-3 drains (doc/sizing.md).
XCm2a NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm2b NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm2c NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm2d NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
XCm2e NZ N1 sky130_fd_pr__cap_mim_m3_1 W=19.37 L=19.37 MF=1 m=1
* Rz: res_high_po at 0.69 um, its substrate terminal on AVSS
XRz N2 NZ AVSS sky130_fd_pr__res_high_po W=0.69 L=31 mult=1
.ends susmon_core

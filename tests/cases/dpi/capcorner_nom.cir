* DPI test case: kit MIM capacitor, res_high_po and nfet at tt with cap nom (res nominal)
* The kit's tt section with parameters_cap_nom.spice in place of the cap parameters.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.temp 27
vdd vdd 0 1.8
vg g 0 0.8
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1 vdd d 0 sky130_fd_pr__res_high_po w=1 l=20
xc1 d 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

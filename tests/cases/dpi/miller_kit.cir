* DPI test case: two-stage Miller opamp of kit devices, open loop closed at DC only
* {PDK_ROOT} is replaced by the test. 60 C so that res_high_po's temperature coefficient counts;
* xm7 is written with drain and source swapped (BSIM4 runs it in reverse mode), xm6 has m=2.
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 60
vdd vdd 0 1.8
vcm cm 0 0.9
vin inp cm dc 0 ac 1
* input pair (NMOS), PMOS mirror, NMOS tail
xm1 d1 inn tail 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 n1 inp tail 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5 tail vb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second stage: PMOS common source, NMOS sink written source-first
xm6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xm7 0 vb out 0 sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* bias
ib vdd vb 10u
xmb vb vb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Miller capacitor (MIM) and load (MIM, res_high_po)
xcc n1 out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrl out mid 0 sky130_fd_pr__res_high_po w=1 l=40
vmid mid 0 0.5
* loop closed at DC only: inn follows out through 1e9 H, 1 F holds it at AC ground
lfb out inn 1e9
cfb inn 0 1

* DPI test case: a sign-off header without kit models (the ideal core needs none)
.temp 27
.param vdd=1.8 vccd=1.8
* Test stand-in (ideal elements, not the kit's cell) for the kit's standard-cell buffer
* sky130_fd_sc_hd__buf_2, which the bench instances on the switch inputs, in these tests only: X copies
* A, a transconductance of 1 S into 1 Ohm (the DPI tool models no E source).
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
gbuf VGND X A VGND 1
rbuf X VGND 1
.ends

* Test stand-in (an ideal element, not the kit's cell) for the kit's standard-cell buffer
* sky130_fd_sc_hd__buf_2, which the bench decks instance on the switch inputs (benches/common.inc) and
* which these tests cannot load from the kit: X copies A, in these tests only. The bench tests include
* it in each deck they run.
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
ebuf X VGND A VGND 1
.ends

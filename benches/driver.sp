* Susmon driver design bench (no row): the switch-gate driver susmon_driver (Susmon architecture,
* section 11) with AVDD = {vdd} and the controller's supply VCCD = {vccd}, set apart by the corner's
* params or by --at vccd=... (and --at vdd=... for AVDD). A comes from a VCCD source through the kit's
* standard-cell buffer sky130_fd_sc_hd__buf_2 (transistors, on VCCD) and a 0 V sense source; Y drives
* the gate of a force switch, nfet_01v8 W/L 10/0.5 with its source and drain at REF's 0.35 V as in the
* core.
* A is low to 2 us, high from 2 to 4 us, low again to 5 us. post.py prints idd_low_pa and idd_high_pa,
* the mean AVDD current over the last 0.5 us of each level (1.5 to 2 us, 3.5 to 4 us); the delays from
* A's crossing of VCCD/2 to Y's crossing of AVDD/2, tpd_rise_ns and tpd_fall_ns; Y's 10-90% edges,
* y_rise_ns and y_fall_ns; y_low_mv and y_high_drop_mv, Y's distance from its rails at the ends of the
* two levels; and cin_a_ff, the charge that the buffer delivers into A over its rising edge over VCCD.
.param vdd=1.8 vccd=1.8
* Gear integration: the trapezoidal rule rings in the supply current after each edge (tens of uA, where
* the static current is picoamperes).
.option method=gear
.include ../build/netlist/susmon_driver.spice

* AVDD and VCCD, each its own source; the standard-cell buffer's wells on VCCD and ground. VCCD is
* written {vccd + 0}, a supply that does not follow {vdd}, so that signoff lets --at vdd move AVDD alone.
vavdd avdd 0 dc {vdd}
vvccd vccd 0 dc {vccd + 0}
vin in 0 pwl(0 0 2u 0 2.0001u {vccd} 4u {vccd} 4.0001u 0)
xbuf in 0 0 vccd vccd a_buf sky130_fd_sc_hd__buf_2
vam a_buf a dc 0

xdut avdd 0 a y susmon_driver

* The force switch's gate as the load, its channel at 0.35 V.
vsw sw 0 dc 0.35
xsw sw y sw 0 sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a) v(y) i(vavdd) i(vam) v(avdd) v(vccd)
tran 20p 5u 0 2n
let idd = -i(vavdd)
let ia = i(vam)
let va = v(a)
let vy = v(y)
let vdd_dut = v(avdd)
let vccd_dut = v(vccd)
wrdata driver.dat idd ia va vy vdd_dut vccd_dut
.endc
.end

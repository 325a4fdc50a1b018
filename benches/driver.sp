* Susmon driver design bench (no row): the switch-gate driver susmon_driver, AVDD and VCCD apart.
.param vdd=1.8 vccd=1.8
* Gear integration: the trapezoidal rule rings in the supply current after each edge (tens of uA, where
* the static current is picoamperes).
.option method=gear
.include ../build/netlist/susmon_driver.spice

* AVDD and VCCD, each its own source (set by the corner or --at vdd=..., --at vccd=...). VCCD is written
* {vccd + 0}, a supply that does not follow {vdd}, so that signoff lets --at vdd move AVDD alone.
vavdd avdd 0 dc {vdd}
vvccd vccd 0 dc {vccd + 0}
* A low to 2 us, high to 4 us, low to 5 us, through the kit's buffer on VCCD and a 0 V sense source.
vin in 0 pwl(0 0 2u 0 2.0001u {vccd} 4u {vccd} 4.0001u 0)
xbuf in 0 0 vccd vccd a_buf sky130_fd_sc_hd__buf_2
vam a_buf a dc 0

xdut avdd 0 a y susmon_driver

* The force switch's gate as the load (nfet 10/0.5), its channel at REF's 0.35 V as in the core.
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
* post.py prints idd_low_pa, idd_high_pa (mean AVDD current, last 0.5 us of each level), tpd_rise_ns,
* tpd_fall_ns (A at VCCD/2 to Y at AVDD/2), y_rise_ns, y_fall_ns (10-90%), y_low_mv, y_high_drop_mv
* (Y from its rails) and cin_a_ff (the charge into A over its rising edge, over VCCD).
wrdata driver.dat idd ia va vy vdd_dut vccd_dut
.endc
.end

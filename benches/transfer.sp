* Susmon transfer bench: DC sweep of the photocurrent, 0 to 40 uA (0 to 8 uA in range 2).
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k
* The sweep: vfs from 0 to 1 V sets the photocurrent to vfs x the range's full scale, through vpd.
.param ifs = {range == 2 ? 8u : 40u}
vfs fs 0 dc 0
gfs pd_i 0 fs 0 {ifs}

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* Sense source: I(vsense) is the current into the feedback resistor. Rf_k is measured as the slope of
* V(FB) - V(Xk) against it, Xk its foot, never IN (the force switch is no part of the transimpedance).
vsense out fb dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(xdut.xfb.x1) v(xdut.xfb.x2) i(vsense) i(vpd) v(f1) v(f2)
dc vfs 0 1 0.0125
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vx1 = v(xdut.xfb.x1)
let vx2 = v(xdut.xfb.x2)
let ifb = i(vsense)
let vf1 = v(f1)
let vf2 = v(f2)
* post.py prints slope_error_pct, abs_error_mv, rel_error_mv and rf_kohm (rows slope, transfer_typical,
* transfer; _r2 in range 2), reading the range from the switch inputs that the run applied.
wrdata transfer.dat iph vout vfb vx1 vx2 ifb vf1 vf2
.endc
.end

* Susmon transfer bench: DC sweep of the photocurrent from 0 to 40 uA.
* Prints (through post.py) slope_error_pct, abs_error_mv, rel_error_mv and rf_kohm: rows slope,
* transfer_typical and transfer (Susmon specification, section 5). The loop is closed through a 0 V
* sense source from OUT to FB, so the feedback resistor's own value in the circuit is measured as
* the slope of V(FB) - V(IN) against I(FB).
.param vdd=1.8 iph=0
.include ../netlist/susmon_core.spice

.include common.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb susmon_core
* Sense source: I(vsense) is the current into the feedback resistor.
vsense out fb dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(in) i(vsense) i(vpd)
dc ipd 0 40u 0.5u
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vin = v(in)
let ifb = i(vsense)
wrdata transfer.dat iph vout vfb vin ifb
.endc
.end

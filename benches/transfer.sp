* Susmon transfer bench: DC sweep of the photocurrent from 0 to 40 uA.
* Prints (through post.py) slope_error_pct, abs_error_mv, rel_error_mv and rf_kohm: rows slope,
* transfer_typical and transfer (Susmon specification, section 5). The loop is closed through a 0 V
* sense source from OUT to FB, so the feedback resistor's own value in the circuit is measured as
* the slope of V(FB) - V(IN) against I(FB).
.param vdd=1.8 iph=0
.include ../netlist/susmon_core.spice

* Common bench (Susmon architecture, section 4). AVSS is node 0.
* AVDD from {vdd} through 1 Ohm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
* REF = 0.35 V through 1 kOhm.
vref ref_src 0 dc 0.35
rref ref_src ref 1k
* IBIAS: 10 uA from AVDD into the pin, 10 MOhm across the source.
ibias avdd ibias dc 10u
ribias avdd ibias 10meg
* Photodiode, cathode IN: the photocurrent leaves IN (vpd senses it), 2 pF and 50 MOhm, and its
* junction, which clamps IN near -0.5 V as a real photodiode does while AVDD is low.
vpd in pd_i dc 0
ipd pd_i 0 dc {iph}
cpd in 0 2p
rpd in 0 50meg
dpd 0 in pd_junction
.model pd_junction d(is=1e-12 n=1)
* Load: 5 pF and 100 kOhm.
cload out 0 5p
rload out 0 100k

xdut avdd 0 in ref ibias out fb susmon_core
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

* Susmon power-on bench: AVDD ramps in 1 us with REF present, so the circuit's own start-up is seen.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice
.include common.inc
.include range.inc
.param bias_ramp=1u

* AVDD ramped from 0 to {vdd} in 1 us through 1 Ohm, the bias current with it (bias_ramp); REF at
* 0.35 V through 1 kOhm, VCCD and the switch inputs (range 1) present from t = 0.
vavdd avdd_src 0 pwl(0 0 1u {vdd})
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* The loop closed through a 0 V sense source from OUT to FB, CM on OUT.
vsense out fb dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(xdut.xfb.x1) i(vsense) i(vpd) v(avdd_src)
tran 10n 60u 0 10n
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vx1 = v(xdut.xfb.x1)
let ifb = i(vsense)
let vsupply = v(avdd_src)
* post.py prints settle_us, from the END of the AVDD ramp until V(OUT) stays within 8 mV of 0.35 V +
* Iph x Rf1 to the run's end, Rf1 = (V(FB) - V(X1)) / I(FB) at the end (row poweron).
wrdata poweron.dat iph vout vfb vx1 ifb vsupply
.endc
.end

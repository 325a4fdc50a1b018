* Susmon startup bench: AVDD ramps from 0 to {vdd} in 10 us from t = 0, REF (0 to 0.35 V) and the
* bench's bias current (0 to 10 uA, with the compliance of a real reference: common.inc) rise with
* it, Iph = {iph} throughout (the photodiode's junction clamps IN while AVDD is low). The loop is
* closed through a 0 V sense source from OUT to FB, CM on OUT.
* post.py prints settle_us, the time from the ramp's start after which V(OUT) stays within 8 mV of
* 0.35 V + Iph x Rf to the end of the 60 us run, Rf = (V(FB) - V(X1)) / I(FB) at the run's end (X1,
* the foot of range 1's resistor inside susmon_feedback)
* (row startup, Susmon specification, section 5, at 0, 20 and 40 uA), and ibias_peak_v, the IBIAS
* pin's highest voltage during the run, with ibias_over_avdd_mv, its largest excess over AVDD.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice
.include common.inc
.include range.inc
.param bias_ramp=10u

* AVDD ramped from 0 to {vdd} through 1 Ohm; REF ramped from 0 to 0.35 V through 1 kOhm.
vavdd avdd_src 0 pwl(0 0 10u {vdd})
ravdd avdd_src avdd 1
vref ref_src 0 pwl(0 0 10u 0.35)
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
vsense out fb dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(xdut.xfb.x1) i(vsense) i(vpd) v(ibias) v(avdd)
tran 10n 60u 0 10n
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vx1 = v(xdut.xfb.x1)
let ifb = i(vsense)
let vibias = v(ibias)
let vavdd = v(avdd)
wrdata startup.dat iph vout vfb vx1 ifb vibias vavdd
.endc
.end

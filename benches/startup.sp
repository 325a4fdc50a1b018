* Susmon startup bench: AVDD, REF and the bias current ramp together over 10 us.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice
.include common.inc
.include range.inc
.param bias_ramp=10u

* AVDD ramped from 0 to {vdd} through 1 Ohm; REF ramped from 0 to 0.35 V through 1 kOhm; the bias
* current with them (bias_ramp).
vavdd avdd_src 0 pwl(0 0 10u {vdd})
ravdd avdd_src avdd 1
vref ref_src 0 pwl(0 0 10u 0.35)
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* The loop closed through a 0 V sense source from OUT to FB, CM on OUT.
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
* post.py prints settle_us, from the ramp's start until V(OUT) stays within 8 mV of 0.35 V + Iph x Rf1
* (Rf1 from FB to X1 at the end; row startup), and ibias_peak_v and ibias_over_avdd_mv, the pin's peak.
wrdata startup.dat iph vout vfb vx1 ifb vibias vavdd
.endc
.end

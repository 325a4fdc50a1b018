* Susmon power-on bench: AVDD ramps from 0 to {vdd} in 1 us from t = 0 with REF already at 0.35 V
* (through its 1 kOhm from t = 0), the bench's bias current (0 to 10 uA, with the compliance of a real
* reference: common.inc) rising with AVDD over the same 1 us, Iph = {iph} throughout (the photodiode's
* junction clamps IN while AVDD is low). The loop is closed through a 0 V sense source from OUT to FB,
* CM on OUT. Unlike the startup bench, whose REF ramps with AVDD over 10 us, nothing here is slower
* than the circuit, so its own start-up is what is seen (Susmon design review, third round, E7).
* post.py prints settle_us, the time from the END of the AVDD ramp (read from the source's waveform)
* after which V(OUT) stays within 8 mV of 0.35 V + Iph x Rf to the end of the 60 us run, Rf =
* (V(FB) - V(X1)) / I(FB) at the run's end, X1 the foot of range 1's resistor (the project's row
* poweron, at 0, 20 and 40 uA). VCCD and the switch inputs (range 1) are present from t = 0.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice
.include common.inc
.include range.inc
.param bias_ramp=1u

* AVDD ramped from 0 to {vdd} in 1 us through 1 Ohm; REF at 0.35 V through 1 kOhm from t = 0.
vavdd avdd_src 0 pwl(0 0 1u {vdd})
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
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
wrdata poweron.dat iph vout vfb vx1 ifb vsupply
.endc
.end

* Susmon startup bench: AVDD ramps from 0 to {vdd} in 10 us from t = 0, REF (0 to 0.35 V) and
* IBIAS (0 to 10 uA) rise with it, Iph = {iph} throughout (the photodiode's junction clamps IN while
* AVDD is low). The loop is closed through a 0 V sense source from OUT to FB.
* post.py prints settle_us, the time from the ramp's start after which V(OUT) stays within 8 mV of
* 0.35 V + Iph x Rf to the end of the 60 us run, Rf = (V(FB) - V(IN)) / I(FB) at the run's end:
* row startup (Susmon specification, section 5), at 0, 20 and 40 uA.
.param vdd=1.8 iph=0
.include ../netlist/susmon_core.spice

* Common bench (Susmon architecture, section 4). AVSS is node 0.
* AVDD from {vdd} through 1 Ohm, ramped with REF and IBIAS.
vavdd avdd_src 0 pwl(0 0 10u {vdd})
ravdd avdd_src avdd 1
* REF = 0.35 V through 1 kOhm.
vref ref_src 0 pwl(0 0 10u 0.35)
rref ref_src ref 1k
* IBIAS: 10 uA from AVDD into the pin, 10 MOhm across the source.
ibias avdd ibias pwl(0 0 10u 10u)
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
vsense out fb dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(in) i(vsense) i(vpd)
tran 10n 60u 0 10n
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vin = v(in)
let ifb = i(vsense)
wrdata startup.dat iph vout vfb vin ifb
.endc
.end

* Susmon gain bench: open-loop DC gain, the loop closed at DC only.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* 1 TH closes the loop for the operating point and opens it for AC; the drive enters FB through 1 kF
* and reaches IN through Rf. At 1 mHz OUT's leak into FB, 2.5e-11, moves the gain by under 0.01%.
lbig out fb 1e12
cbig fb ac_in 1e3
vac ac_in 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in)
ac dec 10 1m 10
let vout_re = real(v(out))
let vout_im = imag(v(out))
let vin_re = real(v(in))
let vin_im = imag(v(in))
* post.py prints dc_db = 20 log10 |V(OUT)/V(IN)| (row dc_gain), and checks it flat over the first decade.
wrdata gain.dat vout_re vout_im vin_re vin_im
.endc
.end

* Susmon olpsrr design bench (no row): the open-loop gain from AVDD to OUT.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd} ac 1
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* The loop closed at DC only, as in the gain bench: 1 TH from OUT to FB, FB at AC ground through 1 kF.
lbig out fb 1e12
cbig fb ac_in 1e3
vac ac_in 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(avdd)
ac dec 20 1k 10meg
let vout_re = real(v(out))
let vout_im = imag(v(out))
let vdd_re = real(v(avdd))
let vdd_im = imag(v(avdd))
* post.py prints gain_10k_db and gain_1m_db = 20 log10 |V(OUT)/V(AVDD)|; target at most -10 dB at 1 MHz.
wrdata olpsrr.dat vout_re vout_im vdd_re vdd_im
.endc
.end

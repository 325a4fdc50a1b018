* Susmon psrr bench: AC of 1 V on the AVDD source, 10 Hz to 1 GHz.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd} ac 1
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out f1 s1 f2 s2 rdy susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(avdd)
ac dec 20 10 1g
let vout_re = real(v(out))
let vout_im = imag(v(out))
let vdd_re = real(v(avdd))
let vdd_im = imag(v(avdd))
* post.py prints at_10k_db and at_1m_db = -20 log10 |V(OUT)/V(AVDD)|, AVDD at the device's pin (rows
* psrr_10k, psrr_1m), and worst_db at worst_mhz, the least from 1 to 200 MHz (stretch row psrr_hf).
wrdata psrr.dat vout_re vout_im vdd_re vdd_im
.endc
.end

* Susmon noise bench: .noise at V(OUT) with the photocurrent source as the input.
* post.py prints in_rms_na, the input-referred current noise integrated from 1 kHz to 2 MHz (row
* noise, Susmon specification, section 5), and rf_noise_pa, the feedback resistors' (role rf below)
* share at 10 kHz referred to the input (4kT/R of 20 kOhm is about 0.91 pA/rtHz), which shows that
* the poly resistor makes noise, and noise_share_ROLE_pct, each role's share of the output noise power
* over the same band (the bias, the pair, stage 1's load, stage 2's driver and load, stage 3, Rf, Rz,
* the switches and their drivers, the bias-ready detector, the bench, the dummies), its devices
* classed by their nets in the netlist that the run simulated (run.sp in the run's folder), with a
* table of them. The sweep runs past 2 MHz; post.py integrates the band alone.
* Sparse is forced: KLU breaks .noise in ngspice. The photocurrent source carries AC 1, which
* .noise needs of its input source.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon.spice

.include common.inc
.include range.inc
* .noise needs AC 1 on its input source, the photocurrent.
.param iph_ac=1

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out f1 s1 f2 s2 rdy susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse
* The last argument asks for each device's contribution at every point (vectors onoise_DEVICE).
noise v(out) ipd dec 50 1k 3meg 1
setplot noise1
wrdata noise.dat all
.endc
.end

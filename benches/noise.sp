* Susmon noise bench: .noise at V(OUT), the photocurrent source as the input.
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
* sparse: KLU breaks .noise in ngspice
option sparse
* The last argument asks for each device's contribution at every point (vectors onoise_DEVICE); the
* sweep runs past 2 MHz and post.py integrates 1 kHz to 2 MHz alone.
noise v(out) ipd dec 50 1k 3meg 1
setplot noise1
* post.py: in_rms_na (input-referred, the band), rf_noise_pa (Rf's share at 10 kHz referred to the input,
* about 0.91 pA/rtHz for 20 kOhm: the poly resistor makes noise) and noise_share_ROLE_pct (each role's
* share of the output noise power over the band, its devices classed by their nets in run.sp).
wrdata noise.dat all
.endc
.end

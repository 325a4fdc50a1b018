* Susmon loop bench: loop gain by two Tian probes at the amplifier output, photodiode and load in place.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice
.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out cm fb f1 s1 f2 s2 rdy susmon_core
* The probes in a chain OUT -vt1- CM -vt2- FB, each with a current source into its amplifier side a.
* Probe 1 (a = out, b = cm) breaks OUT from CM+FB: every loop through the output, the Cm1 and Rf loops.
* Probe 2 (a = cm, b = fb) breaks OUT+CM from FB: the transimpedance loop alone.
vt1 cm out dc 0 ac 0
it1 0 out dc 0 ac 0
vt2 fb cm dc 0 ac 0
it2 0 cm dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(cm) v(fb) i(vt1) i(vt2)
* Each probe takes two AC runs: voltage injection (its vt = 1) and current injection (its it = 1 into a).
alter @vt1[acmag] = 1
ac dec 40 1 10g
set p1v = $curplot
alter @vt1[acmag] = 0
alter @it1[acmag] = 1
ac dec 40 1 10g
set p1i = $curplot
alter @it1[acmag] = 0
alter @vt2[acmag] = 1
ac dec 40 1 10g
set p2v = $curplot
alter @vt2[acmag] = 0
alter @it2[acmag] = 1
ac dec 40 1 10g
* Each vt's current i(vt) flows from b through the source to a; the probe's current from a to b is
* its negative.
let va1_re = real({$p1v}.v(out))
let va1_im = imag({$p1v}.v(out))
let vb1_re = real({$p1v}.v(cm))
let vb1_im = imag({$p1v}.v(cm))
let ix2_re = real(-{$p1i}.i(vt1))
let ix2_im = imag(-{$p1i}.i(vt1))
let ova1_re = real({$p2v}.v(cm))
let ova1_im = imag({$p2v}.v(cm))
let ovb1_re = real({$p2v}.v(fb))
let ovb1_im = imag({$p2v}.v(fb))
let oix2_re = real(-i(vt2))
let oix2_im = imag(-i(vt2))
* post.py prints pm_deg, ugf_mhz, gm_upper_db, gm_lower_db (probe 1, row phase_margin) and the same
* with outer_ (probe 2, row outer_phase_margin).
wrdata loop.dat va1_re va1_im vb1_re vb1_im ix2_re ix2_im ova1_re ova1_im ovb1_re ovb1_im oix2_re oix2_im
.endc
.end

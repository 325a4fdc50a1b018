* Susmon rangestep bench: the range changes 1 -> 2 and then 2 -> 1 at a steady photocurrent Iph = {iph}
* (4 or 8 uA), the switch inputs stepping in the order of the Susmon architecture, section 11, one step
* a clock period tclk (100 ns or 20 ns: the controller's 10 and 50 MHz): the new range's force switch
* on, nwait clocks of wait while the charge that the closing switch dumps settles, the new sense switch
* on, the old sense switch off, the old force switch off. The inputs come from bench sources at VCCD
* levels through the kit's buffers (common.inc); the range controller takes their place later.
* post.py prints, for each change, the recovery time from its first step until OUT stays within 1% of
* the step between the two levels (REF + Iph x Rf1 and REF + Iph x Rf2, each the value that OUT has
* settled to before the next change) and the excursion of OUT beyond the two levels; recovery_us and
* excursion_mv are the worse of the two changes (the project's rows).
.param vdd=1.8 vccd=1.8 iph=4u tclk=100n nwait=1
.include ../netlist/susmon.spice
.include common.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

* The switch inputs, all in one place: range 1 until ta, the change to range 2 from ta, the change
* back from tb; each step a clock period after the last, with 1 ns edges at the buffers' inputs.
.param ta=2u tb=8u te=1n
.param tck = {tclk}
.param nw = {nwait}
.param t2 = {(1 + nw) * tck}
.param t3 = {(2 + nw) * tck}
.param t4 = {(3 + nw) * tck}
vf2in f2_in 0 pwl(0 0 {ta} 0 {ta+te} {vccd} {tb+t4} {vccd} {tb+t4+te} 0)
vs2in s2_in 0 pwl(0 0 {ta+t2} 0 {ta+t2+te} {vccd} {tb+t3} {vccd} {tb+t3+te} 0)
vs1in s1_in 0 pwl(0 {vccd} {ta+t3} {vccd} {ta+t3+te} 0 {tb+t2} 0 {tb+t2+te} {vccd})
vf1in f1_in 0 pwl(0 {vccd} {ta+t4} {vccd} {ta+t4+te} 0 {tb} 0 {tb+te} {vccd})

xdut avdd 0 in ref ibias out f1 s1 f2 s2 rdy susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(f1_in) v(s1_in) v(f2_in) v(s2_in)
tran 1n 14u 0 5n
let vout = v(out)
let vf1 = v(f1_in)
let vs1 = v(s1_in)
let vf2 = v(f2_in)
let vs2 = v(s2_in)
wrdata rangestep.dat vout vf1 vs1 vf2 vs2
.endc
.end

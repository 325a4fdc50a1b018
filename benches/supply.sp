* Susmon supply bench: AVDD current at zero photocurrent, the bench's 10 uA bias included.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon.spice
.include common.inc
.include range.inc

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
save i(vavdd)
* A transient, not an operating point: a failed operating point would silently become a transient one.
tran 20n 20u 0 20n
* i(vavdd) flows into the source's positive terminal; the current drawn from AVDD is its negative.
let idd = -i(vavdd)
* post.py prints idd_ua, its mean over the last 5 us (row supply_current).
wrdata supply.dat idd
.endc
.end

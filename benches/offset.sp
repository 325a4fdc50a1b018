* Susmon offset bench: operating point at zero photocurrent.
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
save v(out)
op
let vout = v(out)
* post.py prints out_mv = (V(OUT) - 0.35 V) x 1000 (row offset, over the sign-off run's mismatch samples).
wrdata offset.dat vout
.endc
.end

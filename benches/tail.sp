* Susmon tail design bench (no row): the stage-1 tail device's headroom at the operating point.
.param vdd=1.8 vccd=1.8 range=1 iph=0
.include ../netlist/susmon_core.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

xdut avdd 0 in ref ibias out out out f1 s1 f2 s2 rdy susmon_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd) v(xdut.xs1.tail)
op
let vdd_dut = v(avdd)
let vtail = v(xdut.xs1.tail)
* post.py prints tail_vsd_mv = (V(AVDD at the device) - V(xdut.xs1.tail)) x 1000; target at least
* 150 mV at ss_cold.
wrdata tail.dat vdd_dut vtail
.endc
.end

* Susmon settle bench: photocurrent steps 5 -> 35 -> 5 uA (1 -> 7 -> 1 uA in range 2), 10 ns edges.
.param vdd=1.8 vccd=1.8 range=1
.param iph = {range == 2 ? 1u : 5u}
.param istep = {range == 2 ? 6u : 30u}
.include ../netlist/susmon.spice

.include common.inc
.include range.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k
* The photocurrent steps 5 -> 35 -> 5 uA (10 ns edges, each level 5 us): the common bench's
* source carries the 5 uA (iph), this one the 30 uA step, both through vpd (1 uA and 6 uA in range 2).
ipstep pd_i 0 pwl(0 0 5u 0 5.01u {istep} 10u {istep} 10.01u 0)

xdut avdd 0 in ref ibias out f1 s1 f2 s2 rdy susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vpd)
tran 2n 15u 0 2n
let iph = i(vpd)
let vout = v(out)
* post.py prints rise_us and fall_us, from the start of each edge to the last entry into +-1% of the
* step around the level settled at its end (rows settle_rise, settle_fall; _r2 in range 2).
wrdata settle.dat iph vout
.endc
.end

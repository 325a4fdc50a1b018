* Susmon settle bench: photocurrent steps 5 -> 35 -> 5 uA with 10 ns edges, each level held 5 us.
* Prints (through post.py) rise_us and fall_us, from the start of each edge to the last entry into
* +-1% of the step around the value settled at the end of that level: rows settle_rise and
* settle_fall (Susmon specification, section 5).
.param vdd=1.8 iph=5u
.include ../netlist/susmon.spice

.include common.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k
* The photocurrent steps 5 -> 35 -> 5 uA (10 ns edges, each level 5 us): the common bench's
* source carries the 5 uA (iph), this one the 30 uA step, both through vpd.
ipstep pd_i 0 pwl(0 0 5u 0 5.01u 30u 10u 30u 10.01u 0)

xdut avdd 0 in ref ibias out susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vpd)
tran 2n 15u 0 2n
let iph = i(vpd)
let vout = v(out)
wrdata settle.dat iph vout
.endc
.end

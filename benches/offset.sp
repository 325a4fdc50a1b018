* Susmon offset bench: operating point at zero photocurrent.
* post.py prints out_mv = (V(OUT) - 0.35 V) x 1000: row offset (Susmon specification, section 5),
* over the mismatch samples that the sign-off run draws.
.param vdd=1.8 iph=0
.include ../netlist/susmon.spice

* Common bench (Susmon architecture, section 4). AVSS is node 0.
* AVDD from {vdd} through 1 Ohm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
* REF = 0.35 V through 1 kOhm.
vref ref_src 0 dc 0.35
rref ref_src ref 1k
* IBIAS: 10 uA from AVDD into the pin, 10 MOhm across the source.
ibias avdd ibias dc 10u
ribias avdd ibias 10meg
* Photodiode, cathode IN: the photocurrent leaves IN (vpd senses it), 2 pF and 50 MOhm, and its
* junction, which clamps IN near -0.5 V as a real photodiode does while AVDD is low.
vpd in pd_i dc 0
ipd pd_i 0 dc {iph}
cpd in 0 2p
rpd in 0 50meg
dpd 0 in pd_junction
.model pd_junction d(is=1e-12 n=1)
* Load: 5 pF and 100 kOhm.
cload out 0 5p
rload out 0 100k

xdut avdd 0 in ref ibias out susmon

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
op
let vout = v(out)
wrdata offset.dat vout
.endc
.end

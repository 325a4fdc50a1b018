* Susmon loop bench: loop gain by a Tian probe at the amplifier output, Iph = {iph}.
* The probe opens the loop between OUT (the amplifier output, force) and FB (the top of the
* feedback resistor, sense), with the photodiode and the full load in place. Two AC runs:
*   run 1, voltage injection: vtian = 1 (V(FB) - V(OUT)), itian = 0;
*   run 2, current injection: vtian = 0, itian = 1 into OUT.
* post.py combines them into the loop gain T and prints pm_deg, ugf_mhz and gm_db: row phase_margin
* (Susmon specification, section 5), at 0, 20 and 40 uA.
.param vdd=1.8 iph=0
.include ../netlist/susmon_core.spice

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

xdut avdd 0 in ref ibias out fb susmon_core
vtian fb out dc 0 ac 1
itian 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) i(vtian)
ac dec 40 1 10g
set run1 = $curplot
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 40 1 10g
let va1_re = real({$run1}.v(out))
let va1_im = imag({$run1}.v(out))
let vb1_re = real({$run1}.v(fb))
let vb1_im = imag({$run1}.v(fb))
* i(vtian) flows from FB through the source to OUT; the probe's current from OUT to FB is its negative.
let ix2_re = real(-i(vtian))
let ix2_im = imag(-i(vtian))
wrdata loop.dat va1_re va1_im vb1_re vb1_im ix2_re ix2_im
.endc
.end

* Susmon ready design bench (no row): the bias-ready detector susmon_ready (Susmon architecture,
* section 11) beside the bias leaf susmon_bias, AVDD = {vdd}. IBIAS is fed as benches/common.inc feeds
* it: a current from AVDD into the pin with 10 MOhm across it and the compliance of a real reference
* (tanh over 50 mV), here scaled by the control voltage ibctl (0 to 1 for 0 to 10 uA); a 0 V source
* senses the pin's whole current. RDY drives the input of a standard-cell buffer on VCCD = {vccd}, as
* it will the controller's synchroniser. The ready leaf has its own 0 V source from AVDD.
* One transient:
*   0 to 1 us      AVDD ramps from 0 to {vdd}, no bias current (the 10 MOhm alone), held to 20 us
*   20 to 120 us   the bias current ramps from 0 to 10 uA, held to 140 us
*   140 to 240 us  the bias current ramps from 10 uA to 0
*   250 to 251 us  AVDD falls to 0; the full bias current is set (it flows only once AVDD returns)
*   260 to 261 us  AVDD ramps from 0 to {vdd} with the full bias, held to 280 us
* post.py prints rdy_nobias_max_mv (RDY's highest voltage up to 20 us), idd_nobias_na (the ready leaf's
* AVDD current, 15 to 20 us), ib_on_ua and ib_off_ua (the IBIAS pin's current where RDY crosses AVDD/2
* rising on the up ramp and falling on the down ramp), rdy_bias_drop_mv (AVDD - V(RDY) at 140 us),
* idd_bias_ua (the ready leaf's AVDD current, 135 to 140 us), ramp_rdy_us (the time from the second
* AVDD ramp's start to RDY's crossing of AVDD/2) and ramp_ib_ua (the pin's current at that crossing).
.param vdd=1.8 vccd=1.8
.option method=gear
.include ../build/netlist/susmon_bias.spice
.include ../build/netlist/susmon_ready.spice

* AVDD through 1 Ohm, as in the other benches.
vavdd avdd_src 0 pwl(0 0 1u {vdd} 250u {vdd} 251u 0 260u 0 261u {vdd})
ravdd avdd_src avdd 1
* VCCD for the buffer on RDY: a supply that does not follow {vdd} (written {vccd + 0}).
vvccd vccd 0 dc {vccd + 0}

* IBIAS as in benches/common.inc, scaled by ibctl.
vibctl ibctl 0 pwl(0 0 20u 0 120u 1 140u 1 240u 0 255u 0 255.1u 1)
bibias avdd ibias_src i = 10u * v(ibctl) * tanh(max(v(avdd) - v(ibias_src), 0) / 0.05)
ribias avdd ibias_src 10meg
vib ibias_src ibias dc 0

xbias avdd 0 ibias vbp vbn vbnc susmon_bias
vrdy avdd avdd_rdy dc 0
xrdy avdd_rdy 0 vbp vbn rdy susmon_ready
xsync rdy 0 0 vccd vccd rdy_sync sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib) v(avdd) v(rdy) i(vrdy) v(vbp) v(vbn) v(xrdy.c)
tran 10n 280u 0 100n
let ib = i(vib)
let vdd_dut = v(avdd)
let vrdy = v(rdy)
let idd = i(vrdy)
let vbp = v(vbp)
let vbn = v(vbn)
let vc = v(xrdy.c)
wrdata ready.dat ib vdd_dut vrdy idd vbp vbn vc
.endc
.end

* Susmon ready design bench (no row): the bias-ready detector susmon_ready beside the bias leaf.
.param vdd=1.8 vccd=1.8
.option method=gear
.include ../build/netlist/susmon_bias.spice
.include ../build/netlist/susmon_ready.spice

* AVDD through 1 Ohm: up in 1 us, no bias to 20 us; down at 250 us; up again at 260 us with the bias.
vavdd avdd_src 0 pwl(0 0 1u {vdd} 250u {vdd} 251u 0 260u 0 261u {vdd})
ravdd avdd_src avdd 1
* VCCD for the buffer on RDY: a supply that does not follow {vdd} (written {vccd + 0}).
vvccd vccd 0 dc {vccd + 0}

* IBIAS as in benches/common.inc, scaled by ibctl (0 to 1 for 0 to 10 uA): 0 to 20 us, up to 10 uA at
* 120 us, back to 0 at 240 us, full from 255 us (it flows once AVDD returns); vib senses the pin.
vibctl ibctl 0 pwl(0 0 20u 0 120u 1 140u 1 240u 0 255u 0 255.1u 1)
bibias avdd ibias_src i = 10u * v(ibctl) * tanh(max(v(avdd) - v(ibias_src), 0) / 0.05)
ribias avdd ibias_src 10meg
vib ibias_src ibias dc 0

xbias avdd 0 ibias vbp vbn vbnc susmon_bias
* The ready leaf's own 0 V source from AVDD, for its current.
vrdy avdd avdd_rdy dc 0
xrdy avdd_rdy 0 vbp vbn rdy susmon_ready
* RDY into a standard-cell buffer's input on VCCD, a lighter load than the synchroniser's flip-flop.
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
* post.py prints rdy_nobias_max_mv (RDY's peak to 20 us), idd_nobias_na (15 to 20 us), ib_on_ua and
* ib_off_ua (the pin's current where RDY crosses AVDD/2, up and down), rdy_bias_drop_mv (at 140 us),
* idd_bias_ua (135 to 140 us), ramp_rdy_us and ramp_ib_ua (second ramp's start to RDY at AVDD/2).
wrdata ready.dat ib vdd_dut vrdy idd vbp vbn vc
.endc
.end

* Susmon rangestep bench: the range controller changes the range 1 -> 2 and back.

* Iph steady (4 or 8 uA); clock period tclk, 100 or 20 ns (10 and 50 MHz), 1 ns edges.
.param vdd=1.8 vccd=1.8 iph=4u tclk=100n
.include ../netlist/susmon_core.spice
.include common.inc

* AVDD from {vdd} through 1 Ohm; REF = 0.35 V through 1 kOhm.
vavdd avdd_src 0 dc {vdd}
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

* The request times. nsettle and nstart are the controller's settle and start-up counts as this deck
* assumes them (logic/susmon_ctrl.sv, SETTLE_COUNT and START_COUNT). range_req rises 10 clocks after the
* start-up count has run (RDY is up at once), so that valid after each change waits on the settle count
* alone, but not before 3 us, by when OUT has left the rail that it starts on (the switches are all off
* at the operating point, before the reset acts); the change 1 -> 2 starts at tch1 or a few clocks
* later. range_req falls 30 clocks and 2 us after valid's nominal rise, and the run ends 20 clocks and
* 3 us after the change back's. A longer settle count in the logic leaves valid low until range_req
* falls, and post.py then fails the run.
.param trst=0.2u nsettle=80 nstart=300
.param treq_up = {max(trst + (nstart + 10) * tclk, 3u)}
.param tch1 = {max(treq_up, trst + (nsettle + 8) * tclk)}
.param treq_dn = {tch1 + (nsettle + 30) * tclk + 2u}
.param tstop = {treq_dn + (nsettle + 20) * tclk + 3u}

* The controller's inputs at VCCD levels: clock (rising edges at tclk/2 + k tclk), reset, request.
vclk clk 0 pulse(0 {vccd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 1n} {vccd})
vreq req 0 pwl(0 0 {treq_up} 0 {treq_up + 1n} {vccd} {treq_dn} {vccd} {treq_dn + 1n} 0)
* The deck's stop time as a recorded level, so that post.py can tell a cut record from a whole one.
vtstop tstop_rec 0 dc {tstop}

* The controller in Icarus through d_cosim: inputs [clk rst_n range_req rdy], outputs [f1 s1 f2 s2
* valid range_ack], most significant first. Threshold VCCD/2; 1 ps bridge and logic delays (the buffers
* give the real ones); 200 ps output edges, as a flip-flop's into common.inc's buffers.
abin [clk rst_n req rdy] [d_clk d_rst_n d_req d_rdy] bridge_in
.model bridge_in adc_bridge(in_low={vccd / 2} in_high={vccd / 2} rise_delay=1p fall_delay=1p)
actl [d_clk d_rst_n d_req d_rdy] [d_f1 d_s1 d_f2 d_s2 d_valid d_ack] susmon_ctrl
.model susmon_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/susmon_ctrl_cosim.vvp"]
+ delay=1e-12
about [d_f1 d_s1 d_f2 d_s2 d_valid d_ack] [f1_in s1_in f2_in s2_in valid ack] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vccd} t_rise=200p t_fall=200p)

* CM on OUT and FB through a 0 V sense source, as susmon ties them: each range's Rf read from FB to its foot.
xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
vsense out fb dc 0

.tran 1n {tstop} 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(f1_in) v(s1_in) v(f2_in) v(s2_in) v(valid) v(ack) v(vccd) v(tstop_rec) i(vpd) v(fb)
save v(xdut.xfb.x1) v(xdut.xfb.x2) i(vsense)
run
let vout = v(out)
let vf1 = v(f1_in)
let vs1 = v(s1_in)
let vf2 = v(f2_in)
let vs2 = v(s2_in)
let vvalid = v(valid)
let vack = v(ack)
let vvccd = v(vccd)
let tstop = v(tstop_rec)
* post.py prints, for each change and as the worse of the two: recovery_us (first switch step until OUT
* stays within 1% of the step), excursion_mv (beyond the two levels), the settling from the last switch
* step, and valid_early_us (valid's rise before OUT's last moment outside that band, positive if early);
* it fails the run unless each level sits within 8 mV of 0.35 V + Iph x Rf (Rf measured from FB to the
* foot), the new one flat within its band over the change's last 1 us.
let iph = i(vpd)
let vfb = v(fb)
let vx1 = v(xdut.xfb.x1)
let vx2 = v(xdut.xfb.x2)
let ifb = i(vsense)
wrdata rangestep.dat vout vf1 vs1 vf2 vs2 vvalid vack vvccd tstop iph vfb vx1 vx2 ifb
.endc
.end

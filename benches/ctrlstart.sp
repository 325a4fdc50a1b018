* Susmon ctrlstart bench: start-up with the range controller acting.

* The clock at 50 MHz (20 ns), the highest, where the controller's counts are shortest in time.
.param vdd=1.8 vccd=1.8 iph=0 tclk=20n
.include ../netlist/susmon_core.spice
.include common.inc
.param tramp=1u
.param bias_ramp={tramp} bias_t0=10u
.param trst=0.2u tstop={19u + tramp}

* AVDD ramped from 0 to {vdd} in tramp from 10 us through 1 Ohm, the bias current with it; REF at
* 0.35 V through 1 kOhm and VCCD up from t = 0.
vavdd avdd_src 0 pwl(0 0 10u 0 {10u + tramp} {vdd})
ravdd avdd_src avdd 1
vref ref_src 0 dc 0.35
rref ref_src ref 1k

* The controller's inputs at VCCD levels: clock (rising edges at tclk/2 + k tclk), reset released at
* trst, request low (range 1).
vclk clk 0 pulse(0 {vccd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 1n} {vccd})
vreq req 0 dc 0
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

xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
* The loop closed through a 0 V sense source from OUT to FB, CM on OUT: Rf1 measured from FB to X1.
vsense out fb dc 0

.tran 1n {tstop} 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(fb) v(xdut.xfb.x1) i(vsense) i(vpd) v(rdy) v(valid) v(clk) v(vccd) v(tstop_rec)
run
let iph = i(vpd)
let vout = v(out)
let vfb = v(fb)
let vx1 = v(xdut.xfb.x1)
let ifb = i(vsense)
let vrdy = v(rdy)
let vvalid = v(valid)
let vclk = v(clk)
let vvccd = v(vccd)
let tstop = v(tstop_rec)
* post.py prints valid_bad_cycles (cycles with valid high and OUT more than 8 mV from 0.35 V + Iph x Rf1),
* valid_cycles and rdy_settle_us (RDY's rise at VCCD/2 to OUT's last entry into that band).
wrdata ctrlstart.dat iph vout vfb vx1 ifb vrdy vvalid vclk vvccd tstop
.endc
.end

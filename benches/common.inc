* Susmon common bench, included by every deck; AVSS is node 0.

* The deck sets AVDD (avdd_src through 1 Ohm into avdd), REF, the switch inputs f1_in..s2_in (range.inc
* or the controller), vdd, vccd, iph, and where they differ from these defaults:
.param iph_ac=0 bias_ramp=0 bias_t0=0
* IBIAS: 10 uA from AVDD with 10 MOhm across it, falling to zero as the pin nears AVDD (a real reference's
* compliance), rising over bias_ramp from bias_t0 where bias_ramp > 0 (start-up benches).
bibias avdd ibias i = {10u} * (bias_ramp > 0 ? min(max(time - bias_t0, 0) / max(bias_ramp, 1e-12), 1) : 1)
+ * tanh(max(v(avdd) - v(ibias), 0) / 0.05)
ribias avdd ibias 10meg
* Photodiode, cathode IN: the photocurrent leaves IN (vpd senses it), 2 pF and 50 MOhm, and its
* junction, which clamps IN near -0.5 V as a real photodiode does while AVDD is low.
vpd in pd_i dc 0
ipd pd_i 0 dc {iph} ac {iph_ac}
cpd in 0 2p
rpd in 0 50meg
dpd 0 in pd_junction
.model pd_junction d(is=1e-12 n=1)
* Load: 5 pF and 100 kOhm.
cload out 0 5p
rload out 0 100k
* The controller's digital supply VCCD (1.62 to 1.98 V, independent of AVDD: the corner's vccd) and
* the core's switch inputs F1 S1 F2 S2, each from its bench input (f1_in ...) through the kit's
* standard-cell buffer sky130_fd_sc_hd__buf_2 as transistors on VCCD, as the range controller's
* output cells drive them. RDY is loaded as a flip-flop's input.
vvccd vccd 0 dc {vccd}
xbf1 f1_in 0 0 vccd vccd f1 sky130_fd_sc_hd__buf_2
xbs1 s1_in 0 0 vccd vccd s1 sky130_fd_sc_hd__buf_2
xbf2 f2_in 0 0 vccd vccd f2 sky130_fd_sc_hd__buf_2
xbs2 s2_in 0 0 vccd vccd s2 sky130_fd_sc_hd__buf_2
crdy rdy 0 2f

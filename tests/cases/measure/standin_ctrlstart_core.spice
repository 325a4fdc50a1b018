* Test stand-in for susmon_core (ideal elements, not the IP) for the ctrlstart bench: OUT = 1e4 x
* (V(iref) - V(INA)), the amplifier on the sense input INA, with the startup stand-in's two-range
* feedback (23 kOhm from FB to X1, so that a target that ignores the measured Rf is seen; ideal
* switches). Its internal reference iref is 0 V until tx and ramps to 0.35 V in 10 ns from there, so
* that OUT enters its band near tx + 9.8 ns; RDY steps from 0 to 1.8 V in 1 ns from trdy (crossing
* 0.9 V at trdy + 0.5 ns). IBIAS and CM carry nothing but 70 kOhm to AVSS on IBIAS.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param tx=14u trdy=11.5u
vrdy RDY AVSS pwl(0 0 {trdy} 0 {trdy + 1n} 1.8)
rib IBIAS AVSS 70k
vr iref AVSS pwl(0 0 {tx} 0 {tx + 10n} 0.35)
eamp OUT AVSS iref INA 1e4
xfb FB IN INA AVSS F1 S1 F2 S2 susmon_feedback
.ends
* Range k's resistor rfk from FB to its foot Xk; its force switch joins Xk to IN and its sense switch
* Xk to INA, each an ideal switch: a conductance of 1/ron while its gate is above 0.9 V, none below.
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.param rf1=23k rf2=100k ron=210
rf1 FB X1 {rf1}
rf2 FB X2 {rf2}
bf1 X1 IN i = v(X1, IN) * (v(G1F, AVSS) > 0.9 ? 1/ron : 0)
bs1 X1 INA i = v(X1, INA) * (v(G1S, AVSS) > 0.9 ? 1/ron : 0)
bf2 X2 IN i = v(X2, IN) * (v(G2F, AVSS) > 0.9 ? 1/ron : 0)
bs2 X2 INA i = v(X2, INA) * (v(G2S, AVSS) > 0.9 ? 1/ron : 0)
.ends

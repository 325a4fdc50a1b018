* Test stand-in for susmon_core (ideal elements, not the IP) for the gain and olpsrr benches:
* OUT = -a0 (V(IN) - V(REF)) through a 10 Hz pole, plus 0.3 x AVDD through a 100 kHz low-pass;
* an ideal 20 kOhm feedback resistor from FB to IN. CM (tied to OUT by the benches) carries nothing.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB
.param a0=3e5
rib IBIAS AVSS 70k
e1 n1 AVSS REF IN {a0}
r1 n1 p1 1k
c1 p1 AVSS {1/(6.283185307179586*10*1k)}
rs AVDD ps 1k
cs ps AVSS {1/(6.283185307179586*100k*1k)}
e2 x AVSS ps AVSS 0.3
eo OUT x p1 AVSS 1
xfb IN FB AVSS susmon_feedback
.ends
.subckt susmon_feedback IN FB AVSS
rf FB IN 20k
.ends

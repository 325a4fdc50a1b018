* Test stand-in for susmon_core (ideal elements, not the IP): OUT = -H(s) x V(FB), with
* H(s) = a0 / ((1 + s/(2 pi f1)) (1 + s/(2 pi f2)) (1 + s/(2 pi f3))) from buffered RC sections, so
* that the loop gain seen by a Tian probe between OUT and FB is H(s) x Z/(0.1 mOhm + Z), Z being the
* bench load in parallel with the 10 kOhm on FB (0.1 mOhm is the source's output resistance; an ideal
* source would take all the probe's current). f3 = 1e15 Hz leaves a two-pole loop.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT FB
.param a0=1e4 f1=100 f2=2meg f3=1e15
rib IBIAS AVSS 70k
rfb FB AVSS 10k
e1 n1 AVSS FB AVSS 1
r1 n1 p1 1k
c1 p1 AVSS {1/(6.283185307179586*f1*1k)}
e2 n2 AVSS p1 AVSS 1
r2 n2 p2 1k
c2 p2 AVSS {1/(6.283185307179586*f2*1k)}
e3 n3 AVSS p2 AVSS 1
r3 n3 p3 1k
c3 p3 AVSS {1/(6.283185307179586*f3*1k)}
eo o AVSS p3 AVSS {-a0}
ro o OUT 0.1m
.ends

* Test stand-in for susmon_core (ideal elements, not the IP) for the loop bench. An ideal voltage
* amplifier drives OUT through rout (2 kOhm, a real output resistance, so that the probes' current
* runs matter) with -H(s) (V(FB) + kcm V(hp)), where
* H(s) = a0 / ((1 + s/(2 pi f1)) (1 + s/(2 pi f2)) (1 + s/(2 pi f3))) from buffered RC sections, and hp
* is CM through a high-pass (ccm into rcm = 10 kOhm, corner fcm): the CM path stands for Cm1, a
* feedback from the output that the first probe opens and the second leaves closed. 10 kOhm loads FB.
* With Z the bench load on OUT in parallel with the CM path and the 10 kOhm, k = Z/(rout + Z) and
* beta = kcm s/(s + 2 pi fcm), probe 1 reads (1 + beta) H k and probe 2 H k/(1 + beta H k).
* The switch inputs F1 S1 F2 S2 go nowhere (the stand-in has one feedback path); RDY is held at
* AVSS through 1 MOhm.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param a0=1e4 f1=100 f2=2meg f3=1e15 rout=2k kcm=0.5 fcm=1meg
rrdy RDY AVSS 1meg
rib IBIAS AVSS 70k
rfb FB AVSS 10k
ccm CM hp {1/(6.283185307179586*fcm*10k)}
rcm hp AVSS 10k
bsum n1 AVSS v = v(FB) + {kcm}*v(hp)
r1 n1 p1 1k
c1 p1 AVSS {1/(6.283185307179586*f1*1k)}
e2 n2 AVSS p1 AVSS 1
r2 n2 p2 1k
c2 p2 AVSS {1/(6.283185307179586*f2*1k)}
e3 n3 AVSS p2 AVSS 1
r3 n3 p3 1k
c3 p3 AVSS {1/(6.283185307179586*f3*1k)}
eo o AVSS p3 AVSS {-a0}
ro o OUT {rout}
.ends

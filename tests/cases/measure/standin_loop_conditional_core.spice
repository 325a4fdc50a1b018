* Test stand-in for susmon_core (ideal elements, not the IP) for the loop bench: a conditionally
* stable loop. An ideal voltage amplifier drives OUT through 2 kOhm with -H(s) V(FB), where
* H(s) = a0 ((1 + s/(2 pi fz)) / (1 + s/(2 pi fp)))^3 / ((1 + s/(2 pi f4)) (1 + s/(2 pi f5))):
* three buffered lag sections (ra in series, then rb and 1 pF to AVSS: a pole at
* 1/(2 pi (ra + rb) 1 pF), a zero at 1/(2 pi rb 1 pF)) and two RC poles. The lag sections take the
* phase below -180 deg between fp and fz, where |H| is still large, and back above it before the
* crossover. 10 kOhm loads FB; nothing inside the stand-in hangs on CM, so both probes read H k,
* k = Z/(2 kOhm + Z), Z the bench load on OUT in parallel with the 10 kOhm.
* The switch inputs F1 S1 F2 S2 go nowhere (the stand-in has one feedback path); RDY is held at
* AVSS through 1 MOhm.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
.param a0=1e7 fp=100 fz=10k f4=1meg f5=50meg
.param rb={1/(6.283185307179586*fz*1p)} ra={1/(6.283185307179586*fp*1p) - 1/(6.283185307179586*fz*1p)}
rrdy RDY AVSS 1meg
rib IBIAS AVSS 70k
rfb FB AVSS 10k
e1 n1 AVSS FB AVSS 1
ra1 n1 m1 {ra}
rb1 m1 q1 {rb}
c1 q1 AVSS 1p
e2 n2 AVSS m1 AVSS 1
ra2 n2 m2 {ra}
rb2 m2 q2 {rb}
c2 q2 AVSS 1p
e3 n3 AVSS m2 AVSS 1
ra3 n3 m3 {ra}
rb3 m3 q3 {rb}
c3 q3 AVSS 1p
e4 n4 AVSS m3 AVSS 1
r4 n4 p4 1k
c4 p4 AVSS {1/(6.283185307179586*f4*1k)}
e5 n5 AVSS p4 AVSS 1
r5 n5 p5 1k
c5 p5 AVSS {1/(6.283185307179586*f5*1k)}
eo o AVSS p5 AVSS {-a0}
ro o OUT 2k
.ends

* DPI test case: an ideal three-stage RNMC amplifier in open loop, driven at IN by vin. Stage 1
* puts +g1 V(IN) into N1, stage 2 draws g2 V(N1) out of N2 (inverting), stage 3 puts +g3 V(N2) into
* OUT; each into a resistor to ground: the DC gain is -(g1 r1)(g2 r2)(g3 r3). Cm1 from OUT to N1,
* Cm2 across stage 2, 5 pF on OUT. Ideal elements: a test fixture, not the IP.
vin in 0 dc 0 ac 1
g1 0 n1 in 0 0.2m
r1 n1 0 10meg
c1 n1 0 50f
g2 n2 0 n1 0 1m
r2 n2 0 1meg
c2 n2 0 100f
g3 0 out n2 0 1.2m
r3 out 0 200k
cl out 0 5p
cm1 out n1 3p
cm2 n2 n1 0.5p

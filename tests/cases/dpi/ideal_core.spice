* DPI test case: an ideal stand-in for susmon_core (same ports), a test fixture, not the IP.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB F1 S1 F2 S2 RDY
* Three transconductors in the core's signs: IN to N1 +, N1 to N2 -, N2 to OUT +.
g1 AVSS N1 IN REF 0.2m
r1 N1 AVSS 10meg
c1 N1 AVSS 50f
g2 N2 AVSS N1 AVSS 1m
r2 N2 AVSS 1meg
c2 N2 AVSS 100f
g3 AVSS OUT N2 AVSS 1.2m
r3 OUT AVSS 200k
c3 OUT AVSS 0.5p
* RNMC capacitors: Cm1 from CM to N1, Cm2 across stage 2.
cm1 CM N1 3p
cm2 N2 N1 0.5p
* One range with no switches: Rf || Cf from FB to IN.
rf IN FB 20k
cf IN FB 2.5p
rib IBIAS AVSS 100k
rdd AVDD AVSS 10k
* The switch inputs F1 S1 F2 S2 and RDY each end in 1 MOhm to AVSS.
rf1in F1 AVSS 1meg
rs1in S1 AVSS 1meg
rf2in F2 AVSS 1meg
rs2in S2 AVSS 1meg
rrdy RDY AVSS 1meg
.ends susmon_core

* Test stand-in for susmon_core (ideal elements, not the IP): a transimpedance amplifier with a
* finite gain of 100 and an ideal 21 kOhm feedback resistor, so that the transfer bench has a known
* answer: Vout (1 + (1 + Rf/Rsh)/A) = REF (1 + Rf/Rsh) + Rf Iph. CM (tied to OUT by the bench) carries
* nothing.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB
rib IBIAS AVSS 70k
eamp OUT AVSS REF IN 100
xfb IN FB AVSS susmon_feedback
.ends
.subckt susmon_feedback IN FB AVSS
rf FB IN 21k
.ends

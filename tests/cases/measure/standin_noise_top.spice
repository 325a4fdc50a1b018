* Test stand-in for susmon (ideal elements, not the IP): a transimpedance amplifier with a gain of
* 1e6 and an ideal 20 kOhm feedback resistor in an instance named xfb, for the noise bench.
.subckt susmon AVDD AVSS IN REF IBIAS OUT
rib IBIAS AVSS 70k
eamp OUT AVSS REF IN 1e6
xfb IN OUT AVSS susmon_feedback
.ends
.subckt susmon_feedback IN FB AVSS
rf FB IN 20k
.ends

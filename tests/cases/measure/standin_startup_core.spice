* Test stand-in for susmon_core (ideal elements, not the IP) for the startup and tail benches:
* OUT = 1e4 x (V(iref) - V(IN)), an ideal 23 kOhm feedback resistor from FB to IN (not the nominal
* 20 kOhm, so that a target that ignores the measured Rf is seen), and an internal reference iref
* that ramps from 0 to 0.35 V in 10 us, then (bump = 1) steps to 0.40 V from 20 us to 21 us with
* 10 ns edges. The IBIAS pin is held by a source: 0 V at 0, 1.2 V from 4 to 6 us, 0.7 V from 7 us on
* (above the ramping AVDD from 0 to 6.7 us, most at 4 us). CM (tied to OUT by the benches) carries
* nothing. The instance xs1 holds a net tail 250 mV below AVDD, with 100 kOhm from tail to AVSS.
* The poweron bench runs on it too: it ignores the REF pin, so its output is the startup bench's.
.subckt susmon_core AVDD AVSS IN REF IBIAS OUT CM FB
.param bump=0
vib IBIAS AVSS pwl(0 0 4u 1.2 6u 1.2 7u 0.7)
vr iref AVSS pwl(0 0 10u 0.35 20u 0.35 20.01u {0.35+0.05*bump} 21u {0.35+0.05*bump} 21.01u 0.35)
eamp OUT AVSS iref IN 1e4
xfb IN FB AVSS susmon_feedback
xs1 AVDD AVSS susmon_stage1
.ends
.subckt susmon_feedback IN FB AVSS
rf FB IN 23k
.ends
.subckt susmon_stage1 AVDD AVSS
vdrop AVDD tail dc 0.25
rt tail AVSS 100k
.ends

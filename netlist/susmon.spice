* susmon: the Susmon transimpedance amplifier as an integrator uses it (hand-written SPICE top level).
.include susmon_core.spice
* OUT, CM and FB tied at the load: OUT = REF + Iph x Rf_k in the range k that F1 S1 F2 S2 select.
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
xcore AVDD AVSS IN REF IBIAS OUT OUT OUT F1 S1 F2 S2 RDY susmon_core
.ends susmon

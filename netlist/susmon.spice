* susmon: the Susmon transimpedance amplifier as the integrator uses it (hand-written SPICE top level).
* OUT, CM and FB are tied at the load: OUT = REF + Iph x Rf_k for a photocurrent Iph leaving IN, in the
* range k that the switch inputs F1 S1 F2 S2 select (Susmon architecture, section 11); RDY is high once
* the bias runs.
.include susmon_core.spice
.subckt susmon AVDD AVSS IN REF IBIAS OUT F1 S1 F2 S2 RDY
xcore AVDD AVSS IN REF IBIAS OUT OUT OUT F1 S1 F2 S2 RDY susmon_core
.ends susmon

* susmon: the Susmon transimpedance amplifier as the integrator uses it (hand-written SPICE top level).
* OUT, CM and FB are tied at the load: OUT = REF + Iph x Rf for a photocurrent Iph leaving IN.
.include susmon_core.spice
.subckt susmon AVDD AVSS IN REF IBIAS OUT
xcore AVDD AVSS IN REF IBIAS OUT OUT OUT susmon_core
.ends susmon

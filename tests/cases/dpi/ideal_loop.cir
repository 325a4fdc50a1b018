* DPI test case: ideal three-stage RNMC amplifier in its feedback loop, probe from OUT to FB
.include {CASES}/ideal_core.spice
xdut avdd 0 in ref ibias out out fb f1 s1 f2 s2 rdy susmon_core
vdd avdd 0 1.8
cpd in 0 2p
rpd in 0 50meg
vref ref 0 0.35
cload out 0 5p
rload out 0 100k
vprobe out fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

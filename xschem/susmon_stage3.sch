v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_stage3} -240 -520 0 0 0.8 0.8 {}
T {Output stage, class A, non-inverting: N2 to OUT.} -240 -440 0 0 0.3 0.3 {}
T {1:6 output mirror} 20 -340 0 0 0.5 0.5 {}
T {transconductor} -200 20 0 0 0.5 0.5 {}
T {cascoded sink} 380 80 0 0 0.5 0.5 {}
T {M6: mirror diode, 1/6 of M7; L = 0.5 um keeps
the mirror pole far above the crossover.
M7: output device, wide and short: small Vsd at
the top of the swing, output pole above crossover.} 620 -260 0 0 0.3 0.3 {}
T {M5: transconductor from N2 into M6; W/L 4/1
sets N2's level for the standing current
inside stage 2's output range.} 620 -60 0 0 0.3 0.3 {}
T {M8c: sink cascode, nine of MB1c's units (8/0.5),
so VBNC sets both at the same Vds.
M8: sink, nine 16/1 reference units, 90 uA; wide,
so M8 and M8c stay saturated with OUT at 0.35 V.} 620 120 0 0 0.3 0.3 {}
C {iopin.sym} -240 -240 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -240 280 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -240 120 0 0 {name=p3 lab=N2}
C {ipin.sym} -240 200 0 0 {name=p4 lab=VBN}
C {ipin.sym} -240 -40 0 0 {name=p5 lab=VBNC}
C {opin.sym} 560 -40 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 40 -160 0 1 {name=M6
L=0.5
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 280 -160 0 0 {name=M7
L=0.5
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M5
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 40 0 0 {name=M8c
L=0.5
W=72
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M8
L=1
W=144
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 90 -80 0 0 {name=l1 sig_type=std_logic lab=G6}
C {lab_wire.sym} 300 100 0 0 {name=l2 sig_type=std_logic lab=NS}
C {lab_pin.sym} 220 40 0 0 {name=l3 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 160 0 0 {name=l4 sig_type=std_logic lab=VBN}
N -240 -240 -20 -240 {lab=AVDD}
N -20 -240 20 -240 {lab=AVDD}
N 20 -240 300 -240 {lab=AVDD}
N 300 -240 360 -240 {lab=AVDD}
N 20 -190 20 -240 {lab=AVDD}
N 20 -160 -20 -160 {lab=AVDD}
N -20 -160 -20 -240 {lab=AVDD}
N 300 -190 300 -240 {lab=AVDD}
N 300 -160 360 -160 {lab=AVDD}
N 360 -160 360 -240 {lab=AVDD}
N 60 -160 160 -160 {lab=G6}
N 160 -160 260 -160 {lab=G6}
N 160 -160 160 -80 {lab=G6}
N 20 -80 90 -80 {lab=G6}
N 90 -80 160 -80 {lab=G6}
N 20 -130 20 -80 {lab=G6}
N 20 -80 20 90 {lab=G6}
N -240 120 -20 120 {lab=N2}
N 300 -130 300 -40 {lab=OUT}
N 300 -40 300 10 {lab=OUT}
N 300 -40 560 -40 {lab=OUT}
N 300 70 300 100 {lab=NS}
N 300 100 300 130 {lab=NS}
N 260 40 220 40 {lab=VBNC}
N 260 160 220 160 {lab=VBN}
N 20 150 20 280 {lab=AVSS}
N 20 120 60 120 {lab=AVSS}
N 60 120 60 280 {lab=AVSS}
N 300 40 360 40 {lab=AVSS}
N 360 40 360 160 {lab=AVSS}
N 300 160 360 160 {lab=AVSS}
N 360 160 360 280 {lab=AVSS}
N 300 190 300 280 {lab=AVSS}
N -240 280 20 280 {lab=AVSS}
N 20 280 60 280 {lab=AVSS}
N 60 280 300 280 {lab=AVSS}
N 300 280 360 280 {lab=AVSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_stage2} -240 -420 0 0 0.8 0.8 {}
T {Stage 2: NMOS common source from N1, PMOS load on VBP; inverting, N2 drives stage 3 and Cm2.} -240 -340 0 0 0.3 0.3 {}
T {common source, current-source load} -120 -280 0 0 0.5 0.5 {}
T {M10: current-source load, 20 uA,
2 x the VBP diode MP1 at its L and current
density; its gate follows AVDD through VBP} 90 -140 0 0 0.3 0.3 {}
T {M9: common source, 20 uA: 4 x the mirror
diode M3 of stage 1 at the same L, so its Vgs
equals that diode's and the systematic
offset is near zero} 90 80 0 0 0.3 0.3 {}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -240 200 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -240 100 0 0 {name=p3 lab=N1}
C {ipin.sym} -240 -100 0 0 {name=p4 lab=VBP}
C {opin.sym} 300 0 0 0 {name=p5 lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M10
L=1
W=40
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M9
L=4
W=8
nf=2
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
N -240 -200 20 -200 {lab=AVDD}
N 20 -200 60 -200 {lab=AVDD}
N 20 -130 20 -200 {lab=AVDD}
N 20 -100 60 -100 {lab=AVDD}
N 60 -100 60 -200 {lab=AVDD}
N -240 -100 -20 -100 {lab=VBP}
N 20 -70 20 0 {lab=N2}
N 20 0 20 70 {lab=N2}
N 20 0 300 0 {lab=N2}
N -240 100 -20 100 {lab=N1}
N 20 130 20 200 {lab=AVSS}
N 20 100 60 100 {lab=AVSS}
N 60 100 60 200 {lab=AVSS}
N -240 200 20 200 {lab=AVSS}
N 20 200 60 200 {lab=AVSS}

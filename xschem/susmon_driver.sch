v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_driver} -240 -520 0 0 0.8 0.8 {}
T {Gate driver of one range switch: A in VCCD, Y rail to rail in AVDD.} -240 -440 0 0 0.3 0.3 {}
T {input stage} -140 -260 0 0 0.5 0.5 {}
T {output stage} 120 -260 0 0 0.5 0.5 {}
T {MP1: input pull-up, 0.42/1: with A at 1.62 V
under AVDD 1.98 V it passes 65 pA at ff 85 C
(0.29 uA at L 0.15).
MN1: input pull-down, 0.42/0.15, the smallest
gate; it overpowers MP1 at any AVDD.} -240 260 0 0 0.3 0.3 {}
T {MP2, MN2: output inverter, 1/0.5 and 0.5/0.5,
rail to rail in AVDD into the switch's gate.
L = 0.5 um: a 1/0.15 PMOS passes 57 nA off at
ff 85 C, at 0.5 um 4 pA.} 160 260 0 0 0.3 0.3 {}
C {iopin.sym} -240 -200 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -240 200 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -240 0 0 0 {name=p3 lab=A}
C {opin.sym} 320 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
L=1
W=0.42
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 160 -80 0 0 {name=MP2
L=0.5
W=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 160 80 0 0 {name=MN2
L=0.5
W=0.5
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
C {lab_wire.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=X}
N -240 -200 20 -200 {lab=AVDD}
N 20 -200 60 -200 {lab=AVDD}
N 60 -200 180 -200 {lab=AVDD}
N 180 -200 220 -200 {lab=AVDD}
N 20 -110 20 -200 {lab=AVDD}
N 20 -80 60 -80 {lab=AVDD}
N 60 -80 60 -200 {lab=AVDD}
N 180 -110 180 -200 {lab=AVDD}
N 180 -80 220 -80 {lab=AVDD}
N 220 -80 220 -200 {lab=AVDD}
N -240 0 -60 0 {lab=A}
N -60 0 -60 -80 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 0 -60 80 {lab=A}
N -60 80 -20 80 {lab=A}
N 20 -50 20 0 {lab=X}
N 20 0 20 50 {lab=X}
N 20 0 80 0 {lab=X}
N 80 0 100 0 {lab=X}
N 100 0 100 -80 {lab=X}
N 100 -80 140 -80 {lab=X}
N 100 0 100 80 {lab=X}
N 100 80 140 80 {lab=X}
N 180 -50 180 0 {lab=Y}
N 180 0 180 50 {lab=Y}
N 180 0 320 0 {lab=Y}
N 20 110 20 200 {lab=AVSS}
N 20 80 60 80 {lab=AVSS}
N 60 80 60 200 {lab=AVSS}
N 180 110 180 200 {lab=AVSS}
N 180 80 220 80 {lab=AVSS}
N 220 80 220 200 {lab=AVSS}
N -240 200 20 200 {lab=AVSS}
N 20 200 60 200 {lab=AVSS}
N 60 200 180 200 {lab=AVSS}
N 180 200 220 200 {lab=AVSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_ready} -280 -620 0 0 0.8 0.8 {}
T {Bias-ready detector: RDY high once the bias current runs.} -280 -540 0 0 0.3 0.3 {}
T {comparison} -200 -360 0 0 0.5 0.5 {}
T {pull-down} 120 170 0 0 0.5 0.5 {}
T {two inverters} 420 -360 0 0 0.5 0.5 {}
T {MPC: the copy, 2/1, a tenth of MP1 (20/1):
1.46 to 1.58 uA at a 10 uA bias.
MNH: the half copy, 1.2/1, 3/40 of MB1 (16/1):
0.36 to 0.57 of MPC's current.
C flips where MPC's excess equals MND's
current: at 1.6 to 5.5 uA of the 10 uA.} -280 600 0 0 0.3 0.3 {}
T {MPL: 0.5/20, gate on AVSS, 0.35 to 1.0 uA
into MNL (0.5/1); 20 um is the longest bin.
MND: 0.5/4, mirrored from MPL: long NMOS on
C itself lifted RDY in a ramp with no bias.
CC: MIM 5 x 5 um, holds C low while AVDD
rises, before MPL conducts.} 60 600 0 0 0.3 0.3 {}
T {MP3, MN3: 0.42/1, long: a small crowbar
current while C moves slowly.
MP4, MN4: 1/0.5, 0.5/0.5, RDY out; L 0.5 um,
as a 0.15 um PMOS leaks tens of nA hot.} 420 600 0 0 0.3 0.3 {}
C {iopin.sym} -280 -280 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -280 520 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -280 -100 0 0 {name=p3 lab=VBP}
C {ipin.sym} -280 100 0 0 {name=p4 lab=VBN}
C {opin.sym} 720 0 0 0 {name=p5 lab=RDY}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPC
L=1
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNH
L=1
W=1.2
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
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MPL
L=20
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} -100 420 0 0 {name=MNL
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MND
L=4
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
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=MN3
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -100 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=MN4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 60 0 0 {name=CC
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X
}
C {lab_wire.sym} 120 0 0 0 {name=l1 sig_type=std_logic lab=C}
C {lab_wire.sym} 480 0 0 0 {name=l2 sig_type=std_logic lab=X3}
C {lab_wire.sym} -80 360 0 0 {name=l3 sig_type=std_logic lab=G}
C {lab_pin.sym} 140 100 0 0 {name=l4 sig_type=std_logic lab=G}
C {lab_pin.sym} -80 240 0 0 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -40 300 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -160 300 0 0 {name=l7 sig_type=std_logic lab=AVSS}
N -280 -280 20 -280 {lab=AVDD}
N 20 -280 60 -280 {lab=AVDD}
N 60 -280 400 -280 {lab=AVDD}
N 400 -280 440 -280 {lab=AVDD}
N 440 -280 600 -280 {lab=AVDD}
N 600 -280 640 -280 {lab=AVDD}
N 20 -130 20 -280 {lab=AVDD}
N 20 -100 60 -100 {lab=AVDD}
N 60 -100 60 -280 {lab=AVDD}
N 400 -130 400 -280 {lab=AVDD}
N 400 -100 440 -100 {lab=AVDD}
N 440 -100 440 -280 {lab=AVDD}
N 600 -130 600 -280 {lab=AVDD}
N 600 -100 640 -100 {lab=AVDD}
N 640 -100 640 -280 {lab=AVDD}
N -80 270 -80 240 {lab=AVDD}
N -80 300 -40 300 {lab=AVDD}
N -280 -100 -20 -100 {lab=VBP}
N -280 100 -20 100 {lab=VBN}
N -160 300 -120 300 {lab=AVSS}
N -80 330 -80 360 {lab=G}
N -80 360 -80 390 {lab=G}
N -120 420 -140 420 {lab=G}
N -140 420 -140 360 {lab=G}
N -140 360 -80 360 {lab=G}
N 140 100 180 100 {lab=G}
N 20 -70 20 0 {lab=C}
N 20 0 20 70 {lab=C}
N 20 0 120 0 {lab=C}
N 120 0 120 30 {lab=C}
N 120 0 220 0 {lab=C}
N 220 0 220 70 {lab=C}
N 220 0 320 0 {lab=C}
N 320 0 320 -100 {lab=C}
N 320 -100 360 -100 {lab=C}
N 320 0 320 100 {lab=C}
N 320 100 360 100 {lab=C}
N 400 -70 400 0 {lab=X3}
N 400 0 400 70 {lab=X3}
N 400 0 480 0 {lab=X3}
N 480 0 520 0 {lab=X3}
N 520 0 520 -100 {lab=X3}
N 520 -100 560 -100 {lab=X3}
N 520 0 520 100 {lab=X3}
N 520 100 560 100 {lab=X3}
N 600 -70 600 0 {lab=RDY}
N 600 0 600 70 {lab=RDY}
N 600 0 720 0 {lab=RDY}
N -80 450 -80 520 {lab=AVSS}
N -80 420 -40 420 {lab=AVSS}
N -40 420 -40 520 {lab=AVSS}
N 20 130 20 520 {lab=AVSS}
N 20 100 60 100 {lab=AVSS}
N 60 100 60 520 {lab=AVSS}
N 120 90 120 520 {lab=AVSS}
N 220 130 220 520 {lab=AVSS}
N 220 100 260 100 {lab=AVSS}
N 260 100 260 520 {lab=AVSS}
N 400 130 400 520 {lab=AVSS}
N 400 100 440 100 {lab=AVSS}
N 440 100 440 520 {lab=AVSS}
N 600 130 600 520 {lab=AVSS}
N 600 100 640 100 {lab=AVSS}
N 640 100 640 520 {lab=AVSS}
N -280 520 -80 520 {lab=AVSS}
N -80 520 -40 520 {lab=AVSS}
N -40 520 20 520 {lab=AVSS}
N 20 520 60 520 {lab=AVSS}
N 60 520 120 520 {lab=AVSS}
N 120 520 220 520 {lab=AVSS}
N 220 520 260 520 {lab=AVSS}
N 260 520 400 520 {lab=AVSS}
N 400 520 440 520 {lab=AVSS}
N 440 520 600 520 {lab=AVSS}
N 600 520 640 520 {lab=AVSS}

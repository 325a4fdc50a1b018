v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_ready} -280 -620 0 0 0.8 0.8 {}
T {Bias-ready detector of Susmon (Susmon architecture, section 11), in the AVDD domain beside susmon_bias.
At the comparing node C a copy of the bias current, sourced by MPC from VBP, meets about half of it, sunk by
MNH from VBN, and a small always-on pull-down MND, mirrored from the long PMOS MPL. With no bias (VBP near
AVDD, VBN near AVSS) MND holds C low; once the bias runs, the copy's excess over the half copy lifts C to
AVDD. Two inverters square the edge: RDY is high once the bias runs, low without it and while AVDD is off.} -280 -540 0 0 0.3 0.3 {}
T {comparison} -200 -360 0 0 0.5 0.5 {}
T {pull-down} 120 170 0 0 0.5 0.5 {}
T {two inverters} 420 -360 0 0 0.5 0.5 {}
T {MPC: the copy, W/L 2/1: 1/10 of the VBP
diode MP1 of susmon_bias (20/1) by width, at
its L; the narrow device carries 1.46 to
1.58 uA at a 10 uA bias (run with the bias
leaf, drain at AVDD/2, every corner).
MNH: the half copy, W/L 1.2/1: 3/40 of the
reference MB1 (16/1) at its L, sized to half
of MPC's measured current at tt: 0.56 to
0.88 uA there, 0.36 to 0.57 of MPC's.
Switching point: C flips where MPC's excess
over MNH, 0.065 to 0.10 of the bias current,
equals MND's current: at 1.6 to 5.5 uA of
the 10 uA (ready bench, four corners, AVDD
1.62 and 1.98 V), lowest at ss -40 C and
1.62 V, highest at ff 85 C and 1.98 V, as
MND's current follows AVDD.} -280 600 0 0 0.3 0.3 {}
T {MPL: W/L 0.5/20, gate on AVSS: 0.35 to
1.0 uA into the diode MNL (0.5/1), the
detector's whole current with no bias.
MND: 0.5/4, sinks 0.16 to 0.36 uA from C
at AVDD/2 (run with the bias leaf).
L = 20 um is the longest the kit's bins
cover; W = 0.5 um: at 0.42 um and L = 20 um
the kit's model stops the ss run (negative
Pclm). The pull-down is mirrored from a long
PMOS, not drawn as long NMOS on C: a stack
of eight NMOS 0.5/20 with gates on AVDD
(the same current) took its channel charge
from C while AVDD rose, and RDY went high
in a 1 us ramp with no bias (Susmon design
failures, F15).
CC: MIM 5 x 5 um from C to AVSS, which holds
C low while AVDD rises, before MPL conducts:
without it RDY reached 1.3 V in that ramp
(tt, ff 85 C); with it at most 0.23 V.} 60 600 0 0 0.3 0.3 {}
T {MP3, MN3: W/L 0.42/1, long so that the
crowbar current stays small while C moves
slowly through the threshold.
MP4, MN4: W/L 1/0.5 and 0.5/0.5, RDY into
the controller's synchroniser (a standard
cell on VCCD). L = 0.5 um: a PMOS at
0.15 um leaks tens of nA at ff 85 C.
Static current from AVDD: 0.35 to 1.0 uA
with no bias, 1.1 to 2.3 uA with it.} 420 600 0 0 0.3 0.3 {}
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

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_bias} -300 -700 0 0 0.8 0.8 {}
T {Bias from 10 uA into IBIAS: self-biased cascode reference, VBN and VBNC filtered, VBP from a cascoded copy.} -300 -620 0 0 0.3 0.3 {}
T {reference branch} -260 -320 0 0 0.5 0.5 {}
T {cascoded copy, VBP diode} 240 -460 0 0 0.5 0.5 {}
T {gate filters} 620 -230 0 0 0.5 0.5 {}
T {res_high_po: no m= (an instance m replaces the kit's inner m=0.5)} -300 -580 0 0 0.3 0.3 {}
T {RC: self-biased low-voltage cascode. The 10 uA
through RC holds the cascode gate (IBIAS, which is
VBNC before its filter) above VBN, so that MB1 and
its copies MB3 and M8 (stage 3) sit a safe margin
above saturation with OUT at 0.35 V while the
cascode M8c keeps its own. The branch conducts as
soon as IBIAS rises, with no loop through the
branches it feeds.
MB1c: cascode of the reference; the unit of stage
3's cascode M8c (same W/L), so VBNC sets both at
the same Vds.
MB1: the 10 uA reference unit; wide for a low
saturation voltage, so that it and its copies stay
saturated with OUT at 0.35 V.} -300 380 0 0 0.3 0.3 {}
T {MB3c over MB3: a cascoded 1:1 copy of the
reference (the same two units) that feeds the VBP
diode, so the PMOS currents do not move with the
diode's drain voltage.
MP1: VBP diode at 10 uA; the same L and current
density as the tail MT and the stage-2 load M10,
which copy it.
CDPa, CDPb: two equal units from VBP to AVDD,
so the PMOS gates follow AVDD (supply rejection).
Their sum sets how closely VBP tracks AVDD above
the diode's corner against VBP's capacitance to
the drains of MT, M10 and MB3c: a VBP that lags
AVDD modulates the stage-2 load into N2.} 150 380 0 0 0.3 0.3 {}
T {RB with CDN: filter from NG to VBN, so the
sinks' gates stay quiet while AVDD moves.
RBC with CDC: the same filter from IBIAS to
VBNC, for the cascode gates.
RB equals RBC and CDN equals CDC: both gates
see the same filter.} 600 380 0 0 0.3 0.3 {}
C {iopin.sym} -300 -380 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -300 320 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 960 -250 0 0 {name=p4 lab=VBP}
C {opin.sym} 960 160 0 0 {name=p5 lab=VBN}
C {opin.sym} 960 -80 0 0 {name=p6 lab=VBNC}
C {sky130_fd_pr/res_high_po.sym} 20 -160 2 1 {name=RC
W=0.69
L=50
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1c
L=0.5
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 40 120 0 1 {name=MB1
L=1
W=16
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP1
L=1
W=20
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -310 2 0 {name=CDPa
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -310 2 0 {name=CDPb
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB3c
L=0.5
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MB3
L=1
W=16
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
C {sky130_fd_pr/res_high_po.sym} 660 -130 2 1 {name=RBC
W=0.69
L=21
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -50 0 0 {name=CDC
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 660 110 2 1 {name=RB
W=0.69
L=21
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 190 0 0 {name=CDN
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X
}
C {lab_wire.sym} 160 -80 0 0 {name=l1 sig_type=std_logic lab=NG}
C {lab_wire.sym} 20 60 0 0 {name=l2 sig_type=std_logic lab=NB1}
C {lab_wire.sym} 420 60 0 0 {name=l3 sig_type=std_logic lab=NB3}
C {lab_pin.sym} -20 -160 0 0 {name=l4 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 0 0 1 {name=l5 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 480 0 0 1 {name=l6 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 340 120 0 0 {name=l7 sig_type=std_logic lab=VBN}
N -300 -380 420 -380 {lab=AVDD}
N 420 -380 460 -380 {lab=AVDD}
N 460 -380 600 -380 {lab=AVDD}
N 420 -330 420 -380 {lab=AVDD}
N 420 -300 460 -300 {lab=AVDD}
N 460 -300 460 -380 {lab=AVDD}
N 600 -340 600 -380 {lab=AVDD}
N 600 -380 720 -380 {lab=AVDD}
N 720 -340 720 -380 {lab=AVDD}
N -300 -220 -60 -220 {lab=IBIAS}
N -60 -220 20 -220 {lab=IBIAS}
N 20 -220 340 -220 {lab=IBIAS}
N 20 -220 20 -190 {lab=IBIAS}
N -60 -220 -60 0 {lab=IBIAS}
N -60 0 -20 0 {lab=IBIAS}
N 340 -220 340 0 {lab=IBIAS}
N 340 0 380 0 {lab=IBIAS}
N 0 -160 -20 -160 {lab=AVSS}
N 20 -130 20 -80 {lab=NG}
N 20 -80 20 -30 {lab=NG}
N 20 -80 160 -80 {lab=NG}
N 160 -80 160 120 {lab=NG}
N 160 120 60 120 {lab=NG}
N 20 0 80 0 {lab=AVSS}
N 20 30 20 60 {lab=NB1}
N 20 60 20 90 {lab=NB1}
N 20 120 -20 120 {lab=AVSS}
N -20 120 -20 320 {lab=AVSS}
N 20 150 20 320 {lab=AVSS}
N 380 -300 360 -300 {lab=VBP}
N 360 -300 360 -250 {lab=VBP}
N 360 -250 420 -250 {lab=VBP}
N 420 -270 420 -250 {lab=VBP}
N 420 -250 420 -30 {lab=VBP}
N 420 -250 600 -250 {lab=VBP}
N 600 -280 600 -250 {lab=VBP}
N 600 -250 720 -250 {lab=VBP}
N 720 -250 960 -250 {lab=VBP}
N 720 -280 720 -250 {lab=VBP}
N 420 0 480 0 {lab=AVSS}
N 420 30 420 60 {lab=NB3}
N 420 60 420 90 {lab=NB3}
N 380 120 340 120 {lab=VBN}
N 420 150 420 320 {lab=AVSS}
N 420 120 460 120 {lab=AVSS}
N 460 120 460 320 {lab=AVSS}
N -300 320 -20 320 {lab=AVSS}
N -20 320 20 320 {lab=AVSS}
N 20 320 420 320 {lab=AVSS}
N 420 320 460 320 {lab=AVSS}
C {lab_pin.sym} 600 -180 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 840 -20 0 1 {name=l9 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 600 60 0 0 {name=l10 sig_type=std_logic lab=NG}
C {lab_pin.sym} 840 220 0 1 {name=l11 sig_type=std_logic lab=AVSS}
N 600 -180 660 -180 {lab=IBIAS}
N 660 -180 660 -160 {lab=IBIAS}
N 660 -100 660 -80 {lab=VBNC}
N 660 -80 800 -80 {lab=VBNC}
N 800 -80 960 -80 {lab=VBNC}
N 640 -130 620 -130 {lab=AVSS}
N 620 -130 620 -20 {lab=AVSS}
N 620 -20 800 -20 {lab=AVSS}
N 800 -20 840 -20 {lab=AVSS}
N 600 60 660 60 {lab=NG}
N 660 60 660 80 {lab=NG}
N 660 140 660 160 {lab=VBN}
N 660 160 800 160 {lab=VBN}
N 800 160 960 160 {lab=VBN}
N 640 110 620 110 {lab=AVSS}
N 620 110 620 220 {lab=AVSS}
N 620 220 800 220 {lab=AVSS}
N 800 220 840 220 {lab=AVSS}

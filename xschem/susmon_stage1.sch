v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_stage1} -240 -480 0 0 0.8 0.8 {}
T {Stage 1: PMOS pair (n-wells on TAIL), PMOS tail, NMOS mirror load; N1 rises with INP.} -240 -400 0 0 0.3 0.3 {}
T {tail} 110 -320 0 0 0.5 0.5 {}
T {input pair} -200 -90 0 0 0.5 0.5 {}
T {mirror load} -200 100 0 0 0.5 0.5 {}
T {MT: tail, 10 uA, a 1:1 copy of the VBP diode
MP1 (same W, L and nf); one device with no
cascode, to leave the pair its headroom
at the top of the input range} 580 -230 0 0 0.3 0.3 {}
T {M1, M2: input pair, 5 uA a side. W/L 200/1
puts it in weak inversion, for the most gm
per uA and the least Vsg; W x L = 200 um2
a side for offset and flicker noise. Each
n-well on TAIL. One common-centroid array
in layout.} 580 -60 0 0 0.3 0.3 {}
T {M3: mirror diode. W/L 2/4 keeps its gm well
under the pair's (its noise reaches the input
through gm3/gm1) and its area large for
flicker noise and matching.
M4: mirror output, equal to M3.} 580 130 0 0 0.3 0.3 {}
C {iopin.sym} -240 -240 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -240 240 0 1 {name=p2 lab=AVSS}
C {ipin.sym} -240 0 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 60 0 0 {name=p4 lab=INN}
C {ipin.sym} -240 -160 0 0 {name=p5 lab=VBP}
C {opin.sym} 520 80 0 0 {name=p6 lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 140 -160 0 0 {name=MT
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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=1
W=200
nf=20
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
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 1 {name=M2
L=1
W=200
nf=20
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
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 1 {name=M3
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=M4
L=4
W=2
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
C {lab_wire.sym} 160 -70 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 90 100 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} 380 0 0 1 {name=l3 sig_type=std_logic lab=INN}
N -240 -240 160 -240 {lab=AVDD}
N 160 -240 200 -240 {lab=AVDD}
N 160 -190 160 -240 {lab=AVDD}
N 160 -160 200 -160 {lab=AVDD}
N 200 -160 200 -240 {lab=AVDD}
N -240 -160 120 -160 {lab=VBP}
N 160 -130 160 -70 {lab=TAIL}
N 160 -70 160 -30 {lab=TAIL}
N 20 -30 160 -30 {lab=TAIL}
N 160 -30 300 -30 {lab=TAIL}
N 20 0 160 0 {lab=TAIL}
N 160 0 300 0 {lab=TAIL}
N 160 0 160 -30 {lab=TAIL}
N -240 0 -20 0 {lab=INP}
N 340 0 380 0 {lab=INN}
N 20 30 20 100 {lab=D1}
N 20 100 20 130 {lab=D1}
N 20 100 90 100 {lab=D1}
N 90 100 160 100 {lab=D1}
N 160 100 160 160 {lab=D1}
N 60 160 160 160 {lab=D1}
N 160 160 260 160 {lab=D1}
N 300 30 300 80 {lab=N1}
N 300 80 300 130 {lab=N1}
N 300 80 520 80 {lab=N1}
N 20 160 -20 160 {lab=AVSS}
N -20 160 -20 240 {lab=AVSS}
N 300 160 340 160 {lab=AVSS}
N 340 160 340 240 {lab=AVSS}
N 20 190 20 240 {lab=AVSS}
N 300 190 300 240 {lab=AVSS}
N -240 240 -20 240 {lab=AVSS}
N -20 240 20 240 {lab=AVSS}
N 20 240 300 240 {lab=AVSS}
N 300 240 340 240 {lab=AVSS}

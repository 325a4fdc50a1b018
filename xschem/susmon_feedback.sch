v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_feedback} -200 -1300 0 0 0.8 0.8 {}
T {Two-range feedback network, Kelvin-switched at the input.} -200 -1220 0 0 0.3 0.3 {}
T {Switches: NMOS, sources near REF = 0.35 V, gates from AVDD through susmon_driver} -200 -860 0 0 0.5 0.5 {}
T {MF1, MF2: force switches, W/L 6/0.15 (two fingers): Ron about 180 Ohm at tt, 340 Ohm at ss 85 C
(one-device runs), under 500 Ohm: with 2 pF at IN a pole above 90 MHz. Minimum L: every fF at IN adds noise.
MS1, MS2: sense switches, W/L 2/0.15: Ron about 570 Ohm at tt, 730 Ohm at ss -40 C (budget 1 kOhm): with
stage 1's 0.7 pF a pole above 200 MHz. Off, gate at 0 V and source at 0.35 V or more, a switch leaks pA.} -200 -820 0 0 0.3 0.3 {}
T {Rf2: forty units in series, R2U1 (on X2) to R2U40 (on FB), a dummy strip at each end} 0 300 0 0 0.5 0.5 {}
T {R2U1..R2U40: Rf2 = 100 kOhm at tt 27 C, five times Rf1 in the same unit, W 2.85 um L 20.69 um: the ratio
holds over process and temperature by construction. RD3, RD4: dummy strips at its ends.} 0 340 0 0 0.3 0.3 {}
T {Cf2: seven units in parallel} 0 560 0 0 0.5 0.5 {}
T {C2U1..C2U7: Cf2 = 2.1 pF, seven of Cf1's 0.300 pF units, top plate c0 on X2; more than Cf1 scaled by
the ratio, as the input's 2.4 pF stays while Rf is five times larger (1.5 pF: 56 deg at ff_hot, 8% overshoot).} 0 600 0 0 0.3 0.3 {}
T {Cf1: eleven units in parallel} 300 -380 0 0 0.5 0.5 {}
T {Rf1: eight units in series, folded, a dummy at each end} 160 160 0 0 0.5 0.5 {}
T {CF1..CF11: Cf1 = 3.3 pF. Unit 9.85 x 14.85 um: the kit adds 0.15 um to each side, so a unit is 10 x 15 um,
0.300 pF at tt, and Cf moves in 0.3 pF steps by the count alone. Top plate c0 on X1, metal3 bottom plate c1
on FB, so the plate's stray capacitance to the substrate loads the driven output, not the summing node.} 300 -340 0 0 0.3 0.3 {}
T {RF1..RF8: Rf1 = 20.0 kOhm at tt 27 C, heads included: eight equal units match and fold, both ends on one
side; W 2.85 um, a kit width, wide against the poly CD spread and for low mismatch and 1/f noise.
RD1, RD2: dummy strips, every terminal on AVSS: the end units see inner neighbours in etch.
Every res_high_po keeps its own format without m=: an instance m replaces the model's m=0.5 of its
substrate capacitors.} 160 220 0 0 0.3 0.3 {}
C {lab_pin.sym} -200 -260 0 0 {name=l18 sig_type=std_logic lab=X1}
C {iopin.sym} 2040 -160 0 0 {name=p2 lab=FB}
C {sky130_fd_pr/res_high_po.sym} 180 0 0 0 {name=RF8
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 360 0 2 1 {name=RF7
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=RF6
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 720 0 2 1 {name=RF5
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RF4
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 1080 0 2 1 {name=RF3
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=RF2
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 1440 0 2 1 {name=RF1
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/res_high_po.sym} 1620 0 0 0 {name=RD2
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -210 0 0 {name=CF1
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -210 0 0 {name=CF2
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -210 0 0 {name=CF3
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -210 0 0 {name=CF4
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -210 0 0 {name=CF5
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -210 0 0 {name=CF6
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -210 0 0 {name=CF7
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -210 0 0 {name=CF8
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 -210 0 0 {name=CF9
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -210 0 0 {name=CF10
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -210 0 0 {name=CF11
model=cap_mim_m3_1
W=9.85
L=14.85
MF=1
spiceprefix=X
}
C {lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 320 0 0 0 {name=l2 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 500 0 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 680 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 860 0 0 0 {name=l5 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1040 0 0 0 {name=l6 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1220 0 0 0 {name=l7 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1400 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
C {lab_wire.sym} 270 60 0 0 {name=l9 sig_type=std_logic lab=rf7}
C {lab_wire.sym} 450 -60 0 0 {name=l10 sig_type=std_logic lab=rf6}
C {lab_wire.sym} 630 60 0 0 {name=l11 sig_type=std_logic lab=rf5}
C {lab_wire.sym} 810 -60 0 0 {name=l12 sig_type=std_logic lab=rf4}
C {lab_wire.sym} 990 60 0 0 {name=l13 sig_type=std_logic lab=rf3}
C {lab_wire.sym} 1170 -60 0 0 {name=l14 sig_type=std_logic lab=rf2}
C {lab_wire.sym} 1350 60 0 0 {name=l15 sig_type=std_logic lab=rf1}
C {lab_pin.sym} -40 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=AVSS}
N 160 0 140 0 {lab=AVSS}
N 340 0 320 0 {lab=AVSS}
N 520 0 500 0 {lab=AVSS}
N 700 0 680 0 {lab=AVSS}
N 880 0 860 0 {lab=AVSS}
N 1060 0 1040 0 {lab=AVSS}
N 1240 0 1220 0 {lab=AVSS}
N 1420 0 1400 0 {lab=AVSS}
N 180 30 180 60 {lab=rf7}
N 180 60 270 60 {lab=rf7}
N 270 60 360 60 {lab=rf7}
N 360 60 360 30 {lab=rf7}
N 360 -30 360 -60 {lab=rf6}
N 360 -60 450 -60 {lab=rf6}
N 450 -60 540 -60 {lab=rf6}
N 540 -60 540 -30 {lab=rf6}
N 540 30 540 60 {lab=rf5}
N 540 60 630 60 {lab=rf5}
N 630 60 720 60 {lab=rf5}
N 720 60 720 30 {lab=rf5}
N 720 -30 720 -60 {lab=rf4}
N 720 -60 810 -60 {lab=rf4}
N 810 -60 900 -60 {lab=rf4}
N 900 -60 900 -30 {lab=rf4}
N 900 30 900 60 {lab=rf3}
N 900 60 990 60 {lab=rf3}
N 990 60 1080 60 {lab=rf3}
N 1080 60 1080 30 {lab=rf3}
N 1080 -30 1080 -60 {lab=rf2}
N 1080 -60 1170 -60 {lab=rf2}
N 1170 -60 1260 -60 {lab=rf2}
N 1260 -60 1260 -30 {lab=rf2}
N 1260 30 1260 60 {lab=rf1}
N 1260 60 1350 60 {lab=rf1}
N 1350 60 1440 60 {lab=rf1}
N 1440 60 1440 30 {lab=rf1}
N -20 0 -40 0 {lab=AVSS}
N 0 -30 0 -50 {lab=AVSS}
N 0 -50 -40 -50 {lab=AVSS}
N -40 -50 -40 0 {lab=AVSS}
N -40 0 -40 50 {lab=AVSS}
N -40 50 0 50 {lab=AVSS}
N 0 50 0 30 {lab=AVSS}
N 1600 0 1580 0 {lab=AVSS}
N 1620 -30 1620 -50 {lab=AVSS}
N 1620 -50 1580 -50 {lab=AVSS}
N 1580 -50 1580 0 {lab=AVSS}
N 1580 0 1580 50 {lab=AVSS}
N 1580 50 1620 50 {lab=AVSS}
N 1620 50 1620 30 {lab=AVSS}
N -200 100 -40 100 {lab=AVSS}
N -40 100 -40 50 {lab=AVSS}
N 180 -30 180 -260 {lab=X1}
N -200 -260 180 -260 {lab=X1}
N 180 -260 260 -260 {lab=X1}
N 260 -260 420 -260 {lab=X1}
N 420 -260 580 -260 {lab=X1}
N 580 -260 740 -260 {lab=X1}
N 740 -260 900 -260 {lab=X1}
N 900 -260 1060 -260 {lab=X1}
N 1060 -260 1220 -260 {lab=X1}
N 1220 -260 1380 -260 {lab=X1}
N 1380 -260 1540 -260 {lab=X1}
N 1540 -260 1700 -260 {lab=X1}
N 1700 -260 1860 -260 {lab=X1}
N 260 -160 420 -160 {lab=FB}
N 420 -160 580 -160 {lab=FB}
N 580 -160 740 -160 {lab=FB}
N 740 -160 900 -160 {lab=FB}
N 900 -160 1060 -160 {lab=FB}
N 1060 -160 1220 -160 {lab=FB}
N 1220 -160 1380 -160 {lab=FB}
N 1380 -160 1440 -160 {lab=FB}
N 1440 -160 1540 -160 {lab=FB}
N 1540 -160 1700 -160 {lab=FB}
N 1700 -160 1860 -160 {lab=FB}
N 1860 -160 2040 -160 {lab=FB}
N 1440 -30 1440 -160 {lab=FB}
N 260 -240 260 -260 {lab=X1}
N 260 -180 260 -160 {lab=FB}
N 420 -240 420 -260 {lab=X1}
N 420 -180 420 -160 {lab=FB}
N 580 -240 580 -260 {lab=X1}
N 580 -180 580 -160 {lab=FB}
N 740 -240 740 -260 {lab=X1}
N 740 -180 740 -160 {lab=FB}
N 900 -240 900 -260 {lab=X1}
N 900 -180 900 -160 {lab=FB}
N 1060 -240 1060 -260 {lab=X1}
N 1060 -180 1060 -160 {lab=FB}
N 1220 -240 1220 -260 {lab=X1}
N 1220 -180 1220 -160 {lab=FB}
N 1380 -240 1380 -260 {lab=X1}
N 1380 -180 1380 -160 {lab=FB}
N 1540 -240 1540 -260 {lab=X1}
N 1540 -180 1540 -160 {lab=FB}
N 1700 -240 1700 -260 {lab=X1}
N 1700 -180 1700 -160 {lab=FB}
N 1860 -240 1860 -260 {lab=X1}
N 1860 -180 1860 -160 {lab=FB}
C {iopin.sym} 100 -400 0 1 {name=p4 lab=IN}
C {iopin.sym} 100 -360 0 1 {name=p5 lab=INA}
C {iopin.sym} -200 100 0 1 {name=p3 lab=AVSS}
C {ipin.sym} 140 -480 0 0 {name=p6 lab=G1F}
C {ipin.sym} 440 -480 0 0 {name=p7 lab=G1S}
C {ipin.sym} 740 -480 0 0 {name=p8 lab=G2F}
C {ipin.sym} 1040 -480 0 0 {name=p9 lab=G2S}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=MF1
L=0.15
W=6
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
C {lab_pin.sym} 260 -480 0 1 {name=l20 sig_type=std_logic lab=AVSS}
N 220 -480 260 -480 {lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MS1
L=0.15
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
C {lab_pin.sym} 560 -480 0 1 {name=l21 sig_type=std_logic lab=AVSS}
N 520 -480 560 -480 {lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -480 0 0 {name=MF2
L=0.15
W=6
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
C {lab_pin.sym} 860 -480 0 1 {name=l22 sig_type=std_logic lab=AVSS}
N 820 -480 860 -480 {lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -480 0 0 {name=MS2
L=0.15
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
C {lab_pin.sym} 1160 -480 0 1 {name=l23 sig_type=std_logic lab=AVSS}
N 1120 -480 1160 -480 {lab=AVSS}
N 220 -510 220 -560 {lab=X1}
N 220 -560 520 -560 {lab=X1}
N 520 -560 520 -510 {lab=X1}
C {lab_wire.sym} 370 -560 0 0 {name=l24 sig_type=std_logic lab=X1}
N 820 -510 820 -560 {lab=X2}
N 820 -560 1120 -560 {lab=X2}
N 1120 -560 1120 -510 {lab=X2}
C {lab_wire.sym} 970 -560 0 0 {name=l25 sig_type=std_logic lab=X2}
N 220 -450 220 -400 {lab=IN}
N 100 -400 220 -400 {lab=IN}
N 220 -400 820 -400 {lab=IN}
N 820 -400 820 -450 {lab=IN}
N 520 -450 520 -360 {lab=INA}
N 100 -360 520 -360 {lab=INA}
N 520 -360 1120 -360 {lab=INA}
N 1120 -360 1120 -450 {lab=INA}
N 180 -480 140 -480 {lab=G1F}
N 480 -480 440 -480 {lab=G1S}
N 780 -480 740 -480 {lab=G2F}
N 1080 -480 1040 -480 {lab=G2S}
C {sky130_fd_pr/res_high_po.sym} 200 450 0 0 {name=R2U1
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 160 450 0 0 {name=l100 sig_type=std_logic lab=AVSS}
N 180 450 160 450 {lab=AVSS}
N 200 420 200 400 {lab=r2_1}
N 200 400 300 400 {lab=r2_1}
N 300 400 300 420 {lab=r2_1}
C {sky130_fd_pr/res_high_po.sym} 300 450 2 1 {name=R2U2
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 260 450 0 0 {name=l101 sig_type=std_logic lab=AVSS}
N 280 450 260 450 {lab=AVSS}
N 300 480 300 500 {lab=r2_2}
N 300 500 400 500 {lab=r2_2}
N 400 500 400 480 {lab=r2_2}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=R2U3
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 360 450 0 0 {name=l102 sig_type=std_logic lab=AVSS}
N 380 450 360 450 {lab=AVSS}
N 400 420 400 400 {lab=r2_3}
N 400 400 500 400 {lab=r2_3}
N 500 400 500 420 {lab=r2_3}
C {sky130_fd_pr/res_high_po.sym} 500 450 2 1 {name=R2U4
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 460 450 0 0 {name=l103 sig_type=std_logic lab=AVSS}
N 480 450 460 450 {lab=AVSS}
N 500 480 500 500 {lab=r2_4}
N 500 500 600 500 {lab=r2_4}
N 600 500 600 480 {lab=r2_4}
C {sky130_fd_pr/res_high_po.sym} 600 450 0 0 {name=R2U5
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 560 450 0 0 {name=l104 sig_type=std_logic lab=AVSS}
N 580 450 560 450 {lab=AVSS}
N 600 420 600 400 {lab=r2_5}
N 600 400 700 400 {lab=r2_5}
N 700 400 700 420 {lab=r2_5}
C {sky130_fd_pr/res_high_po.sym} 700 450 2 1 {name=R2U6
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 660 450 0 0 {name=l105 sig_type=std_logic lab=AVSS}
N 680 450 660 450 {lab=AVSS}
N 700 480 700 500 {lab=r2_6}
N 700 500 800 500 {lab=r2_6}
N 800 500 800 480 {lab=r2_6}
C {sky130_fd_pr/res_high_po.sym} 800 450 0 0 {name=R2U7
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 760 450 0 0 {name=l106 sig_type=std_logic lab=AVSS}
N 780 450 760 450 {lab=AVSS}
N 800 420 800 400 {lab=r2_7}
N 800 400 900 400 {lab=r2_7}
N 900 400 900 420 {lab=r2_7}
C {sky130_fd_pr/res_high_po.sym} 900 450 2 1 {name=R2U8
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 860 450 0 0 {name=l107 sig_type=std_logic lab=AVSS}
N 880 450 860 450 {lab=AVSS}
N 900 480 900 500 {lab=r2_8}
N 900 500 1000 500 {lab=r2_8}
N 1000 500 1000 480 {lab=r2_8}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=R2U9
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 960 450 0 0 {name=l108 sig_type=std_logic lab=AVSS}
N 980 450 960 450 {lab=AVSS}
N 1000 420 1000 400 {lab=r2_9}
N 1000 400 1100 400 {lab=r2_9}
N 1100 400 1100 420 {lab=r2_9}
C {sky130_fd_pr/res_high_po.sym} 1100 450 2 1 {name=R2U10
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1060 450 0 0 {name=l109 sig_type=std_logic lab=AVSS}
N 1080 450 1060 450 {lab=AVSS}
N 1100 480 1100 500 {lab=r2_10}
N 1100 500 1200 500 {lab=r2_10}
N 1200 500 1200 480 {lab=r2_10}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=R2U11
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1160 450 0 0 {name=l110 sig_type=std_logic lab=AVSS}
N 1180 450 1160 450 {lab=AVSS}
N 1200 420 1200 400 {lab=r2_11}
N 1200 400 1300 400 {lab=r2_11}
N 1300 400 1300 420 {lab=r2_11}
C {sky130_fd_pr/res_high_po.sym} 1300 450 2 1 {name=R2U12
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1260 450 0 0 {name=l111 sig_type=std_logic lab=AVSS}
N 1280 450 1260 450 {lab=AVSS}
N 1300 480 1300 500 {lab=r2_12}
N 1300 500 1400 500 {lab=r2_12}
N 1400 500 1400 480 {lab=r2_12}
C {sky130_fd_pr/res_high_po.sym} 1400 450 0 0 {name=R2U13
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1360 450 0 0 {name=l112 sig_type=std_logic lab=AVSS}
N 1380 450 1360 450 {lab=AVSS}
N 1400 420 1400 400 {lab=r2_13}
N 1400 400 1500 400 {lab=r2_13}
N 1500 400 1500 420 {lab=r2_13}
C {sky130_fd_pr/res_high_po.sym} 1500 450 2 1 {name=R2U14
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1460 450 0 0 {name=l113 sig_type=std_logic lab=AVSS}
N 1480 450 1460 450 {lab=AVSS}
N 1500 480 1500 500 {lab=r2_14}
N 1500 500 1600 500 {lab=r2_14}
N 1600 500 1600 480 {lab=r2_14}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=R2U15
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1560 450 0 0 {name=l114 sig_type=std_logic lab=AVSS}
N 1580 450 1560 450 {lab=AVSS}
N 1600 420 1600 400 {lab=r2_15}
N 1600 400 1700 400 {lab=r2_15}
N 1700 400 1700 420 {lab=r2_15}
C {sky130_fd_pr/res_high_po.sym} 1700 450 2 1 {name=R2U16
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1660 450 0 0 {name=l115 sig_type=std_logic lab=AVSS}
N 1680 450 1660 450 {lab=AVSS}
N 1700 480 1700 500 {lab=r2_16}
N 1700 500 1800 500 {lab=r2_16}
N 1800 500 1800 480 {lab=r2_16}
C {sky130_fd_pr/res_high_po.sym} 1800 450 0 0 {name=R2U17
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1760 450 0 0 {name=l116 sig_type=std_logic lab=AVSS}
N 1780 450 1760 450 {lab=AVSS}
N 1800 420 1800 400 {lab=r2_17}
N 1800 400 1900 400 {lab=r2_17}
N 1900 400 1900 420 {lab=r2_17}
C {sky130_fd_pr/res_high_po.sym} 1900 450 2 1 {name=R2U18
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1860 450 0 0 {name=l117 sig_type=std_logic lab=AVSS}
N 1880 450 1860 450 {lab=AVSS}
N 1900 480 1900 500 {lab=r2_18}
N 1900 500 2000 500 {lab=r2_18}
N 2000 500 2000 480 {lab=r2_18}
C {sky130_fd_pr/res_high_po.sym} 2000 450 0 0 {name=R2U19
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 1960 450 0 0 {name=l118 sig_type=std_logic lab=AVSS}
N 1980 450 1960 450 {lab=AVSS}
N 2000 420 2000 400 {lab=r2_19}
N 2000 400 2100 400 {lab=r2_19}
N 2100 400 2100 420 {lab=r2_19}
C {sky130_fd_pr/res_high_po.sym} 2100 450 2 1 {name=R2U20
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2060 450 0 0 {name=l119 sig_type=std_logic lab=AVSS}
N 2080 450 2060 450 {lab=AVSS}
N 2100 480 2100 500 {lab=r2_20}
N 2100 500 2200 500 {lab=r2_20}
N 2200 500 2200 480 {lab=r2_20}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=R2U21
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2160 450 0 0 {name=l120 sig_type=std_logic lab=AVSS}
N 2180 450 2160 450 {lab=AVSS}
N 2200 420 2200 400 {lab=r2_21}
N 2200 400 2300 400 {lab=r2_21}
N 2300 400 2300 420 {lab=r2_21}
C {sky130_fd_pr/res_high_po.sym} 2300 450 2 1 {name=R2U22
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2260 450 0 0 {name=l121 sig_type=std_logic lab=AVSS}
N 2280 450 2260 450 {lab=AVSS}
N 2300 480 2300 500 {lab=r2_22}
N 2300 500 2400 500 {lab=r2_22}
N 2400 500 2400 480 {lab=r2_22}
C {sky130_fd_pr/res_high_po.sym} 2400 450 0 0 {name=R2U23
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2360 450 0 0 {name=l122 sig_type=std_logic lab=AVSS}
N 2380 450 2360 450 {lab=AVSS}
N 2400 420 2400 400 {lab=r2_23}
N 2400 400 2500 400 {lab=r2_23}
N 2500 400 2500 420 {lab=r2_23}
C {sky130_fd_pr/res_high_po.sym} 2500 450 2 1 {name=R2U24
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2460 450 0 0 {name=l123 sig_type=std_logic lab=AVSS}
N 2480 450 2460 450 {lab=AVSS}
N 2500 480 2500 500 {lab=r2_24}
N 2500 500 2600 500 {lab=r2_24}
N 2600 500 2600 480 {lab=r2_24}
C {sky130_fd_pr/res_high_po.sym} 2600 450 0 0 {name=R2U25
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2560 450 0 0 {name=l124 sig_type=std_logic lab=AVSS}
N 2580 450 2560 450 {lab=AVSS}
N 2600 420 2600 400 {lab=r2_25}
N 2600 400 2700 400 {lab=r2_25}
N 2700 400 2700 420 {lab=r2_25}
C {sky130_fd_pr/res_high_po.sym} 2700 450 2 1 {name=R2U26
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2660 450 0 0 {name=l125 sig_type=std_logic lab=AVSS}
N 2680 450 2660 450 {lab=AVSS}
N 2700 480 2700 500 {lab=r2_26}
N 2700 500 2800 500 {lab=r2_26}
N 2800 500 2800 480 {lab=r2_26}
C {sky130_fd_pr/res_high_po.sym} 2800 450 0 0 {name=R2U27
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2760 450 0 0 {name=l126 sig_type=std_logic lab=AVSS}
N 2780 450 2760 450 {lab=AVSS}
N 2800 420 2800 400 {lab=r2_27}
N 2800 400 2900 400 {lab=r2_27}
N 2900 400 2900 420 {lab=r2_27}
C {sky130_fd_pr/res_high_po.sym} 2900 450 2 1 {name=R2U28
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2860 450 0 0 {name=l127 sig_type=std_logic lab=AVSS}
N 2880 450 2860 450 {lab=AVSS}
N 2900 480 2900 500 {lab=r2_28}
N 2900 500 3000 500 {lab=r2_28}
N 3000 500 3000 480 {lab=r2_28}
C {sky130_fd_pr/res_high_po.sym} 3000 450 0 0 {name=R2U29
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 2960 450 0 0 {name=l128 sig_type=std_logic lab=AVSS}
N 2980 450 2960 450 {lab=AVSS}
N 3000 420 3000 400 {lab=r2_29}
N 3000 400 3100 400 {lab=r2_29}
N 3100 400 3100 420 {lab=r2_29}
C {sky130_fd_pr/res_high_po.sym} 3100 450 2 1 {name=R2U30
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3060 450 0 0 {name=l129 sig_type=std_logic lab=AVSS}
N 3080 450 3060 450 {lab=AVSS}
N 3100 480 3100 500 {lab=r2_30}
N 3100 500 3200 500 {lab=r2_30}
N 3200 500 3200 480 {lab=r2_30}
C {sky130_fd_pr/res_high_po.sym} 3200 450 0 0 {name=R2U31
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3160 450 0 0 {name=l130 sig_type=std_logic lab=AVSS}
N 3180 450 3160 450 {lab=AVSS}
N 3200 420 3200 400 {lab=r2_31}
N 3200 400 3300 400 {lab=r2_31}
N 3300 400 3300 420 {lab=r2_31}
C {sky130_fd_pr/res_high_po.sym} 3300 450 2 1 {name=R2U32
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3260 450 0 0 {name=l131 sig_type=std_logic lab=AVSS}
N 3280 450 3260 450 {lab=AVSS}
N 3300 480 3300 500 {lab=r2_32}
N 3300 500 3400 500 {lab=r2_32}
N 3400 500 3400 480 {lab=r2_32}
C {sky130_fd_pr/res_high_po.sym} 3400 450 0 0 {name=R2U33
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3360 450 0 0 {name=l132 sig_type=std_logic lab=AVSS}
N 3380 450 3360 450 {lab=AVSS}
N 3400 420 3400 400 {lab=r2_33}
N 3400 400 3500 400 {lab=r2_33}
N 3500 400 3500 420 {lab=r2_33}
C {sky130_fd_pr/res_high_po.sym} 3500 450 2 1 {name=R2U34
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3460 450 0 0 {name=l133 sig_type=std_logic lab=AVSS}
N 3480 450 3460 450 {lab=AVSS}
N 3500 480 3500 500 {lab=r2_34}
N 3500 500 3600 500 {lab=r2_34}
N 3600 500 3600 480 {lab=r2_34}
C {sky130_fd_pr/res_high_po.sym} 3600 450 0 0 {name=R2U35
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3560 450 0 0 {name=l134 sig_type=std_logic lab=AVSS}
N 3580 450 3560 450 {lab=AVSS}
N 3600 420 3600 400 {lab=r2_35}
N 3600 400 3700 400 {lab=r2_35}
N 3700 400 3700 420 {lab=r2_35}
C {sky130_fd_pr/res_high_po.sym} 3700 450 2 1 {name=R2U36
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3660 450 0 0 {name=l135 sig_type=std_logic lab=AVSS}
N 3680 450 3660 450 {lab=AVSS}
N 3700 480 3700 500 {lab=r2_36}
N 3700 500 3800 500 {lab=r2_36}
N 3800 500 3800 480 {lab=r2_36}
C {sky130_fd_pr/res_high_po.sym} 3800 450 0 0 {name=R2U37
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3760 450 0 0 {name=l136 sig_type=std_logic lab=AVSS}
N 3780 450 3760 450 {lab=AVSS}
N 3800 420 3800 400 {lab=r2_37}
N 3800 400 3900 400 {lab=r2_37}
N 3900 400 3900 420 {lab=r2_37}
C {sky130_fd_pr/res_high_po.sym} 3900 450 2 1 {name=R2U38
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3860 450 0 0 {name=l137 sig_type=std_logic lab=AVSS}
N 3880 450 3860 450 {lab=AVSS}
N 3900 480 3900 500 {lab=r2_38}
N 3900 500 4000 500 {lab=r2_38}
N 4000 500 4000 480 {lab=r2_38}
C {sky130_fd_pr/res_high_po.sym} 4000 450 0 0 {name=R2U39
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 3960 450 0 0 {name=l138 sig_type=std_logic lab=AVSS}
N 3980 450 3960 450 {lab=AVSS}
N 4000 420 4000 400 {lab=r2_39}
N 4000 400 4100 400 {lab=r2_39}
N 4100 400 4100 420 {lab=r2_39}
C {sky130_fd_pr/res_high_po.sym} 4100 450 2 1 {name=R2U40
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 4060 450 0 0 {name=l139 sig_type=std_logic lab=AVSS}
N 4080 450 4060 450 {lab=AVSS}
C {lab_wire.sym} 250 400 0 0 {name=l160 sig_type=std_logic lab=r2_1}
C {lab_wire.sym} 350 500 0 0 {name=l161 sig_type=std_logic lab=r2_2}
C {lab_wire.sym} 450 400 0 0 {name=l162 sig_type=std_logic lab=r2_3}
C {lab_wire.sym} 550 500 0 0 {name=l163 sig_type=std_logic lab=r2_4}
C {lab_wire.sym} 650 400 0 0 {name=l164 sig_type=std_logic lab=r2_5}
C {lab_wire.sym} 750 500 0 0 {name=l165 sig_type=std_logic lab=r2_6}
C {lab_wire.sym} 850 400 0 0 {name=l166 sig_type=std_logic lab=r2_7}
C {lab_wire.sym} 950 500 0 0 {name=l167 sig_type=std_logic lab=r2_8}
C {lab_wire.sym} 1050 400 0 0 {name=l168 sig_type=std_logic lab=r2_9}
C {lab_wire.sym} 1150 500 0 0 {name=l169 sig_type=std_logic lab=r2_10}
C {lab_wire.sym} 1250 400 0 0 {name=l170 sig_type=std_logic lab=r2_11}
C {lab_wire.sym} 1350 500 0 0 {name=l171 sig_type=std_logic lab=r2_12}
C {lab_wire.sym} 1450 400 0 0 {name=l172 sig_type=std_logic lab=r2_13}
C {lab_wire.sym} 1550 500 0 0 {name=l173 sig_type=std_logic lab=r2_14}
C {lab_wire.sym} 1650 400 0 0 {name=l174 sig_type=std_logic lab=r2_15}
C {lab_wire.sym} 1750 500 0 0 {name=l175 sig_type=std_logic lab=r2_16}
C {lab_wire.sym} 1850 400 0 0 {name=l176 sig_type=std_logic lab=r2_17}
C {lab_wire.sym} 1950 500 0 0 {name=l177 sig_type=std_logic lab=r2_18}
C {lab_wire.sym} 2050 400 0 0 {name=l178 sig_type=std_logic lab=r2_19}
C {lab_wire.sym} 2150 500 0 0 {name=l179 sig_type=std_logic lab=r2_20}
C {lab_wire.sym} 2250 400 0 0 {name=l180 sig_type=std_logic lab=r2_21}
C {lab_wire.sym} 2350 500 0 0 {name=l181 sig_type=std_logic lab=r2_22}
C {lab_wire.sym} 2450 400 0 0 {name=l182 sig_type=std_logic lab=r2_23}
C {lab_wire.sym} 2550 500 0 0 {name=l183 sig_type=std_logic lab=r2_24}
C {lab_wire.sym} 2650 400 0 0 {name=l184 sig_type=std_logic lab=r2_25}
C {lab_wire.sym} 2750 500 0 0 {name=l185 sig_type=std_logic lab=r2_26}
C {lab_wire.sym} 2850 400 0 0 {name=l186 sig_type=std_logic lab=r2_27}
C {lab_wire.sym} 2950 500 0 0 {name=l187 sig_type=std_logic lab=r2_28}
C {lab_wire.sym} 3050 400 0 0 {name=l188 sig_type=std_logic lab=r2_29}
C {lab_wire.sym} 3150 500 0 0 {name=l189 sig_type=std_logic lab=r2_30}
C {lab_wire.sym} 3250 400 0 0 {name=l190 sig_type=std_logic lab=r2_31}
C {lab_wire.sym} 3350 500 0 0 {name=l191 sig_type=std_logic lab=r2_32}
C {lab_wire.sym} 3450 400 0 0 {name=l192 sig_type=std_logic lab=r2_33}
C {lab_wire.sym} 3550 500 0 0 {name=l193 sig_type=std_logic lab=r2_34}
C {lab_wire.sym} 3650 400 0 0 {name=l194 sig_type=std_logic lab=r2_35}
C {lab_wire.sym} 3750 500 0 0 {name=l195 sig_type=std_logic lab=r2_36}
C {lab_wire.sym} 3850 400 0 0 {name=l196 sig_type=std_logic lab=r2_37}
C {lab_wire.sym} 3950 500 0 0 {name=l197 sig_type=std_logic lab=r2_38}
C {lab_wire.sym} 4050 400 0 0 {name=l198 sig_type=std_logic lab=r2_39}
N 200 480 200 520 {lab=X2}
C {lab_pin.sym} 200 520 0 0 {name=l150 sig_type=std_logic lab=X2}
N 4100 480 4100 520 {lab=FB}
C {lab_pin.sym} 4100 520 0 1 {name=l151 sig_type=std_logic lab=FB}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RD3
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} -40 450 0 0 {name=l43 sig_type=std_logic lab=AVSS}
N 0 420 0 400 {lab=AVSS}
N 0 400 -40 400 {lab=AVSS}
N -40 400 -40 500 {lab=AVSS}
N -40 500 0 500 {lab=AVSS}
N 0 500 0 480 {lab=AVSS}
N -20 450 -40 450 {lab=AVSS}
C {sky130_fd_pr/res_high_po.sym} 4200 450 0 0 {name=RD4
W=2.85
L=20.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
C {lab_pin.sym} 4160 450 0 0 {name=l45 sig_type=std_logic lab=AVSS}
N 4200 420 4200 400 {lab=AVSS}
N 4200 400 4160 400 {lab=AVSS}
N 4160 400 4160 500 {lab=AVSS}
N 4160 500 4200 500 {lab=AVSS}
N 4200 500 4200 480 {lab=AVSS}
N 4180 450 4160 450 {lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 750 0 0 {name=C2U1
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 700 720 700 700 {lab=X2}
N 700 780 700 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 750 0 0 {name=C2U2
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 860 720 860 700 {lab=X2}
N 860 780 860 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 750 0 0 {name=C2U3
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1020 720 1020 700 {lab=X2}
N 1020 780 1020 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 750 0 0 {name=C2U4
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1180 720 1180 700 {lab=X2}
N 1180 780 1180 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 750 0 0 {name=C2U5
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1340 720 1340 700 {lab=X2}
N 1340 780 1340 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=C2U6
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1500 720 1500 700 {lab=X2}
N 1500 780 1500 800 {lab=FB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 750 0 0 {name=C2U7
W=9.85
L=14.85
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 1660 720 1660 700 {lab=X2}
N 1660 780 1660 800 {lab=FB}
N 700 700 1660 700 {lab=X2}
N 700 800 1660 800 {lab=FB}
C {lab_pin.sym} 700 700 0 0 {name=l46 sig_type=std_logic lab=X2}
C {lab_pin.sym} 700 800 0 0 {name=l47 sig_type=std_logic lab=FB}

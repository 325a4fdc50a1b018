v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {susmon_feedback} -200 -620 0 0 0.8 0.8 {}
T {Feedback network of the transimpedance amplifier: Rf from FB (the output's sense) to IN (the photodiode's
summing node) as eight res_high_po units in series, folded, with a dummy strip at each end; Cf from IN to FB as
eleven cap_mim_m3_1 units in parallel. Every substrate terminal, and every terminal of a dummy, is on AVSS.
The res_high_po instances keep their own format without m= (in ngspice an m on the instance replaces the
m=0.5 of the kit's substrate capacitors inside the model, doubling the strip's capacitance).} -200 -540 0 0 0.3 0.3 {}
T {Cf: eleven units in parallel} 300 -380 0 0 0.5 0.5 {}
T {Rf: eight units in series, folded, a dummy at each end} 160 160 0 0 0.5 0.5 {}
T {CF1..CF11: Cf = 3.3 pF. Unit 9.85 x 14.85 um: the kit adds 0.15 um to each side, so a unit is 10 x 15 um,
0.300 pF at tt, and Cf moves in 0.3 pF steps by the count alone. Top plate c0 on IN, metal3 bottom plate c1
on FB, so the plate's stray capacitance to the substrate loads the driven output, not the summing node.} 300 -340 0 0 0.3 0.3 {}
T {RF1..RF8: Rf = 20.0 kOhm at tt 27 C, heads included. Eight equal units: equal units match and fold, and an
even count puts both ends of the folded array on one side. W 2.85 um, one of the kit's widths: the poly CD
spread is a small part of it, and its area per square keeps mismatch and 1/f noise low. L 20.69 um sets
the eight units, heads included, to 20.0 kOhm at tt 27 C.
RD1, RD2: dummy strips, the units' W and L, every terminal on AVSS: the end units see the same neighbours
in etch as the inner ones.} 160 220 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 1 {name=p1 lab=IN}
C {iopin.sym} 2040 -160 0 0 {name=p2 lab=FB}
C {iopin.sym} -200 100 0 1 {name=p3 lab=AVSS}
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
N 180 -30 180 -260 {lab=IN}
N -200 -260 180 -260 {lab=IN}
N 180 -260 260 -260 {lab=IN}
N 260 -260 420 -260 {lab=IN}
N 420 -260 580 -260 {lab=IN}
N 580 -260 740 -260 {lab=IN}
N 740 -260 900 -260 {lab=IN}
N 900 -260 1060 -260 {lab=IN}
N 1060 -260 1220 -260 {lab=IN}
N 1220 -260 1380 -260 {lab=IN}
N 1380 -260 1540 -260 {lab=IN}
N 1540 -260 1700 -260 {lab=IN}
N 1700 -260 1860 -260 {lab=IN}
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
N 260 -240 260 -260 {lab=IN}
N 260 -180 260 -160 {lab=FB}
N 420 -240 420 -260 {lab=IN}
N 420 -180 420 -160 {lab=FB}
N 580 -240 580 -260 {lab=IN}
N 580 -180 580 -160 {lab=FB}
N 740 -240 740 -260 {lab=IN}
N 740 -180 740 -160 {lab=FB}
N 900 -240 900 -260 {lab=IN}
N 900 -180 900 -160 {lab=FB}
N 1060 -240 1060 -260 {lab=IN}
N 1060 -180 1060 -160 {lab=FB}
N 1220 -240 1220 -260 {lab=IN}
N 1220 -180 1220 -160 {lab=FB}
N 1380 -240 1380 -260 {lab=IN}
N 1380 -180 1380 -160 {lab=FB}
N 1540 -240 1540 -260 {lab=IN}
N 1540 -180 1540 -160 {lab=FB}
N 1700 -240 1700 -260 {lab=IN}
N 1700 -180 1700 -160 {lab=FB}
N 1860 -240 1860 -260 {lab=IN}
N 1860 -180 1860 -160 {lab=FB}

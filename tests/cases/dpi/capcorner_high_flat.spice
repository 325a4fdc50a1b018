* dpi test case: kit mim capacitor, res_high_po and nfet at tt with cap high (res nominal)
* made by: python -m dpi run tests/cases/dpi/capcorner_high.cir --dir build/dpi/capcorner_high (ngspice-45 : Circuit level simulation program)
vdd vdd 0 1.8
vg g 0 0.8
m.xm1.msky130_fd_pr__nfet_01v8 d g 0 0 xm1:nshort_model l=    1.000000000000000e+00     w=    1.000000000000000e+01     ad=    2.900000000000000e+00     as=    2.900000000000000e+00     pd=    2.058000000000000e+01     ps=    2.058000000000000e+01     nrd=    1.400000000000000e-02     nrs=    1.400000000000000e-02     sa=    0.000000000000000e+00     sb=    0.000000000000000e+00     sd=    0.000000000000000e+00     nf=    1.000000000000000e+00     delvto=    0.000000000000000e+00
.model xm1:nshort_model nmos level=54
r.xr1.rhead vdd xr1.rb xr1:rhead_model w=   1.154800000000000e+00     l=1
r.xr1.rbody xr1.rb d xr1:rbody_model w=   9.990000000000000e-01     l=    2.024700000000000e+01
c.xr1.xc0.c0 vdd 0 c=    2.782386028800000e-15     m=    5.000000000000000e-01
c.xr1.xc1.c0 d 0 c=    2.782386028800000e-15     m=    5.000000000000000e-01
.model xr1:rhead_model r
.model xr1:rbody_model r
c.xc1.c1 d 0 c=    9.139878557500000e-13
.end

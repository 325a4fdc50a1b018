* The range that a row bench runs in (Susmon architecture, section 11): parameter range = 1 (20 kOhm,
* the default, on which the locked rows stand) or 2 (100 kOhm). Range k's force and sense inputs sit at
* VCCD, the other range's at 0 V; common.inc buffers them onto F1 S1 F2 S2.
vf1in f1_in 0 dc {range == 1 ? vccd : 0}
vs1in s1_in 0 dc {range == 1 ? vccd : 0}
vf2in f2_in 0 dc {range == 2 ? vccd : 0}
vs2in s2_in 0 dc {range == 2 ? vccd : 0}

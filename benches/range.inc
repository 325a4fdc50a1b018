* Susmon range of a row bench: range = 1 (20 kOhm, the locked rows' default) or 2 (100 kOhm).

* Range k's force and sense inputs at VCCD, the other range's at 0 V; common.inc buffers them.
vf1in f1_in 0 dc {range == 1 ? vccd : 0}
vs1in s1_in 0 dc {range == 1 ? vccd : 0}
vf2in f2_in 0 dc {range == 2 ? vccd : 0}
vs2in s2_in 0 dc {range == 2 ? vccd : 0}

* DPI test case: the leaf cells' file that the bench must include (empty stand-ins)
.subckt susmon_feedback FB IN INA AVSS G1F G1S G2F G2S
.ends susmon_feedback

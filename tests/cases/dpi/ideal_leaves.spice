* DPI test case: the leaf cells' file that the bench must include (empty stand-ins)
.subckt susmon_feedback IN FB AVSS
.ends susmon_feedback

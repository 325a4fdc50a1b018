* DPI test case: a sign-off header without kit models (the ideal core needs none)
.temp 27
.param vdd=1.8

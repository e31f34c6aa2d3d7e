kind = "cells"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "x"
max = 1.0

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.6
temp = 100
res = "high"
cap = "high"

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "tdq_DFF_TGMS_X1"
figure = "tdq.DFF_TGMS_X1_pct"
max = 100

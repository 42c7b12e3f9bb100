kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "ss"
process = "ss"
temp = 125

[[spec]]
name = "race_tgms"
figure = "race.q_error_pct"
max = 10

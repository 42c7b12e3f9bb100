kind = "cells"
[[corner]
name = "tt"
vdd = 1.2.0

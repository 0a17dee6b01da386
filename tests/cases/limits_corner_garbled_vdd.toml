kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = "three point three"
temp = 25

# Test input for lintel::config_tables: the included part, with the corners.
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = -40

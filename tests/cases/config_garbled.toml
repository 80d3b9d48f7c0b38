# Test input for lintel::config_tables: a corner line that does not parse.
[[corner]]
name = "tt"
vdd = 1.20 V

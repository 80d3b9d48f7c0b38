# Test input for lintel::config_tables: a configuration that includes another.
include = "config_limits.toml"

[library]
cells = ["demo"]   # a comment after a value

[[cell]]
name = "demo"
start = {QN = "vdd", X = "0"}

[[corner]]
name = "tt"
lib = ["build/lib/demo_tt.lib", "build/lib/more # not a comment.lib"]

[[rebuilt]]
committed = "lef/*.lef"

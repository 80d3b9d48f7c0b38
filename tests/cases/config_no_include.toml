# Test input for lintel::config_tables: an include that is not there.
include = "config_absent.toml"

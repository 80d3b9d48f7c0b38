# A row whose at table holds a bare word, for tests/fmax.test
[[spec]]
name = "first_floor_tt"
figure = "rate_first.divides"
min = 1
at = {rate_ghz = fast}
corners = ["tt"]

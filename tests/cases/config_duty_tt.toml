# Duty rows whose rates at tt disagree, for tests/fmax.test
[[spec]]
name = "first_duty_tt"
figure = "rate_first.duty_pct"
min = 47
max = 53
at = {rate_ghz = 2.0}
corners = ["tt"]

[[spec]]
name = "second_duty_tt"
figure = "rate_second.duty_pct"
min = 47
max = 53
at = {rate_ghz = 2.5}
corners = ["tt"]

[[spec]]
name = "second_target_tt"
figure = "rate_second.divides"
min = 1
at = {rate_ghz = 6.0}
corners = ["tt"]
stretch = true

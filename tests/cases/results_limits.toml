[[corner]]
name = "tt_1p20V_27C"

[[spec]]
name = "span"
figure = "lock.span_deg"
min = 100
unit = "deg"

[[spec]]
name = "tuning"
figure = "alone.f0_ghz"
min = 5.481
max = 6.119
unit = "GHz"

# limits of the crossings tests: one bench, rows of every shape
[[spec]]
name = "case_tes"
figure = "blk_case.tes_us"
min = 1.4
max = 3.2
unit = "us"

[[spec]]
name = "case_tes_typical"
figure = "blk_case.tes_us"
max = 2.0
unit = "us"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "case_trip"
figure = "blk_case.trip_fall_mv"
min = -30
unit = "mV"

[[spec]]
name = "case_window"
figure = "blk_case.t_window_us"
max = 1000
unit = "us"

[[spec]]
name = "case_window_stretch"
figure = "blk_case.t_window_us"
max = 400
unit = "us"
stretch = true

[[spec]]
name = "case_window_low"
figure = "blk_case.t_window_us"
max = 300
unit = "us"
at = {vo0 = [0.8]}

[[spec]]
name = "other_bench"
figure = "blk_other.tes_us"
max = 0.1
unit = "us"

# synthetic parts for the production trim
# linear parts read v_mid_v + slope_v * (code - 16); listed parts return their readings in order

[sheet]
target_v = 1.2
step_v = 0.0024
limit_pct = 0.25
plausible_v = [1.0, 1.45]

[[part]]
name = "rising_slope"
v_mid_v = 1.18272        # 7.2 steps low
slope_v = 0.0024
code = 23
readings = 3

[[part]]
name = "falling_slope"
step_v = -0.0024
v_mid_v = 1.18272
slope_v = -0.0024
code = 9

[[part]]
name = "step_ten_percent_low"
v_mid_v = 1.16976        # 14 of the part's steps low
slope_v = 0.00216
code = 30

[[part]]
name = "step_ten_percent_high"
v_mid_v = 1.22904        # 11 of the part's steps high
slope_v = 0.00264
code = 5

[[part]]
name = "already_on_target"
v_mid_v = 1.2006
slope_v = 0.0024
code = 16

[[part]]
name = "slope_of_wrong_sign"
v_mid_v = 1.18272
slope_v = -0.0024
refused = "sign"

[[part]]
name = "code_above_range"
v_mid_v = 1.1568         # 18 steps low
slope_v = 0.0024
refused = "outside 0 to 31"

[[part]]
name = "code_below_range"
v_mid_v = 1.2432         # 18 steps high
slope_v = 0.0024
refused = "outside 0 to 31"

[[part]]
name = "dead_part"
v_mid_v = 0.0
slope_v = 0.0
refused = "implausible"

[[part]]
name = "drifts_after_trim"
sequence_v = [1.188, 1.19976, 1.205]
code = 21
fails = true

# datasheets that the production trim must refuse, each with the words its refusal holds

[[sheet]]
name = "garbled"
refused = "not valid TOML"
text = """
[trim
target_v = 1.2
"""

[[sheet]]
name = "no_trim_table"
refused = "lacks trim"
text = """
[datasheet]
target_v = 1.2
"""

[[sheet]]
name = "no_step"
refused = "lacks step_v"
text = """
[trim]
target_v = 1.2
limit_pct = 0.25
plausible_v = [1.0, 1.45]
"""

[[sheet]]
name = "step_as_text"
refused = "wrong type"
text = """
[trim]
target_v = 1.2
step_v = "2.4 mV"
limit_pct = 0.25
plausible_v = [1.0, 1.45]
"""

[[sheet]]
name = "one_sided_range"
refused = "wrong type or shape"
text = """
[trim]
target_v = 1.2
step_v = 0.0024
limit_pct = 0.25
plausible_v = [1.0]
"""

[[sheet]]
name = "zero_step"
refused = "implausible"
text = """
[trim]
target_v = 1.2
step_v = 0.0
limit_pct = 0.25
plausible_v = [1.0, 1.45]
"""

[[sheet]]
name = "target_outside_range"
refused = "implausible"
text = """
[trim]
target_v = 1.6
step_v = 0.0024
limit_pct = 0.25
plausible_v = [1.0, 1.45]
"""

[[sheet]]
name = "nan_target"
refused = "non-finite"
text = """
[trim]
target_v = nan
step_v = 0.0024
limit_pct = 0.25
plausible_v = [1.0, 1.45]
"""

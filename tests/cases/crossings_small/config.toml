include = "tests/cases/crossings_small/limits.toml"

[[spec]]
name = "trim_agreement"
figure = "twotone.trim_offset"
min = 0
max = 0
unit = ""
corners = ["tt"]
reason = "searched at tt only"

[[spec]]
name = "wakeup_drift"
figure = "wakeup.drift_db"
min = 0
max = 0.05
unit = "dB"

[[spec]]
name = "iref_pin"
figure = "wakeup.iref_max_v"
max = 1.08
unit = "V"

include = "tests/cases/datasheet_small/limits.toml"

[[spec]]
name = "im3_convergence"
about = "IM3 at the step against half the step"
figure = "convergence.im3_convergence_db"
max = 0.5
unit = "dB"
at = {vdd = 1.08, temp = 85}

# Rows of a sign-off configuration for the paths bench; only rows with figure paths.FIGURE set a limit
[[bench]]
name = "paths"
command = "make -s paths-run"
cell = "lna"

[[spec]]
name = "coupled_nf_db"
figure = "coupled.nf_db"
max = 3.0

[[spec]]
name = "path_rfin_cs_ohm"
figure = "paths.rfin_cs_ohm"
max = 0.6
unit = "ohm"

[[spec]]
name = "path_q1_le_ohm"
figure = "paths.q1_le_ohm"
max = 0.2
unit = "ohm"

[[spec]]
name = "path_q1_le_ohm_hot"
figure = "paths.q1_le_ohm"
max = 0.16
unit = "ohm"

[[spec]]
name = "path_worst_ratio"
figure = "paths.path_worst_ratio"
max = 1.0

include = "tests/cases/plots_limits.toml"

[[spec]]
name = "startup_fast"
figure = "startup.t_settle_ms"
max = 0.5
unit = "ms"

[[spec]]
name = "mode_change_low"
figure = "modechange.vout_min_v"
min = 0.95
unit = "V"

[[spec]]
name = "mode_change_high"
figure = "modechange.vout_max_v"
max = 1.26
unit = "V"

[[spec]]
name = "trimmed_output_1v0"
figure = "trim.vout_trimmed_v"
min = 0.995
max = 1.005
unit = "V"
samples = 30
at = {mode = 1}

[[spec]]
name = "load_step_low"
figure = "loadstep.vout_min_1us_v"
min = 1.14
unit = "V"

[[spec]]
name = "load_step_high"
figure = "loadstep.vout_max_1us_v"
max = 1.26
unit = "V"

[[spec]]
name = "load_step_low_1v0"
figure = "loadstep.vout_min_1us_v"
min = 0.95
unit = "V"
at = {mode = 1}

[[spec]]
name = "load_step_high_1v0"
figure = "loadstep.vout_max_1us_v"
max = 1.05
unit = "V"
at = {mode = 1}

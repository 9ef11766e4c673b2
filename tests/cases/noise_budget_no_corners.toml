# a configuration whose limits file names no corner
include = "tests/cases/noise_budget_no_corners_limits.toml"
name = "acamp"

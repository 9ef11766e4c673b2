# a configuration that includes a limits file that is not there
include = "tests/cases/noise_budget_absent_limits.toml"
name = "acamp"

# a configuration whose limits file garbles a supply
include = "tests/cases/noise_budget_vdd_limits.toml"
name = "acamp"

# a configuration whose limits file leaves out a resistor corner
include = "tests/cases/noise_budget_no_res_limits.toml"
name = "acamp"

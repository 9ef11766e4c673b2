# configuration of the Monte Carlo sigma tests
include = "tests/cases/cace_mc_limits.toml"
name = "acamp"

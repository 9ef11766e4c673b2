# the specification without the own rows of the conveyor, for the datasheet tests
include = "signoff/acamp.limits.toml"
name = "acamp"

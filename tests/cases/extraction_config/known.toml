# known-answer configuration of tests/run_tests.py: one row here, the others in the included file
include = ["extraction_config/known.limits.toml"]

[[spec]]
name = "psrr"
min = 25

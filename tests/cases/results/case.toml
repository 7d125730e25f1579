include = "tests/cases/results/limits.toml"

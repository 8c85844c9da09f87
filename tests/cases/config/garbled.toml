include = "tests/cases/config/missing.toml"

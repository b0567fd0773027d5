include = "tests/cases/crossings_absent.toml"

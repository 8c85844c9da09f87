# Test configuration: one drawn cell
include = "tests/cases/config/limits.toml"

[[cell]]
layout = "layout/kairel_preamp.gds"
name = "kairel_preamp"

[[cell]]
name = "kairel_sa"

[[bench]]
name = "loop"

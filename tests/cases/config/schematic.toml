# Test configuration: benches, no layout
include = "tests/cases/config/limits.toml"

[library]
schematic = ["cells/{cell}.spice"]

[[cell]]
name = "kairel_preamp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "cbl"
deck = "benches/cbl.sp"

[[bench]]
name = "latch"
deck = "tests/cases/decks/latch.sp"

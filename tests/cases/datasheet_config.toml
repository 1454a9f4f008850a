# Datasheet table test configuration
include = "tests/cases/datasheet_limits.toml"
name = "datasheet"

[library]
cells = ["bias", "core"]
schematic = "ip/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"

[[bench]]
name = "drive"
deck = "tests/cases/datasheet_drive.spice"

[[bench]]
name = "start"
deck = "tests/cases/datasheet_start.spice"

[[bench]]
name = "trimmed"
command = "python3 -m trimmed"
cell = ["bias", "core"]

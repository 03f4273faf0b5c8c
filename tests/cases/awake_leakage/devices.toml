include = "signoff/tumo.limits.toml"
name = "awake_leakage"

[library]
cells = ["tu_lsup_1", "tu_lsiso0_1"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "lsup_1_high_devices"
deck = "tests/cases/awake_leakage/lsup_1_high_devices.sp"

[[bench]]
name = "lsiso0_1_high_devices"
deck = "tests/cases/awake_leakage/lsiso0_1_high_devices.sp"

[[bench]]
name = "lsiso0_1_low_devices"
deck = "tests/cases/awake_leakage/lsiso0_1_low_devices.sp"

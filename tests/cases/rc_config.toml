include = "signoff/priclasse.limits.toml"

[library]
cells = ["switch_pair", "gate_control_core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "switch_pair"
layout = "build/gds/switch_pair.gds"

[[cell]]
name = "gate_control_core"
layout = "build/gds/gate_control_core.gds"

[[bench]]
name = "switch_pair"
deck = "benches/envelope.sp"

include = "signoff/chip.limits.toml"

[library]
cells = ["amp", "bias"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "amp"
layout = "build/amp.gds"

[[bench]]
name = "gain"
command = "python3 -m benches.gain"
cell = ["amp", "bias"]

[[bench]]
name = "logic"
command = "python3 -m benches.logic"
no_corners = "a logic simulation"

[[bench]]
name = "flow"
command = "flow/run.sh"
no_corners = "the flow times its own corners"

include = "signoff/tcrs.limits.toml"
name = "startup_$variant"

[vars]
variant = "removed"

[library]
cells = ["tcrs"]
layout = ""
schematic = "build/test/startup/$variant/tcrs.spice"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "tclsh benches/tcrs.tcl startup"

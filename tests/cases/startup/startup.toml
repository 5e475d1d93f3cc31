include = "signoff/tcrs.limits.toml"
name = "startup_$variant"

[vars]
variant = "removed"
deck = "benches/startup.sp"

[library]
cells = ["tcrs"]
layout = ""
schematic = "build/test/startup/$variant/tcrs.spice"

[[bench]]
name = "startup"
deck = "$deck"
post = "tclsh benches/tcrs.tcl startup"

kind = "analog"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_low_r"
process = "ss"
res = "low"

[[spec]]
name = "startup"
figure = "startup.settle_us"

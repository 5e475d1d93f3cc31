kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0

[[corner]]
name = "ss"
process = "ss"
vdd = 5.0
res = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 5.0
res = "low"

[[spec]]
name = "it_nominal"
figure = "temp.it27_ua"
min = 9.0
max = 11.0
unit = "uA"
at = {temp = [0, 100]}

[[spec]]
name = "temp_variation"
figure = "temp.it_var_pct"
unit = "%"
corners = ["tt", "ss"]
reason = "the variation is specified at tt and ss"
at = {vdd = [4.5, 5.0]}

[[spec]]
name = "it_lowest"
figure = "temp.it_min_ua"
min = 6.0
unit = "uA"
at = {temp = [0, 100]}
stretch = true

[[spec]]
name = "core_area"
figure = "tcrs.area_um2"
max = 8000
unit = "um2"

[[goal]]
figure = "spread_pct"
value = "(spec.it_nominal - spec.it_lowest) / spec.it_nominal * 100"
max = 40

[[spec]]
name = "mismatch"
figure = "temp.it27_ua"
samples = 3
statistic = "sigma/mean"
max = 0.015
stretch = true

[[spec]]
name = "temp_variation_mismatch"
figure = "temp.it_var_pct"
samples = 3
max = 1.5
unit = "%"
stretch = true

# the temperature variation row alone, as the limits file gives it
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "temp_variation"
figure = "temp.it_var_pct"
max = 1.5
unit = "%"
corners = ["tt"]

# a limits file without the temperature variation row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[spec]]
name = "it_nominal"
figure = "temp.it27_ua"
min = 9.0
max = 11.0
unit = "uA"

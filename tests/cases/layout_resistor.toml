# Sizes and floorplan of the layout writer's test mirror with its resistor, in um, per finger (per segment for
# the resistor).

[device.R1]
model = "res"
w = 0.35
l = 4
fingers = 2

[device.MN1]
model = "nfet"
w = 2.0
l = 0.5
fingers = 2

[device.MN2]
model = "nfet"
w = 2.0
l = 0.5
fingers = 2

[[layout.row]]
well = "r"
slots = ["dummy", "R1_1", "R1_2", "dummy"]

[[layout.row]]
well = "p"
slots = ["dummy", "MN1_1", "MN2_1", "MN2_2", "MN1_2", "dummy"]

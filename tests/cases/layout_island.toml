# Sizes and floorplan of the layout writer's test case with a well of its own, in um, per finger.

[device.MA]
model = "pfet"
w = 1.0
l = 4
fingers = 2

[device.MS]
model = "pfet"
w = 0.42
l = 1
fingers = 1

[device.MN]
model = "nfet"
w = 1.0
l = 0.5
fingers = 1

[[layout.row]]
well = "p"
slots = ["dummy", "MN_1", "dummy"]

[[layout.row]]
well = "w"
body = "WB"
slots = ["dummy", "MA_1", "MA_2", "dummy"]

[[layout.row]]
well = "n"
slots = ["dummy", "MS_1", "dummy"]

[[spec]]
name = "ceiling"
figure = "loop.ceiling"
max = 10
unit = "ps"

[[spec]]
name = "floor"
figure = "model.floor"
min = 3
unit = "%"

[[spec]]
name = "absent"
figure = "noise.absent"
max = 1

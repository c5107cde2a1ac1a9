[[spec]]
name = "ceiling"
figure = "bench.ceiling"
max = 10
unit = "ps"

[[spec]]
name = "floor"
figure = "bench.floor"
min = 3
unit = "%"

[[spec]]
name = "absent"
figure = "bench.absent"
max = 1

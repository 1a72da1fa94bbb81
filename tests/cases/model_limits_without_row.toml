[[spec]]
name = "fine_over_1"
figure = "trip_fine_over.bit1_v"
min = 0.1875
max = 0.3125

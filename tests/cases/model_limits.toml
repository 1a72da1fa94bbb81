[[spec]]
name = "fine_over_1"
figure = "trip_fine_over.bit1_v"
min = 0.1875
max = 0.3125

[[spec]]
name = "model_agreement"
figure = "model.trip_error_pct"
max = 12

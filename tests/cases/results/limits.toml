# results_table case: three rows, one a stretch row, and a corner block that is no row
kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "window"
figure = "ac.window"
min = -1.5
max = 2 # a comment after the value
unit = "mV"

[[bench]]
name = "ac"
deck = "ac.sp"

[[spec]]
name = "speed"
figure = "ac.speed"
max = 10
stretch = true

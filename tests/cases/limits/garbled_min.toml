# case: a limit that is not a number
[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 6O

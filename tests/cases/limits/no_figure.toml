# case: a [[spec]] block without a figure
[[spec]]
name = "dc_gain"
min = 60

# case: a limits file with no [[spec]] block
kind = "analog"

# A limits file with rows and no [[corner]].
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 55
unit = "dB"

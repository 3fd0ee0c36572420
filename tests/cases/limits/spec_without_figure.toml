# A row that names no figure to measure.
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "phase_margin"
min = 50
unit = "deg"

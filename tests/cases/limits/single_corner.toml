# A corner written as a single table, [corner], where a list of them, [[corner]], is needed.
[corner]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

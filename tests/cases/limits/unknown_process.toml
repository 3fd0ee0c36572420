# A corner with the LUT's name of the typical process, typ, where the limits file says tt.
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "typ_125"
process = "typ"
vdd = 1.2
temp = 125

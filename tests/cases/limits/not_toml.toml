# A corner whose table header is never closed, on line 2, so the file is no TOML.
[[corner
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

# A slow corner with its MIM capacitor section given as wc, which is none of typ, wcs and bcs.
[[corner]]
name = "ss_27"
process = "ss"
vdd = 1.2
temp = 27
cap = "wc"

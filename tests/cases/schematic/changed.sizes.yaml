# The stand-in sizes with M2A widened to 13.5 um in five fingers and M3A lengthened to 2.5 um.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M2A: {model: sg13_lv_nmos, w: 13.5, l: 2.0, ng: 5}
  M2B: {model: sg13_lv_nmos, w: 12.0, l: 2.0, ng: 4}
  M3A: {model: sg13_lv_nmos, w: 2.8, l: 2.5, ng: 2, units: 4}
  M3B: {model: sg13_lv_nmos, w: 2.8, l: 2.0, ng: 2, units: 4}

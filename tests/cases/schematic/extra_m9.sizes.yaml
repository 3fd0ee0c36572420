# The stand-in sizes with an entry M9 that no instance takes.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M2A: {model: sg13_lv_nmos, w: 12.0, l: 2.0, ng: 4}
  M2B: {model: sg13_lv_nmos, w: 12.0, l: 2.0, ng: 4}
  M3A: {model: sg13_lv_nmos, w: 2.8, l: 2.0, ng: 2, units: 4}
  M3B: {model: sg13_lv_nmos, w: 2.8, l: 2.0, ng: 2, units: 4}
  M9: {model: sg13_lv_nmos, w: 1.0, l: 1.0, ng: 1}

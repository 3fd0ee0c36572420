# The stand-in sizes with a flow mapping left open, which is no YAML.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M2A: {model: sg13_lv_nmos, w: 12.0, l: 2.0, ng: 4}
  M2B: {model: sg13_lv_nmos, w: 12.0, l: 2.0, ng: 4}
  M3A: {model: sg13_lv_nmos, w: 2.8, l: 2.0, ng: 2, units: 4}
  M3B: {model: sg13_lv_nmos, w: 2.8, l: 2.0, ng: 2, units: 4

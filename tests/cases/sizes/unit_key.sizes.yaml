# blocks/ota_bulk.sizes.yaml with the key 'unit' in place of 'units' on M3A, line 8.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4}
  M2A: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8}
  M2B: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8}
  M3A: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, unit: 4}
  M3B: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4}

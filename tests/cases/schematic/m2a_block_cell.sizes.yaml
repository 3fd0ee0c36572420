# The committed stage sizes with M2A given to the whole block, cell ota_bulk, so that the stage has no entry for it.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M2A: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8, cell: ota_bulk}
  M2B: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8, cell: ota_bulk_stage1}
  M3A: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4, cell: ota_bulk_stage1}
  M3B: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 4, cell: ota_bulk_stage1}

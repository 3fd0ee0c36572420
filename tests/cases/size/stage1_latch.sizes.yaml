# The latch case of stage1_latch.yaml: M1 as built, M2 2/2 um and M3 one unit of 1/2 um.
block: ota_bulk_stage1_latch
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M2A: {model: sg13_lv_nmos, w: 2.0, l: 2.0, ng: 1, cell: ota_bulk_stage1}
  M2B: {model: sg13_lv_nmos, w: 2.0, l: 2.0, ng: 1, cell: ota_bulk_stage1}
  M3A: {model: sg13_lv_nmos, w: 1.0, l: 2.0, ng: 1, cell: ota_bulk_stage1}
  M3B: {model: sg13_lv_nmos, w: 1.0, l: 2.0, ng: 1, cell: ota_bulk_stage1}

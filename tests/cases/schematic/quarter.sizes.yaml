# blocks/ota_bulk.sizes.yaml with one unit of M3A and of M3B, the cross-coupled pair at a quarter of its width.
block: ota_bulk
devices:
  M1A: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M1B: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk_stage1}
  M2A: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8, cell: ota_bulk_stage1}
  M2B: {model: sg13_lv_nmos, w: 2.72, l: 10.0, ng: 8, cell: ota_bulk_stage1}
  M3A: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 1, cell: ota_bulk_stage1}
  M3B: {model: sg13_lv_nmos, w: 0.62, l: 10.0, ng: 2, units: 1, cell: ota_bulk_stage1}
  M4A: {model: sg13_lv_pmos, w: 2.0, l: 1.0, ng: 1, cell: ota_bulk}
  M4B: {model: sg13_lv_pmos, w: 2.0, l: 1.0, ng: 1, cell: ota_bulk}
  M5A: {model: sg13_lv_pmos, w: 1.4, l: 1.0, ng: 1, cell: ota_bulk}
  M5B: {model: sg13_lv_pmos, w: 1.4, l: 1.0, ng: 1, cell: ota_bulk}
  M6A: {model: sg13_lv_nmos, w: 2.0, l: 2.0, ng: 1, cell: ota_bulk}
  M6B: {model: sg13_lv_nmos, w: 2.0, l: 2.0, ng: 1, cell: ota_bulk}
  M7A: {model: sg13_lv_pmos, w: 21.0, l: 1.0, ng: 5, cell: ota_bulk}
  M7B: {model: sg13_lv_pmos, w: 21.0, l: 1.0, ng: 5, cell: ota_bulk}
  M8A: {model: sg13_lv_nmos, w: 10.0, l: 2.0, ng: 2, cell: ota_bulk}
  M8B: {model: sg13_lv_nmos, w: 10.0, l: 2.0, ng: 2, cell: ota_bulk}
  M9A: {model: sg13_lv_nmos, w: 100.0, l: 2.0, ng: 20, cell: ota_bulk}
  M9B: {model: sg13_lv_nmos, w: 100.0, l: 2.0, ng: 20, cell: ota_bulk}
  M10A: {model: sg13_lv_nmos, w: 6.0, l: 2.0, ng: 2, cell: ota_bulk}
  M10B: {model: sg13_lv_nmos, w: 6.0, l: 2.0, ng: 2, cell: ota_bulk}
  CCA: {model: cap_cmim, w: 26.0, l: 26.0, cell: ota_bulk}
  CCB: {model: cap_cmim, w: 26.0, l: 26.0, cell: ota_bulk}
  MC1: {model: sg13_lv_pmos, w: 10.0, l: 2.0, ng: 2, cell: ota_bulk}
  MC2: {model: sg13_lv_pmos, w: 10.0, l: 2.0, ng: 2, cell: ota_bulk}
  MC3: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk}
  MC4: {model: sg13_lv_nmos, w: 5.44, l: 10.0, ng: 16, cell: ota_bulk}
  MC5: {model: sg13_lv_pmos, w: 40.0, l: 2.0, ng: 8, cell: ota_bulk}
  MT1: {model: sg13_lv_pmos, w: 20.0, l: 2.0, ng: 4, cell: ota_bulk}
  MT2: {model: sg13_lv_nmos, w: 1.0, l: 10.0, ng: 1, cell: ota_bulk}
  MT3: {model: sg13_lv_nmos, w: 0.15, l: 10.0, ng: 1, cell: ota_bulk}
  MT4: {model: sg13_lv_nmos, w: 1.4, l: 10.0, ng: 1, cell: ota_bulk}
  MT5: {model: sg13_lv_pmos, w: 10.0, l: 2.0, ng: 2, cell: ota_bulk}
  CT: {model: cap_cmim, w: 22.0, l: 22.0, cell: ota_bulk}

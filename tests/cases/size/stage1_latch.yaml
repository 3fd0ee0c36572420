# The latch of the first stage: M2 2/2 um with its bulk on VSS, M3 1/2 um and 0.7 uA a side, which latches at
# -40 C. M2's bulk stays put when V1 moves, so gmb2 drops out of G1.
block: ota_bulk_stage1_latch
limits: signoff/ota_bulk.limits.toml
sizes: build/size/ota_bulk_stage1_latch.sizes.yaml

variables:
  i1: {min: 0.2e-6, start: 0.7e-6, max: 2.0e-6}
  vcm: {min: 0.9, start: 0.9, max: 0.9}
  gmid1: {min: 10, start: 25, max: 32}
  l1: {min: 0.5, start: 2, max: 10}
  gmid2: {min: 8, start: 16.4, max: 28}
  l2: {min: 1, start: 2, max: 10}
  r3: {min: 0.3, start: 0.5, max: 0.98}

devices:
  M1:
    instances: [M1A, M1B]
    model: sg13_lv_pmos
    cell: ota_bulk_stage1
    l: l1
    current: i1
    gmid: gmid1
    even: true
    vgs: vdd - vbp
    vds: vdd - v1
    vbs: vdd - vcm
  M2:
    instances: [M2A, M2B]
    model: sg13_lv_nmos
    cell: ota_bulk_stage1
    l: l2
    current: i1 / (1 + r3)
    gmid: gmid2
    fingers: 1
    vgs: v1
    vds: v1
    vbs: 0
  M3:
    instances: [M3A, M3B]
    model: sg13_lv_nmos
    cell: ota_bulk_stage1
    l: l2
    width: r3 * w(M2)
    finger: M2
    vgs: v1
    vds: v1
    vbs: v1

nodes:
  vbp:
    zero: id(M1, vds=vdd - vbp) - i1
    slope: -(gm(M1, vds=vdd - vbp) + gds(M1, vds=vdd - vbp))
    between: [vdd - 1.15, vdd - 0.05]
  v1:
    zero: id(M1) - id(M2) - id(M3)
    slope: -gds(M1) - gm(M2) - gds(M2) - gm(M3) - gmb(M3) - gds(M3)
    between: [0.025, 0.6]

figures:
  g1: gm(M2) + gds(M1) + gds(M2) + gds(M3) - gm(M3) - gmb(M3)
  m1: 100 * g1 / (gm(M2) + gds(M1) + gds(M2) + gds(M3))
  sigma_m1: (100 - m1) * gm(M2) / id(M2) * hypot(sigma_vt(M2), sigma_vt(M3)) / sqrt(2)

constraints:
  - row: stage1_margin
    figure: m1 - 3 * sigma_m1
    guard: 1

# osi_lna behind a 75 ohm port and with 30 fF loads; the corners and limits are the default spec's
cell: osi_lna
kit: ihp-sg13g2
corners: specs/corners.yaml
limits: signoff/osi_lna.limits.toml

source:
  single_ended_ohm: 75
  differential_ohm: 100

band_ghz: [0.9, 2.7]
load_ff: 30
supply_v: [1.08, 1.32]

test:
  vdd_v: 1.2
  temp_c: 27
  replica_target_ua: 28.8
temperatures_c: [-40, 85]
trim_bits: 4

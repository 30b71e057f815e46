# a key that the spec does not have
cell: osi_lna
kit: ihp-sg13g2
corners: specs/corners.yaml
limits: signoff/osi_lna.limits.toml

# off-chip balun: 50 ohm port, 100 ohm differential at the pins
source:
  single_ended_ohm: 50
  differential_ohm: 100

band_ghz: [0.9, 2.7]
load_ff: 20
supply_v: [1.08, 1.32]

# calibration and process corners
test:
  vdd_v: 1.2
  temp_c: 27
  replica_target_ua: 28.8
temperatures_c: [-40, 85]
trim_bits: 4
trim_width: 4

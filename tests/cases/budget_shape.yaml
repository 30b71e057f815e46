chain:
  stages: []
  specification: {gain_db: 35, nf_db: 8, iip3_dbm: -3, band_ghz: 4}
  notes: none
bare: 35
named:
  stages:
    - {gain_db: 25, nf_db: 5, iip3_dbm: -10}
    - [LNA, 25, 5, -10]
  cascaded: {gain_db: 25, nf_db: 5, iip3_dbm: -10}

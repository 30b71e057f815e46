table9:
  stages:
    - {name: LNA, gain_db: 25, nf_db: 5, iip3_dbm: -10
  cascaded: {gain_db: 25, nf_db: 5, iip3_dbm: -10}

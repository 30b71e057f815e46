chain:
  stages:
    - {name: duplexer, gain_db: -2, nf_db: 2, iip3_dbm: .inf}
    - {name: LNA, gain_db: 25, iip3_dbm: -10}
  cascaded: {gain_db: 23, nf_db: 7}

chain:
  stages:
    - {name: duplexer, gain_db: -2 dB, nf_db: 2, iip3_dbm: .inf}
    - {name: LNA, gain_db: 25, nf_db: .nan, iip3_dbm: minus ten}
    - {name: VGA, gain_db: .inf, nf_db: yes, iip3_dbm: -.inf}
  cascaded: {gain_db: 23, nf_db: 7, iip3_dbm: -8}

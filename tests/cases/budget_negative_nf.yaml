# NF just below the 0 dB limit in a stage and in the cascaded row; 0 dB itself is taken
chain:
  stages:
    - {name: ideal, gain_db: 0, nf_db: 0, iip3_dbm: .inf}
    - {name: LNA, gain_db: 25, nf_db: -0.01, iip3_dbm: -10}
  cascaded: {gain_db: 25, nf_db: -0.01, iip3_dbm: -10}

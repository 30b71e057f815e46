# infinite IIP3 written as words, and a stage of 0 dB that is exactly at the NF limit
words:
  stages:
    - {name: switch, gain_db: 0, nf_db: 0, iip3_dbm: inf}
    - {name: duplexer, gain_db: -2, nf_db: 2, iip3_dbm: Infinity}
    - {name: LNA, gain_db: 25, nf_db: 5, iip3_dbm: -10}
  cascaded: {gain_db: 23, nf_db: 7, iip3_dbm: -8}

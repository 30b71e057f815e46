# two unequal stages, both orders; the cascaded values are the hand figures of tests/test_equations.py
quiet_first:
  stages:
    - {name: A, gain_db: 10, nf_db: 3, iip3_dbm: 0}
    - {name: B, gain_db: 20, nf_db: 10, iip3_dbm: 10}
  cascaded: {gain_db: 30, nf_db: 4.62, iip3_dbm: -3.01}
loud_first:
  stages:
    - {name: B, gain_db: 20, nf_db: 10, iip3_dbm: 10}
    - {name: A, gain_db: 10, nf_db: 3, iip3_dbm: 0}
  cascaded: {gain_db: 30, nf_db: 10.0, iip3_dbm: -20.0}

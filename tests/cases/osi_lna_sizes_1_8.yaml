# Sizes of osi_lna with the 1/8 replica of the trial resize (commit 0f1a097), kept for the replica-scale study's tests.
cell: osi_lna
kit: ihp-sg13g2
devices:
  # core
  M1: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 24}
  M2: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 24}
  M3: {model: sg13_lv_pmos, w: 14.4, l: 0.13, ng: 24}
  M4: {model: sg13_lv_pmos, w: 14.4, l: 0.13, ng: 24}
  C1: {model: cap_cmim, w: 32.0, l: 32.0}
  C2: {model: cap_cmim, w: 32.0, l: 32.0}
  C3: {model: cap_cmim, w: 32.0, l: 32.0}
  C4: {model: cap_cmim, w: 32.0, l: 32.0}
  RB1: {model: rppd, w: 0.5, l: 19.0}
  RB2: {model: rppd, w: 0.5, l: 19.0}
  RB3: {model: rppd, w: 0.5, l: 19.0}
  RB4: {model: rppd, w: 0.5, l: 19.0}
  RL1: {model: rppd, w: 2.0, l: 5.1}
  RL2: {model: rppd, w: 2.0, l: 5.1}

  # constant-gm reference and start-up
  MN1: {model: sg13_lv_nmos, w: 20.0, l: 4.0, ng: 10}
  MN2: {model: sg13_lv_nmos, w: 80.0, l: 4.0, ng: 40}
  MP1: {model: sg13_lv_pmos, w: 20.0, l: 4.0, ng: 2}
  MP2: {model: sg13_lv_pmos, w: 20.0, l: 4.0, ng: 2}
  RR: {model: rppd, w: 0.5, l: 7.15}
  RS1: {model: rsil, w: 0.5, l: 104.5}
  RS2: {model: rsil, w: 0.5, l: 104.5}
  RS3: {model: rsil, w: 0.5, l: 104.5}
  RS4: {model: rsil, w: 0.5, l: 104.5}
  MS1: {model: sg13_lv_nmos, w: 1.0, l: 0.13, ng: 1}
  MS2: {model: sg13_lv_pmos, w: 0.3, l: 10.0, ng: 1}
  MS3: {model: sg13_lv_nmos, w: 4.0, l: 2.0, ng: 1}

  # trim mirror, base and four binary-weighted bits
  MTB: {model: sg13_lv_nmos, w: 55.0, l: 3.0, ng: 11}
  MWB: {model: sg13_lv_nmos, w: 57.0, l: 0.13, ng: 6}
  MT0: {model: sg13_lv_nmos, w: 5.0, l: 3.0, ng: 1}
  MW0: {model: sg13_lv_nmos, w: 5.2, l: 0.13, ng: 1}
  MT1: {model: sg13_lv_nmos, w: 10.0, l: 3.0, ng: 2}
  MW1: {model: sg13_lv_nmos, w: 10.4, l: 0.13, ng: 2}
  MT2: {model: sg13_lv_nmos, w: 20.0, l: 3.0, ng: 4}
  MW2: {model: sg13_lv_nmos, w: 21.0, l: 0.13, ng: 3}
  MT3: {model: sg13_lv_nmos, w: 40.0, l: 3.0, ng: 8}
  MW3: {model: sg13_lv_nmos, w: 41.6, l: 0.13, ng: 5}

  # bias diodes
  MPD: {model: sg13_lv_pmos, w: 3.6, l: 0.13, ng: 6}
  MPX: {model: sg13_lv_pmos, w: 5.52, l: 0.18, ng: 12}
  MND: {model: sg13_lv_nmos, w: 4.0, l: 0.13, ng: 4}

  # replica of one output branch at 1/8, three fingers of M1 and of M3
  MR1: {model: sg13_lv_nmos, w: 6.0, l: 0.13, ng: 3}
  MR3: {model: sg13_lv_pmos, w: 1.8, l: 0.13, ng: 3}
  RLR: {model: rppd, w: 0.5, l: 10.84}

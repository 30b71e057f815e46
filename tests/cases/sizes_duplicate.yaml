# M1 twice, so one of the two sizes would be lost
cell: osi_lna
kit: ihp-sg13g2
devices:
  M1: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 40}
  M1: {model: sg13_lv_nmos, w: 24.0, l: 0.13, ng: 20}

# the flow mapping of M1 is never closed
cell: osi_lna
kit: ihp-sg13g2
devices:
  M1: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 40
  M2: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 40}

# input device 3 nm off the grid
cell: osi_lna
kit: ihp-sg13g2
devices:
  M1: {model: sg13_lv_nmos, w: 48.003, l: 0.13, ng: 40}
  RL1: {model: rppd, w: 2.0, l: 5.1}

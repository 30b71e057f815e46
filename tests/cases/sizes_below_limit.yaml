# channel 5 nm under the kit's minimum length
cell: osi_lna
kit: ihp-sg13g2
devices:
  M1: {model: sg13_lv_nmos, w: 48.0, l: 0.125, ng: 40}

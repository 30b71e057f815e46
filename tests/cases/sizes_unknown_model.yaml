# a model name that SG13G2 does not have
cell: osi_lna
kit: ihp-sg13g2
devices:
  M1: {model: sg13_lv_nfet, w: 48.0, l: 0.13, ng: 40}

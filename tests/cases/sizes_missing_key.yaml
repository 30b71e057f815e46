# the load resistor has no length
cell: osi_lna
kit: ihp-sg13g2
devices:
  RL1: {model: rppd, w: 2.0}

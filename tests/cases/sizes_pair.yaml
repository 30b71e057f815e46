# one device of each kind, placed by pair.spice.j2
cell: osi_lna
kit: ihp-sg13g2
devices:
  MA: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 40}
  RA: {model: rppd, w: 0.5, l: 19.0}
  CA: {model: cap_cmim, w: 24.0, l: 24.0}

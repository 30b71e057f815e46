# a kit that flugmid does not know
cell: osi_lna
kit: nokit
devices:
  M1: {model: sg13_lv_nmos, w: 48.0, l: 0.13, ng: 40}

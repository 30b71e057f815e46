# the band list is never closed
cell: osi_lna
kit: ihp-sg13g2
band_ghz: [0.9, 2.7
load_ff: 20

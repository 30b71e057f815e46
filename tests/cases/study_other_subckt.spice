* a subcircuit whose name only begins with osi_lna
.subckt osi_lna_probe INP OUT VSS
XRL1 INP OUT VSS rppd w=2u l=5.1u b=0
.ends osi_lna_probe

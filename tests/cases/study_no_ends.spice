* osi_lna cut off before its closing line
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
XRL1 OUTP VDD VSS rppd w=2u l=5.1u b=0
XRL2 OUTN VDD VSS rppd w=2u l=5.1u b=0

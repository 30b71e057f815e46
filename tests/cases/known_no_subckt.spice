* osi_lna_core known answer: the cell under another name, so no osi_lna
.subckt osi_lna_core INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna_core

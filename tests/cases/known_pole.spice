* osi_lna known answer: gain of 8 with one pole at 3.18 GHz (1 kohm, 50 fF)
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
* 100 ohm input termination
rin INP INN 100
ein drive VSS INP INN 1
rpole drive pole 1k
cpole pole VSS 50f
eoutp OUTP VSS pole VSS 4
eoutn OUTN VSS pole VSS -4
.ends osi_lna

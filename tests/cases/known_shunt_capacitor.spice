* osi_lna known answer: 100 ohm and 0.5 pF in parallel across the inputs
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
cin INP INN 0.5p
* noiseless unity buffers to the outputs
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna

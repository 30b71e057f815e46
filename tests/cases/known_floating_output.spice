* osi_lna known answer: 100 ohm across the inputs and nothing on the outputs
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
.ends osi_lna

* osi_lna known answer: 100 ohm across the inputs and both outputs shorted to VSS
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
vshortp OUTP VSS 0
vshortn OUTN VSS 0
.ends osi_lna

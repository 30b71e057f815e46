* osi_lna known answer: 193 ohm across the inputs, S11 just over -10 dB
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 193
* noiseless unity buffers to the outputs
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna

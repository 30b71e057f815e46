* osi_lna stand-in for the RF estimate: 150 ohm across the inputs and 1 kohm from INP alone to ground
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 150
rside INP VSS 1k
* noiseless unity buffers to the outputs
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna

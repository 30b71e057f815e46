* osi_lna known answer: ideal amplifier of gain 5.617, just under 15 dB
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
* 100 ohm input termination
rin INP INN 100
eoutp OUTP VSS INP INN 2.8085
eoutn OUTN VSS INP INN -2.8085
.ends osi_lna

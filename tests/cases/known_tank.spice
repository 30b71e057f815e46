* osi_lna known answer: 100 ohm across the inputs with a parallel tank tuned to the middle of the band
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
ctank INP INN 0.18p
ltank INP INN 58n
* noiseless unity buffers to the outputs
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna

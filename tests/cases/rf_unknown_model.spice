* osi_lna stand-in for the RF estimate: a device of a model that no library holds
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
xres INP INN missing_model w=1u l=1u
* noiseless unity buffers to the outputs
eoutp OUTP VSS INP VSS 1
eoutn OUTN VSS INN VSS 1
.ends osi_lna

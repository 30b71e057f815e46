* osi_lna stand-in for the RF estimate: 25 ohm in each line that rise in the heat
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rseries_p INP OUTP 25 tc1=0.005
rseries_n INN OUTN 25 tc1=0.005
* noiseless 100 ohm termination
gterm OUTP OUTN OUTP OUTN 0.01
.ends osi_lna

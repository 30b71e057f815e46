* osi_lna known answer: 6 dB pi pad for 100 ohm differential
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rshunt_in INP INN 300.953
rseries_p INP OUTP 37.3518
rseries_n INN OUTN 37.3518
rshunt_out OUTP OUTN 300.953
* noiseless 100 ohm termination
gterm OUTP OUTN OUTP OUTN 0.01
.ends osi_lna

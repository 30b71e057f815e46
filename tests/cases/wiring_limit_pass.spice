* wiring case: one finger on each input, 1.99 ohm from each pin
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
Rload1 VDD OUTP 2000
Rload2 VDD OUTN 2000
X1 OUTP VDD INP__label0xt1 VSS sg13_lv_nmos w=1u l=0.13u
Rw1 INP INP__label0xt1 1.99
* source written first, as Magic may do
X2 INN__label1xt1 VDD OUTN VSS sg13_lv_nmos w=1u l=0.13u
Rw2 INN INN__label1xt1 1.99
.ends osi_lna

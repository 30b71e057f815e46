* wiring case: the INN device sits on INNER, a net whose name only begins like the pin's
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
Rload1 VDD OUTP 2000
Rload2 VDD OUTN 2000
X1 OUTP VDD INP__label0xt1 VSS sg13_lv_nmos w=1u l=0.13u
Rw1 INP INP__label0xt1 1.2
X2 OUTN VDD INNER VSS sg13_lv_nmos w=1u l=0.13u
Rw2 INN INNER 1.2
.ends osi_lna

* wiring case: 1.2 ohm on INP, 1.8 ohm on INN, node names in lower case
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
Rload1 VDD OUTP 2000
Rload2 VDD OUTN 2000
X1 OUTP VDD inp__a_10_20t3 VSS sg13_lv_nmos w=1u l=0.13u
Rw1 INP inp__a_10_20t3 1.2
X2 OUTN VDD inn__a_10_40t3 VSS sg13_lv_nmos w=1u l=0.13u
Rw2 INN inn__a_10_40t3 1.8
.ends osi_lna

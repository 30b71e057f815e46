* wiring case: the ports in another order than the schematic's, 1.2 ohm on INP and 1.8 ohm on INN
.subckt osi_lna VSS VDD IREP TRIM3 TRIM2 TRIM1 TRIM0 OUTN OUTP INN INP
Rload1 VDD OUTP 2000
Rload2 VDD OUTN 2000
X1 OUTP VDD INP__label0xt1 VSS sg13_lv_nmos
+ w=1u l=0.13u
Rw1 INP INP__label0xt1 1.2
X2 OUTN VDD INN__label1xt1 VSS sg13_lv_nmos w=1u l=0.13u
Rw2 INN INN__label1xt1 1.8
.ends osi_lna

* wiring case: two fingers on a chain from each pin, 0.5 ohm to the idle one and 1.5 ohm to the one
* that carries the current; the INP chain lists the worst finger first, the INN chain lists it last
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
Rload1 VDD OUTP 2000
Rload2 VDD OUTN 2000
X1 OUTP VDD INP__label0xt2 VSS sg13_lv_nmos w=1u l=0.13u
X2 OUTP VSS INP__label0xt1 VSS sg13_lv_nmos w=1u l=0.13u
Rw1 INP INP__label0xt1 0.5
Rw2 INP__label0xt1 INP__label0xt2 1.0
X3 OUTN VSS INN__label1xt1 VSS sg13_lv_nmos w=1u l=0.13u
X4 OUTN VDD INN__label1xt2 VSS sg13_lv_nmos w=1u l=0.13u
Rw3 INN INN__label1xt1 0.5
Rw4 INN__label1xt1 INN__label1xt2 1.0
.ends osi_lna

* osi_lna stand-in for the trim range study: replica 20 uA + 0.6 uA a weight, the MSB weighing 9, and M1 400 uA + 20 uA a code
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
* the trim bits count at their share of VDD
brep IREP VSS i = 20e-6 + 0.6e-6 * (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 9 * v(TRIM3)) / v(VDD)
* M1's source current, pushed out through INP
bm1 VDD INP i = 400e-6 + 20e-6 * (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / v(VDD)
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends osi_lna

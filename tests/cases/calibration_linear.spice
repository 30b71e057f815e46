* osi_lna stand-in for the calibration: a replica current of 20 uA + 0.6 uA a code at 27 C and 1.2 V
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS msb=8
* replica into IREP, 1 % a kelvin and in proportion to the supply; the trim bits count at their share of VDD
brep IREP VSS i = (20e-6 + 0.6e-6 * (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + {msb} * v(TRIM3)) / v(VDD))
+ * (1 + 0.01 * (temper - 27)) * v(VDD) / 1.2
* rest of the block, 1 mA a volt at 27 C and 1 % a kelvin
bcore VDD VSS i = 1e-3 * v(VDD) * (1 + 0.01 * (temper - 27))
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends osi_lna

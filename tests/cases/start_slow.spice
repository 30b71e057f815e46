* osi_lna stand-in for the start bench: a current that follows the supply through a time constant tau
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS tau=460n
* replica into IREP, 22 uA + 0.6 uA a code at 1.2 V, so the calibration takes code 12 (29.2 uA)
brep IREP VSS i = v(IREP) / 1.2 * (22e-6 + 0.6e-6 * (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / 1.2)
* rest of the block, 1 mA a volt of SLOW, which follows VDD through tau. ecopy charges cslow, so that
* current stays out of the supply.
ecopy COPY VSS VDD VSS 1
rslow COPY SLOW 1k
cslow SLOW VSS {tau / 1e3}
bcore VDD VSS i = 1e-3 * v(SLOW)
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends osi_lna

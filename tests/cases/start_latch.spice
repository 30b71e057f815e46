* osi_lna stand-in for the start bench: a latch that stays off from its zero state
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
* replica into IREP, 22 uA + 0.6 uA a code at 1.2 V, so the calibration takes code 12 (29.2 uA)
brep IREP VSS i = v(IREP) / 1.2 * (22e-6 + 0.6e-6 * (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / 1.2)
* Loop gain of 2 up to its 1 V clamp, and 1 pA of leakage. The only operating point is on (LOOP at 2 V), while
* from 0 V the loop grows by e in 1 ms and is still below 1e-8 V after 1.1 us.
bloop VSS LOOP i = 2e-6 * min(max(v(LOOP), 0), 1) + 1e-12
rloop LOOP VSS 1meg
cloop LOOP VSS 1n
* rest of the block, 1 mA a volt while the loop is on
bcore VDD VSS i = 1e-3 * v(VDD) * min(max(v(LOOP), 0), 1)
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends osi_lna

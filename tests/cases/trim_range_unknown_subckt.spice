* osi_lna stand-in whose replica is an instance of a subcircuit that does not exist
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
xrep IREP VSS missing_source
rinp INP VSS 50
rinn INN VSS 50
routp OUTP VSS 1k
routn OUTN VSS 1k
.ends osi_lna

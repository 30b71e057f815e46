* osi_lna known answer: gain of 8 with one zero at 1.99 GHz (1 kohm, 80 nH), rising
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
* 100 ohm input termination
rin INP INN 100
gin VSS zero INP INN 1m
rzero zero middle 1k
lzero middle VSS 80n
eoutp OUTP VSS zero VSS 4
eoutn OUTN VSS zero VSS -4
.ends osi_lna

* osi_lna stand-in for the tone bench: v(OUTP, OUTN) = a1 x + a2 x^2 + a3 x^3 with x = v(INP, INN)
* At ngspice's default reltol the B sources were left with errors of up to 4 uV at -35 dBm a tone, more
* than IM3 there (3 uV), so this circuit tightens reltol.
.options reltol=1e-6
.param a1=4 a2=0.01 a3=-8
.subckt osi_lna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IREP VDD VSS
rin INP INN 100
ex X VSS INP INN 1
boutp OUTP VSS v = 0.5 * (a1 * v(X) + a2 * v(X) * v(X) + a3 * v(X) * v(X) * v(X))
boutn OUTN VSS v = -0.5 * (a1 * v(X) + a2 * v(X) * v(X) + a3 * v(X) * v(X) * v(X))
.ends osi_lna

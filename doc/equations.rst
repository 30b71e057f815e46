Equations
=========

Block equations
---------------

The LNA is analysed as one half circuit. The balun holds the common mode of the pins at ground, so with a
differential drive (+1 on INP, -1 on INN) every node of the M2 side is the negative of its M1 twin, and the
half circuit carries INP, the gates of M1 and M3 and OUTP. ``flugmid.blocks.osi_lna.equations`` solves its
nodes at one frequency with every capacitance that the devices have at their bias point:

- the gate of M1 sees C1 to INN, Cgs1 to INP, Cgd1 to OUTP (which swings with the stage gain), Cgb1 and RB1;
- the gate of M3 sees C3 to INN, Cgs3 and Cgb3 to VDD, Cgd3 to OUTP and RB3;
- OUTP carries gm1, gmb1, gds1, gm3, gds3, RL, the 20 fF load, both drain junctions and both Cgd;
- INP carries the source current of M1, Cgs1, the source junction of M1, and C2 and C4 to the mirrored gates.

The gain is OUTP over INP, and the differential input impedance is 2 over the current into INP. The noise
form solves the same nodes with INP loaded by half the 100 ohm differential source, injects the white drain
noise of M1 and M3 and the thermal noise of RL, RB1 and RB3 one at a time, and doubles each power for the
mirror side. The noise factor is taken at the circuit temperature, as ngspice's own noise analysis takes it
(the 290 K conversion of the nf row belongs to the sp bench).

The thesis forms (Inductorless wideband zero-IF receiver front-end for WiMAX/LTE, section 4.2.2) are kept for
comparison. They assume gates that follow the opposite input exactly:

=====================  =============================  ======================================
Figure                 Thesis form                    What it leaves out
=====================  =============================  ======================================
Rin (differential)     (1/gm1)(1 + RL gds1/2)         gmb1, the gain across gds1, reactance
Av                     (2 gm1 + gm3) RL/2             Cgd1 times the gain on the gate node
F                      1 + gamma/2                    RL, RB, M3, the coupling ratio
=====================  =============================  ======================================

RL is the differential load there, so RL/2 is one side's 694 ohm. We take gamma as sid1 / (4 k T gm1) of
the table at the bias point, about 0.82.

Device figures and passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~

gm, gmb, gds, the gate and junction capacitances and the drain noise of M1 and M3 come from the gm/ID tables
(``doc/gmid.rst``) by VGS at the bias point, times the drawn width. The bias point itself (the voltages at the
terminals of M1 and M3) is read from an ngspice operating point of the schematic at each corner with the
trim code of the benches (8), because the calibration and the optimiser that will predict it come with later
steps. C1 to C4 follow the cap_cmim model (area and perimeter values of the corner), and RL and RB1 to RB4
follow the rppd subcircuit: the sheet resistance of the corner over the width widened by 12 nm, plus 35
ohm um over the width for each end. ``tests/test_predict.py`` holds both resistors against ngspice within
1e-4 at the three resistor corners.

Predictions against ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``flugmid predict`` runs the circuit of the ac bench (``benches/ac.sp``) on the schematic netlist at the seven
corners at 27 C and 1.2 V with a control block of its own: an operating point, an ac point at 2 GHz and a
noise point at 2 GHz. Rin is the real part of v(INP, INN) over the current through the bench's ammeter on
INP. NF is 10 log of the input-referred noise density squared over 4 k T 50 ohm of the port resistor. Each
extended form must lie within its tolerance, and a miss is printed, named ``flugmid:miss:predict_CORNER_FIGURE``
and must be listed in ``signoff/pending`` (``tests/test_predict.py`` holds the two lists equal). The thesis
forms are printed with their difference only.

==================  ==========  ===================================  ==================================
Figure              Tolerance   Worst extended form                  Thesis form
==================  ==========  ===================================  ==================================
Rin at 2 GHz        5%          -0.52% at ff_wcs (109.6 ohm)         +25.7% to +38.7%
gain at 2 GHz       0.5 dB      -0.074 dB at ff (19.48 dB)           +3.38 to +3.68 dB
NF at 2 GHz, 27 C   0.3 dB      +0.059 dB at ss (3.03 dB)            -1.44 to -1.57 dB
==================  ==========  ===================================  ==================================

These come from ``flugmid predict`` at commit 3d82f4c, after ``make``. No figure missed. The run also prints
the input reactance (-41.5 to -51.7 ohm in ngspice, predicted within 2.2%), the coupling ratios k1 (0.807
to 0.849) and k3, and the currents of M1 and M3 that the tables give at the bias voltages. M1's current agrees
within 0.07%. M3's comes out 4.9% to 23.7% high, because its fingers are 0.3 um wide and the table's 1 um,
so gm3 carries the same error. M3 supplies a small share of the gain, so the gain prediction holds anyway.

The tolerances tell the forms apart: the thesis gain misses 0.5 dB at every corner, as the design review
found (R8). The thesis noise factor misses by about 1.5 dB because it counts M1 alone. The same run prints
how the extended form splits F - 1 (about 1.02) between the sources at each corner. At tt M3 takes 0.478,
M1 0.281, RL 0.247 and the four bias resistors 0.011 together. M3's noise goes straight into the output, while
the cross-coupling cancels part of M1's (the ideal stage would give M1 gamma/2, about 0.41). M3's share rests
on its table figures, whose current is 15% high at tt, so the share may be overstated by as much. Any step that
lowers the NF therefore starts with gm3 and RL.

Equations
=========

The hand equations follow the thesis "Inductorless wideband zero-IF receiver front-end for WiMAX/LTE", a KTH
master thesis. The LNA's own equations live in ``flugmid/blocks/osi_lna/equations.py`` and are checked
against ngspice at every corner, and the generic cascade and capacitance equations live in
``flugmid/equations.py``, each checked against a worked example of the thesis before we use it on SG13G2.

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
(the 290 K conversion belongs to the sp bench, for which the nf row waits as ``osi_lna:spec:nf``).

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
trim code of the benches (8). The calibration waits for ``osi_lna:spec:calibration`` and the optimiser
that will predict the bias point for ``flugmid:optimiser:sizes``. C1 to C4 follow the cap_cmim model (area and perimeter values of the corner), and RL and RB1 to RB4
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

Link budget
-----------

A receiver chain is a list of stages, first stage first, each with its gain, noise figure and IIP3. The
cascaded gain is the sum of the gains in dB. The cascaded noise figure is Friis' equation, equation (5) of the
thesis (section 2.1.2), with power ratios:

.. code-block:: none

   F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...

The cascaded IIP3 is equation (46) of the thesis (section 4.2.2). The thesis writes it with amplitudes and
voltage gains squared, which is the same as the power form with power gains and IIP3 in mW:

.. code-block:: none

   1/IIP3 = 1/IIP3_1 + G1/IIP3_2 + G1 G2/IIP3_3 + ...

A stage of infinite IIP3, such as a passive duplexer, adds nothing to the sum but its loss still scales the
stages behind it. A noise figure below 0 dB is refused, and so is an infinite or missing gain.

``flugmid budget`` reads a budget file and prints one line for each cascaded figure of each chain: the value
found, the value the file gives under ``cascaded`` and the difference (found minus given). The default file
is ``tests/fixtures/thesis_link_budget.yaml``, which holds table 9 "Receiver link budget" (section 3.3.4) and
table 12 "Receiver chain performance" (section 7.1) of the thesis. ``--file`` names another file. For
example, one chain of two stages:

.. code-block:: yaml

   chain:
     stages:
       - {name: duplexer, gain_db: -2, nf_db: 2, iip3_dbm: .inf}
       - {name: LNA, gain_db: 25, nf_db: 5, iip3_dbm: -10}
     cascaded: {gain_db: 23, nf_db: 7, iip3_dbm: -8}
     specification: {gain_db: 35, nf_db: 8, iip3_dbm: -3}

Every stage needs all three figures. An infinite IIP3 is written ``.inf`` or as the words ``inf`` or
``infinity``. The ``specification`` row is optional and is read but not printed. A missing or garbled
file, an unknown key, a missing figure, a non-number and a noise figure below 0 dB are refused with exit
status 2 and one ``flugmid:`` line per problem.

The two thesis tables, recomputed by ``flugmid budget`` at commit 0649442:

========  ========  ======  ======  ==========  =============
Table     Figure    Found   Thesis  Difference  Specification
========  ========  ======  ======  ==========  =============
table 9   gain_db   35.00   35      +0.00       35
table 9   nf_db     7.11    7.2     -0.09       8
table 9   iip3_dbm  -14.81  -17     +2.19       -3
table 12  gain_db   36.60   36.6    +0.00       35
table 12  nf_db     8.02    8       +0.02       8
table 12  iip3_dbm  -18.38  -18.4   +0.02       -3
========  ========  ======  ======  ==========  =============

Table 12 agrees with the thesis to its printed digits. Table 9 does not, and the two IIP3 values show why.
The -17 dBm of table 9 is the cascade from the LNA on, without the duplexer in front (-16.81 dBm), while the
-18.4 dBm of table 12 includes the duplexer (without it, table 12 would give -20.38 dBm). The thesis notes
under table 12 that the duplexer's attenuation improves the IIP3, so we take the -17 dBm of table 9 as a
cascade that left the duplexer out. The test ``test_thesis_iip3_readings`` in ``tests/test_equations.py``
checks both readings (commit b1c4f66). We found no reading of table 9 that gives its 7.2 dB noise figure.
The full chain gives 7.11 dB and the chain without the duplexer 5.11 dB, so the thesis value is 0.09 dB
high, which we leave as it is.

Buffer input capacitance
------------------------

The buffer stage drives the I/Q mixers and loads the output of the gain stage, so its input capacitance
sets a pole of the gain stage. Section 6.2 of the thesis gives it as the Miller capacitance of the input
pair, equation (67), with the saturated-device estimates (68) to (70):

.. code-block:: none

   Cin = (Cgs + Cgd GB)/2
   Cgs = 2/3 Cox W L
   Cgd = Cox W L / 5        (an overlap LD of a fifth of L)
   Cin = Cgd (5/3 + GB/2)   (equation 71)

GB is the buffer's voltage gain, so the 3 dB of the thesis is GB = 10^(3/20) = 1.413. Cox is eps_ox/tox.

The thesis' worked example takes W = 40 um, the minimum length of its 90 nm process and Cox = 0.0117 F/m2,
and finds about 20 fF. We recover it with L = 90 nm (19.99 fF). A length of 80 nm would give 17.8 fF and
100 nm would give 22.2 fF, so 90 nm is the length the thesis used. This example is context only. The
20 fF load of our benches is the thesis' mixer input and stays as it is.

On SG13G2, ``flugmid buffer`` takes Cox from the kit's model files. The sg13_lv_nmos subcircuit places the
PSP model sg13g2_lv_nmos_psp (rfmode 0), whose ``epsroxo`` is 3.9 and whose ``toxo`` in
sg13g2_moslv_parm.lib is 2.2404 nm times the ``.param sg13g2_lv_nmos_toxo`` of the MOS corner section in
cornerMOSlv.lib (1.00 at tt, 1.04 at ss, 0.96 at ff). A missing file, section or parameter, or a value that
cannot be read, is refused. The device is 40 um wide, drawn as 40 fingers of 1 um at the minimum length of
0.13 um. The command then writes a small deck of that
device and runs one operating point through ngspice in ``build/buffer/<corner>/`` (``--work`` moves it,
``--corner`` picks the MOS corner, tt by default). The bias is VGS = VDS = 0.6 V, half the 1.2 V supply,
with VSB = 0 V and 27 C. There the device carries 0.735 mA with gm = 7.62 mS, so gm/ID is 10.4 S/A, which
is moderate inversion, and its intrinsic Cgd of 0.17 fF shows that it is saturated.

The ngspice figures are the OSDI operating-point values of the device. Cgs is cgs + cgsol, Cgd is
cgd + cgdol, and Cgg adds cgb. Figures at tt, printed by ``flugmid buffer`` at commit 0649442, in fF:

==========================  =======  =======  ==========
Quantity                    Formula  ngspice  Difference
==========================  =======  =======  ==========
Cgs                         53.43    30.40    +23.03
Cgd                         16.03    16.71    -0.68
Cgs + Cgd against Cgg       69.46    48.69    +20.78
Cin (71) against Cgg        38.04    48.69    -10.65
Cin (67), ngspice Cgs, Cgd  38.04    27.00    +11.04
==========================  =======  =======  ==========

Cox is 15.41 fF/um2 at tt, so Cox W L is 80.15 fF, five times the formula's Cgd. The ngspice parts are cgs
12.78, cgsol 17.62, cgd 0.17, cgdol 16.54 and cgb 1.58 fF. The row of Cin against Cgg does not compare like
with like, because equation (67) halves the sum of Cgs and GB times Cgd, while Cgg is the device's whole gate
capacitance. The other rows do.

The formula's Cgd is within 4% of the model's, because the model's overlap length ``lap`` (29.4 nm) is
close to the fifth of L (26 nm) that the thesis assumes. Cgs is where the formula fails. The model's
intrinsic Cgs is 12.78 fF against the 53.43 fF of 2/3 Cox W L. The model's channel is the drawn length less
``lap`` on each side and less ``dlq`` (13.7 nm for the charge), so 2/3 Cox W L with the drawn L counts the
overlap areas twice, and at this bias the channel is in moderate inversion rather than strong. With the
overlap parts, ngspice's Cgs is 30.40 fF. The formula therefore overestimates Cgg by 43% and Cin by 41%, and
for sizing on SG13G2 Cin should be taken from the gm/ID tables or an operating point, with equation (67).

The other corners move every figure by a few percent and leave the picture unchanged (same command and
commit, with ``--corner``):

======  ============  ===========  =========  ========================
Corner  Cox (fF/um2)  Cin (71)     Cgg        Cin (67), ngspice parts
======  ============  ===========  =========  ========================
ss      14.82         36.57        45.42      25.19
tt      15.41         38.04        48.69      27.00
ff      16.06         39.62        51.92      28.83
======  ============  ===========  =========  ========================

The tests run the tt point and hold the ratios formula/ngspice for Cgs + Cgd against Cgg, and for Cin (71)
against Cin (67) with ngspice's parts, between 1.2 and 1.75, and the ratio for Cgd between 0.8 and 1.25.
The ratios found are 1.43, 1.41 and 0.96. A factor of 2 on either side of any of them (the kit's Cox read
wrong, or an overlap counted twice) moves it to 0.7 or 2.8, or to 0.48 or 1.9 for Cgd, well outside its
band. The sf and fs corners, other temperatures and other biases were not run, and no buffer circuit exists
yet, so Cin has not been measured on a circuit with its real gain.

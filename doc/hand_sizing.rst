Hand sizing of the OSI LNA
==========================

The block is sized from a hand calculation for the first layout, with the trim word held at mid-scale
(code 8). The benches now calibrate every corner to one replica current (Calibration target below). The sizes live in ``specs/osi_lna_sizes.yaml`` and both the netlist template and the layout script
read them. The bias network was resized afterwards from a mismatch study (``doc/bias_mismatch.rst``).

Core
----

M1 and M2 are 24 fingers of 2.0 um at 0.13 um, 0.91 mA each at tt. M3 and M4 are 24 fingers of 0.6 um, so
the replica can be one finger of each (1/24). Each load is a 700 ohm rppd. The first sizes had 48 fingers of
1.0 um and 0.3 um, and halving the fingers halved the model instances of the core in the extracted netlist
(``doc/design_review.rst``, M5). The output common mode then sits near
0.71 V at 1.2 V, which keeps M3 in saturation (the first attempt at 0.17 V across M3 put it in triode and
lost 6 dB of gain).

The coupling ratio comes from the whole gate node. With the input driven differentially (+1 on INP, -1 on
INN) and A the stage gain, the gate of M1 obeys

.. math::

   k = \frac{C_1 - C_{gs} - A\,C_{gd}}{C_1 + C_{gs} + C_{gd} + C_{gb}}

with the overlap capacitances included in Cgs and Cgd. Cgd times the gain is the term that the thesis forms
leave out. The gain follows from the output node with gds1, gds3 and gmb1 included,

.. math::

   A = \frac{g_{m1}(1 + k) + g_{mb1} + g_{ds1} + g_{m3} k_3}{g_{ds1} + g_{ds3} + 1/R_L + j\omega C_{out}}

and ``flugmid.blocks.osi_lna.equations.half_circuit`` solves the three nodes together at 2 GHz. C1 to C4 are
32 um by 32 um cap_cmim (about 1.5 pF). Going from 24 um to 32 um improved the worst schematic S11 by about
0.3 dB, and 36 um added less than 0.2 dB more.

================================  ===========  ==========  =====================
Quantity at tt, 27 C, 1.2 V        hand         ngspice     thesis form
================================  ===========  ==========  =====================
coupling ratio of M1 (k1)          0.831        0.832
coupling ratio of M3 (k3)          0.957        0.957
differential gain at 2 GHz         19.58 dB     19.56 dB    23.15 dB
================================  ===========  ==========  =====================

The hand and ngspice columns are printed by ``pytest -s tests/test_review.py -k r8`` on the schematic netlist
at commit 54f7cc1, and the thesis form Av = (2 gm1 + gm3) RL/2 by ``flugmid predict`` at the same commit. The
thesis form overestimates the gain by 3.6 dB, as the design review found.

M1 from the gm/ID tables
------------------------

At its tt bias point (27 C, 1.2 V, code 8) the probe deck gives M1 a gm/ID of 10.395 S/A at VDS = 0.7037 V
and VSB = 0. The look-up (``doc/gmid.rst``) at that gm/ID and L = 0.13 um puts VGS at 0.5839 V, and its
values per unit width times the 48 um of M1 compare with the probe's operating point as follows:

========  ===========  ===========  ==========
Quantity  look-up      ngspice      difference
========  ===========  ===========  ==========
gm1       9.4524 mS    9.4524 mS    +0.00%
gds1      0.48921 mS   0.48914 mS   +0.01%
Cgs1      36.231 fF    36.151 fF    +0.22%
Cgd1      19.742 fF    19.662 fF    +0.40%
Cjd1      8.6601 fF    8.6598 fF    +0.00%
========  ===========  ===========  ==========

These are printed by ``pytest -s tests/test_gmid.py -k m1`` at commit 54f7cc1. The same look-up on the
command line is:

.. code-block:: none

   flugmid lookup --device sg13_lv_nmos --corner tt --temp 27 --l 0.13 --vds 0.7037 --vsb 0 --gm-id 10.395 gm_w gds_w cgs_w

Its values are per metre of width. The tables hold a device of 20 fingers of 2 um, because the kit's model
gives each finger a fixed overlap (``doc/gmid.rst``, Quantities). ``flugmid predict`` uses these figures
for the gain, Rin and NF at every corner (``doc/equations.rst``).

Bias and trim
-------------

A constant-gm cell (MN1, MN2 at K = 4, MP1, MP2, all L = 4 um) sets the reference current. MN1 and MN2 are
10 and 40 fingers of 2 um, MP1 and MP2 two fingers of 10 um each. Its resistor is an rppd (RR, 7.15 um) in
series with four rsil segments (RS1 to RS4, 104.5 um each, tc1 of 170 and 3100 ppm/K in the kit's models), so
the resistance rises with temperature and the current rises less than a plain rppd would give. The start-up
device MS1 injects current from NB into NA while NS is high. MS2 (0.3 um by 10 um) pulls NS up weakly and
MS3 pulls it down once NA is up, so MS1 is off in normal operation.

The reference NMOS were 20 and 80 fingers of 1 um in the first sizes. The kit's model gives a wider finger
less current at the same bias, while M1 in 2 um fingers carries more than in 1 um fingers, so both moved the
core current. The resistors were lengthened by 10% to re-centre it: the op bench on the schematic at tt,
27 C and 1.2 V gives 1.899 mA, of which 29.8 uA is the replica, against 1.875 mA with a 14.6 uA replica for
the first sizes (``signoff sim signoff/osi_lna.toml op --corner tt --schematic`` at commits b01a3c9 and
54f7cc1).

The trim mirror sinks (17 + code) unit currents from the VBP diode MPD. Each unit is an NMOS at L = 3 um with
an NMOS switch below it, and the base has a switch tied on, so every branch sees a series device. The units
keep one finger of 1 um each so that the bits stay binary, while each switch is one wide finger (the base's
two). MPD (3 fingers of 0.3 um) sets VBP for M3 and M4 at a ratio of 16. MPX (3 fingers of 0.46 um at
0.18 um) mirrors MPD into the VBN diode MND, and MND (one finger of 1.0 um) sets M1 and M2 at a width ratio
of 48. The reference, trim and diode branches each carry less than 1/40 of the M1 current
(``doc/bias_mismatch.rst``, Operating point and the 1/40 rule), which no longer applies to the replica.

The replica (MR1, one 2 um finger, MR3, one 0.6 um finger, and a 32.525 um rppd of 24 times RL) is a 1/24
copy of one output branch with the core's own fingers, so its drain follows OUTP
(``doc/design_review.rst``, replica tracking).

Calibration target
------------------

At wafer test the chip takes the smallest code whose replica current reaches the target, 28.8 uA
(``test.replica_target_ua`` in ``specs/osi_lna.yaml``, read by the benches, ``flugmid calibrate`` and the
tests). The trim bench on the R and C netlist at 27 C and 1.2 V gives the range of each corner, and the op
bench the code that its search finds (``signoff run signoff/osi_lna.toml`` at commit df06c99):

========  ==========  ==========  ========  ======  ==========  ============  ========
Corner    code 0      code 15     LSB       span    code        replica       error
========  ==========  ==========  ========  ======  ==========  ============  ========
tt        23.67 uA    32.22 uA    0.570 uA  1.361   9           29.16 uA      0.63 LSB
ss        22.36 uA    29.78 uA    0.494 uA  1.332   13          28.94 uA      0.27 LSB
ff        26.04 uA    36.14 uA    0.674 uA  1.388   4           29.11 uA      0.46 LSB
sf        21.80 uA    30.15 uA    0.557 uA  1.383   13          29.19 uA      0.70 LSB
fs        25.91 uA    34.72 uA    0.587 uA  1.340   5           29.23 uA      0.73 LSB
ss_bcs    26.81 uA    36.06 uA    0.617 uA  1.345   3           28.95 uA      0.25 LSB
ff_wcs    21.56 uA    29.68 uA    0.541 uA  1.377   14          29.22 uA      0.78 LSB
========  ==========  ==========  ========  ======  ==========  ============  ========

The replica current grows less with each code as the code rises. The steps near code 0 are about 1.19 LSB
and those near code 15 about 0.85 LSB, so the trim reads 0.19 to 0.20 LSB of step error at every corner. A
sweep of the 16 codes on the schematic at tt, 27 C and 1.2 V (a deck written for the purpose at commit
37e8f0a) places the bend. The currents of MPD and MR3 keep every step within 1.5 % of their mean step, while
those of MR1 and M1 take 1.125 of theirs in the first step and 0.90 in the last, so the bend lies in the VBN
branch (MPX into MND). The replica current is MR1's less MR3's, which makes its bend larger still (1.19 and
0.85). With the LSB taken from the end points, a corner that lands
on a large step just above the target can read more than 1 LSB of error. We chose the target for the
largest margin at all seven corners together: 28.8 uA leaves every error at least 0.21 LSB from either end
of the calibration row's 0 to 1 LSB (ss_bcs at 0.25 LSB, ff_wcs at 0.78 LSB). Half an LSB below the replica current at tt, code 8 (28.33 uA) would
have put tt at code 8, but ss_bcs would have landed on code 3 with 1.06 LSB. The target sits 3 % below
ff_wcs's code 15, so the corners alone leave little range for mismatch, which the resize of the replica and
the trim must give.

Current budget
--------------

The budget line is taken at the calibrated code, at 85 C and 1.32 V, where the current is highest at every
corner. It multiplies the calibrated current at the test condition by the measured drift factor, by one step
of the trim for a die that lands just above its target, and by the tracking error of the calibrated core
over mismatch. At ff_wcs, the corner with the highest current:

================================================  ============  ==========================================
Factor                                            value         source
================================================  ============  ==========================================
supply current at code 14, 27 C, 1.2 V            1.913 mA      trim sweep of the R and C netlist
drift to 85 C, 1.32 V with the code held          1.177         ``drift_hot``, 1.177 to 1.201 over corners
one step of the trim at the landing code          1.030         largest step, 3.03 % at ff, code 4
three sigma of the calibrated M1 current          1.21          7.0 to 7.7 % sigma, M1 92 % of the supply
line                                              2.81 mA       limit 3 mA
================================================  ============  ==========================================

The first two give 2.252 mA, the ``current`` row's worst point, and the whole line 2.81 mA. The
``current_mismatch`` row reads 2.715 mA at ff, 85 C, 1.32 V, sample 1, because the samples also draw their
own core currents. The supply current at each landing code and the step below it come from the trim sweep
of the first trials on the extracted netlist (decks written for the purpose at commit 0696a07, on these
sizes, ``doc/bias_mismatch.rst``, First trials), the drift factors and the current rows from
``signoff run signoff/osi_lna.toml`` at commit df06c99 (the Results of ``doc/benches.rst``), and the sigma
from ``study/trim_range.py`` at tt, ss_bcs and ff_wcs (``doc/bias_mismatch.rst``, Resize). The first budget
line allowed a drift factor of 1.12 at -40 C. The measured factor at 85 C is larger, 1.177 to 1.201, because
M1's drain follows VDD, so the supply step alone raises the current through M1's output conductance,
whatever the reference does. The line still holds, because the calibrated current is lower than the first
line assumed. The cold factor, -40 C and 1.32 V over the test condition, is printed as ``drift_cold``.

The drift bench was checked against separate op runs at ss_bcs (with the sizes before the mismatch resize):
2.4826 mA at the test condition, 1.0667 to 85 C and 1.1803 to -40 C from the op bench against 1.0668 and
1.1803 from the drift bench.

Results after extraction
------------------------

These figures come from ``signoff run signoff/osi_lna.toml`` at commit 7a70971, on the netlist extracted
from the redrawn layout with R and C (code 8, all 28 points, and 40 samples for the mismatch rows). Gain,
flatness and the current rows read the same as in ``make test`` at commit 54f7cc1. The schematic figures of
the first sizes are in ``doc/bias_mismatch.rst``, and the benches are described in ``doc/benches.rst``.

================  ==========================  ===============================  =====================
Row               worst                       point                            first layout, C only
================  ==========================  ===============================  =====================
gain              16.49 dB (limit 15)         sf, 85 C, 1.08 V                 16.69 dB
flatness          1.344 dB (limit 3)          ss, -40 C, 1.08 V                1.362 dB
s11               -11.08 dB (limit -10)       ff_wcs, 85 C, 1.08 V             not run
nf                4.115 dB (limit 4.5)        sf, 85 C, 1.08 V                 not run
iip3              +2.63 dBm (limit -5)        ff, 85 C, 1.08 V                 not run
current           2.421 mA (limit 3)          ff, 85 C, 1.32 V                 2.514 mA
current_mismatch  2.721 mA (limit 3)          ff, 85 C, 1.32 V, sample 31      2.870 mA
gain_mismatch     15.41 dB (limit 15)         ss, 85 C, 1.08 V, sample 35      not run
flatness_wide     4.47 dB (stretch, limit 3)  ss, -40 C, 1.08 V                4.50 dB
================  ==========================  ===============================  =====================

The first layout's figures come from ``make test`` at commit 416fbbc. With R and C extracted that layout
gave 14.66 dB of gain at sf, 85 C, 1.08 V, because of the wiring in series with the inputs
(``doc/layout.rst``), and the S11 and NF estimate of ``study/rf_estimate.py`` read -9.30 dB and 4.80 dB at
its worst points. On the redrawn layout that estimate (commit 54f7cc1) gives -11.08 dB and 4.12 dB at the
same points as the sp bench.

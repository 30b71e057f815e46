Hand sizing of the OSI LNA
==========================

The block is sized from a hand calculation for the first layout, with the trim word held at mid-scale
(code 8). The sizes live in ``specs/osi_lna_sizes.yaml`` and both the netlist template and the layout script
read them. The bias network was resized afterwards from a mismatch study (``doc/bias_mismatch.rst``).

Core
----

M1 and M2 are 48 fingers of 1.0 um at 0.13 um, 0.90 mA each at tt. M3 and M4 are 48 fingers of 0.3 um, so
the replica can be one finger of each (1/48). Each load is a 700 ohm rppd. The output common mode then sits near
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
coupling ratio of M1 (k1)          0.832        0.833
coupling ratio of M3 (k3)          0.959        0.958
differential gain at 2 GHz         19.54 dB     19.52 dB    23.0 dB
================================  ===========  ==========  =====================

The hand and ngspice columns are printed by ``pytest -s tests/test_review.py -k r8`` on the schematic netlist
at commit 416fbbc. The thesis form Av = (2 gm1 + gm3) RL/2, with gm1 = 9.28 mS, gm3 = 1.81 mS and 694 ohm
from the same operating point, overestimates the gain by 3.5 dB, as the design review found.

M1 from the gm/ID tables
------------------------

At its tt bias point (27 C, 1.2 V, code 8) the probe deck gives M1 a gm/ID of 10.264 S/A at VDS = 0.7143 V
and VSB = 0. The look-up (``doc/gmid.rst``) at that gm/ID and L = 0.13 um puts VGS at 0.5962 V, and its
values per unit width times the 48 um of M1 compare with the probe's operating point as follows:

========  ===========  ===========  ==========
Quantity  look-up      ngspice      difference
========  ===========  ===========  ==========
gm1       9.2748 mS    9.2752 mS    -0.00%
gds1      0.47781 mS   0.47761 mS   +0.04%
Cgs1      36.351 fF    36.072 fF    +0.77%
Cgd1      19.898 fF    19.621 fF    +1.41%
Cjd1      8.8373 fF    8.8363 fF    +0.01%
========  ===========  ===========  ==========

These are printed by ``pytest -s tests/test_gmid.py -k m1`` at commit 0991f71. The same look-up on the
command line is:

.. code-block:: none

   flugmid lookup --device sg13_lv_nmos --corner tt --temp 27 --l 0.13 --vds 0.7143 --vsb 0 --gm-id 10.264 gm_w gds_w cgs_w

Its values are per metre of width. The tables hold a device of 20 fingers of 1 um, because the kit's model
gives each finger a fixed overlap (``doc/gmid.rst``, Quantities). ``flugmid predict`` uses these figures
for the gain, Rin and NF at every corner (``doc/equations.rst``).

Bias and trim
-------------

A constant-gm cell (MN1, MN2 at K = 4, MP1, MP2, all L = 4 um) sets the reference current. Its resistor is
an rppd in series with four rsil segments (tc1 of 170 and 3100 ppm/K in the kit's models), so the
resistance rises with temperature and the current rises less than a plain rppd would give. The start-up
device MS1 injects current from NB into NA while NS is high. MS2 (0.3 um by 10 um) pulls NS up weakly and
MS3 pulls it down once NA is up, so MS1 is off in normal operation.

The trim mirror sinks (17 + code) unit currents from the VBP diode MPD. Each unit is an NMOS at L = 3 um with
an NMOS switch below it, and the base has a switch tied on, so every branch sees the same series device.
MPD (3 fingers of 0.3 um) sets VBP for M3 and M4 at a ratio of 16. MPX (3 fingers of 0.46 um at 0.18 um)
mirrors MPD into the VBN diode MND, and MND (one finger of 1.0 um) sets M1 and M2 at a ratio of 48. Every
bias branch carries less than 1/40 of the M1 current at all 28 points (``doc/bias_mismatch.rst``,
Operating point and the 1/40 rule).

The replica (MR1, MR3 and a 64.3 um rppd) is a 1/48 copy of one output branch, so its drain follows OUTP
(``doc/design_review.rst``, R3).

Current budget
--------------

The budget line, its factors and the calibrated current over mismatch are in ``doc/bias_mismatch.rst``.
The ``drift`` bench moves one run with the code held at 8 from the test condition to 85 C and to -40 C at
1.32 V, and its factors are printed as the stretch rows ``drift_hot`` and ``drift_cold`` (limit 1.12, the
factor that the first budget line allowed):

==============  =======================  =========================================
Factor          worst over the corners   note
==============  =======================  =========================================
85 C, 1.32 V    1.186 (sf)               1.168 to 1.186, above 1.12
-40 C, 1.32 V   1.066 (ss)               1.046 to 1.066
==============  =======================  =========================================

These come from ``make test`` (``signoff run signoff/osi_lna.toml``) at commit 416fbbc, on the netlist
extracted with capacitance only. M1's drain follows VDD, so the supply step alone raises the current
through M1's output conductance, whatever the reference does. The current rows still hold, because the
calibrated current is lower than the first budget line assumed. The drift bench was checked against
separate op runs at ss_bcs (before the resize): 2.4826 mA at the test condition, 1.0667 to 85 C and 1.1803
to -40 C from the op bench against 1.0668 and 1.1803 from the drift bench.

Results after extraction
------------------------

These figures come from ``make test`` at commit 416fbbc, which ran ``signoff run signoff/osi_lna.toml`` on
the netlist extracted from the first layout with capacitance only (code 8, all 28 points). Sign-off now
extracts R and C, and the figures of the redrawn layout will replace these (``doc/design_review.rst``, M4).
The schematic figures of the same sizes are in ``doc/bias_mismatch.rst``.

================  =============================  =========================
Row               worst                          point
================  =============================  =========================
gain              16.69 dB (limit 15)            sf, 85 C, 1.08 V
flatness          1.362 dB (limit 3)             ss, -40 C, 1.08 V
current           2.514 mA (limit 3)             ff, 85 C, 1.32 V
current_mismatch  2.870 mA (limit 3)             ff, 85 C, 1.32 V, sample 36
flatness_wide     4.50 dB (stretch, limit 3)     ss, -40 C, 1.08 V
================  =============================  =========================

Extraction costs about 2 dB of gain and 1 dB of flatness against the schematic. The wiring capacitance
that matters and the area are listed in ``doc/layout.rst``. S11, NF and IIP3 have no bench yet, and their
rows wait for ``osi_lna:spec:s11``, ``osi_lna:spec:nf`` and ``osi_lna:spec:iip3``. S11 is the row at
risk, because the resize for mismatch lowered the M1 current.

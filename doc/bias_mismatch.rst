Bias network over mismatch
==========================

The bias chain of the LNA sets the core current at a fixed trim code, so its mismatch goes straight into the
``current_mismatch`` row (40 fixed-seed samples at code 8, every corner, -40 C and 85 C, 1.32 V). With the
first sizes some samples drew more than 3 mA, mostly at ss_bcs and -40 C, and the resize below brings every
sample under 3 mA (see current_mismatch per corner below). Four devices changed, all in
``specs/osi_lna_sizes.yaml`` (commit 87a0fa4):

======  ==================  ====================  =============================================
Device  before (W/L, ng)    after (W/L, ng)       reason
======  ==================  ====================  =============================================
MN1     10 / 2.0 um, 10     20 / 4.0 um, 20       same W/L and four times the area in the
MN2     40 / 2.0 um, 40     80 / 4.0 um, 80       constant-gm reference
MP1     10 / 2.0 um, 10     20 / 4.0 um, 20
MP2     10 / 2.0 um, 10     20 / 4.0 um, 20
MPX     2.6 / 0.5 um, 2     1.38 / 0.18 um, 3     corner and temperature spread, trim coverage
======  ==================  ====================  =============================================

The resize kept the reference in 1 um fingers. The same W and L drawn in 4 um fingers (ng of 5, 20, 5 and
5) was tried for a shorter layout, but it lowered the supply current at tt, 27 C, 1.2 V from 1.88 mA to
1.65 mA. Every other device, the core included, was as it was. The study below describes those sizes.

Later, to halve the model instances of the extracted netlist, the reference NMOS were drawn in 2 um fingers
and the PMOS in 10 um fingers, with the reference resistors lengthened to bring the current back, and the
core and replica in 2 um and 0.6 um fingers (``doc/hand_sizing.rst``, Core and Bias and trim). The
``current_mismatch`` row still holds after R and C extraction (``doc/hand_sizing.rst``, Results after
extraction), but the study has not been run again on these sizes.

How the study works
-------------------

``study/mismatch.py`` writes its own operating-point decks around the schematic netlist, one ngspice process
with one thread per sample, three at a time, each in its own folder under ``build/study``. The decks load the
same ``_mismatch`` sections of the kit's corner libraries as ``signoff sim --samples`` and set
``.option seed=N``, so seed N is sample N of the sign-off run (seed 1 at tt, -40 C, 1.32 V gives 2.5365 mA in
both, with the replica added back to the sign-off figure). The supply current is counted as ``-i(vdd)``,
which includes the replica.

To find a group's share, a study copy of the netlist carries ``mm_ok=0`` on every instance outside that
group, which switches off the kit's random terms for those devices. Resistors count with the group whose
current they set (RR and RS1 to RS4 with the reference, RLR with the replica, RL and RB with the core). Note
that switching devices off changes which random numbers the others draw, so the group runs are independent
sets of 40 samples and their variance shares add up to 1 only within the sampling error.

Share of the spread at tt, 27 C, 1.2 V, code 8
----------------------------------------------

Sigma over mean of M1's drain current, of the replica current (IREP) and of their ratio, with all mismatch
on and with one group on at a time. The share is the group's variance over the total.

===============  ===============  ===============  ===============  ===============  ===============  ===============
Group            M1 before        M1 after         replica before   replica after    ratio before     ratio after
===============  ===============  ===============  ===============  ===============  ===============  ===============
all              7.10 %           7.86 %           13.50 %          13.92 %          10.44 %          10.82 %
reference        1.47 % (0.04)    1.02 % (0.02)    1.05 % (0.01)    0.82 % (0.00)    0.42 % (0.00)    0.20 % (0.00)
trim mirror      0.34 % (0.00)    0.42 % (0.00)    0.25 % (0.00)    0.34 % (0.00)    0.10 % (0.00)    0.08 % (0.00)
MPD and MPX      2.96 % (0.17)    4.50 % (0.33)    2.24 % (0.03)    4.30 % (0.10)    0.92 % (0.01)    0.83 % (0.01)
MND              6.56 % (0.85)    6.90 % (0.77)    8.19 % (0.37)    8.34 % (0.36)    1.68 % (0.03)    1.47 % (0.02)
replica          0.00 % (0.00)    0.00 % (0.00)    8.96 % (0.44)    9.21 % (0.44)    9.00 % (0.74)    9.25 % (0.73)
core             1.61 % (0.05)    1.73 % (0.05)    0.00 % (0.00)    0.00 % (0.00)    1.61 % (0.02)    1.73 % (0.03)
===============  ===============  ===============  ===============  ===============  ===============  ===============

The before columns come from the sizes of commit d364b43, netlisted into ``build/study/before`` and run with
``python study/mismatch.py groups --netlist build/study/before/osi_lna.spice --out build/study/before``. The
after columns come from ``python study/mismatch.py groups`` at commit 1d50305. Split by device (same command
with ``--devices``, before), MND gives 6.6 %, MPD 3.0 %, M1 1.6 %, MN1 1.3 % and MPX 0.9 % of M1's current,
and MR1 gives 8.7 % of the replica current.

Why the large terms stay
------------------------

The spread of M1's current comes from MND, MPD and M1, all at L = 0.13 um, and none of them can grow:

* MND and MPD must stay at 0.13 um to track M1 and M3. With MND at 2.0 / 0.26 um (same W/L) M1 fell from
  1027 uA to 247 uA at tt. With the new reference and MPD at 1.8 / 0.26 um, M3 fell from 202 uA to 136 uA.
* At 0.13 um a wider MND or MR1 carries more current in proportion, and both already carry 1/48 of M1
  against the limit of 1/40 for a bias branch. MPD would pass 1/40 at ff, 85 C, 1.08 V with a fourth finger.
* The kit's length term (2 nm sigma on every instance, independent of its width) does not shrink with more
  fingers either.

So the resize instead lowers the spread of the code 8 current over corners and temperature, which is what
the row adds the mismatch to. A shorter MPX follows MPD more closely over process, and the mirror gain no
longer rises in the cold (see the factors at -40 C in Current budget at ss_bcs below). The price is MPX's own mismatch (0.25 um2 in place of 1.3 um2), which raises the MPD and MPX share of M1's
spread from 3.0 % to 4.5 %. With the longer reference alone (MPX unchanged) the ss_bcs, -40 C, 1.32 V current
fell from 1.374 to 1.314 times the tt current, and the reference's share falls from 1.5 % to 1.0 %. MPX's
width sets the current at code 8. These trial sizes were run with ``python study/mismatch.py points`` and
``trim`` on scratch netlists and are not committed.

Operating point and the 1/40 rule
---------------------------------

Without mismatch, at code 8 (``python study/mismatch.py points``, commit 1d50305):

=================================  ==============  ==============
Point                              before          after
=================================  ==============  ==============
supply at tt, 27 C, 1.2 V          2.132 mA        1.875 mA
M1 at tt, 27 C, 1.2 V              1027 uA         904 uA
highest supply (28 points)         2.930 mA        2.514 mA
                                   ss_bcs, -40 C,  ff, 85 C,
                                   1.32 V          1.32 V
lowest supply (28 points)          1.639 mA        1.374 mA
                                   ff_wcs, 85 C,   ss, -40 C,
                                   1.08 V          1.08 V
largest bias branch over M1        1/43.4 (MND)    1/47.5 (MND)
=================================  ==============  ==============

The before column is the same command with ``--netlist build/study/before/osi_lna.spice``.

Current budget at ss_bcs
------------------------

After calibration at 27 C and 1.2 V the ss_bcs part sits at code 2 (replica 14.654 uA against a target of
14.645 uA) and draws 1.782 mA. From there the hot point is the higher one:

   1.782 mA (27 C, 1.2 V, code 2) x 1.180 (85 C, 1.32 V) x 1.029 (one LSB) = 2.164 mA

and at -40 C the factor is 1.064. One LSB is the supply step of one code at ss_bcs (0.0516 mA). Tracking is
the remaining factor. Over the seven corners the load current over the replica current moves by 0.28 %, so
the corners cost nothing, but the mismatch of the replica moves the calibrated core current by up to +23.8 %
(Calibrated core current below), which gives 2.164 mA x 1.238 = 2.68 mA. With the old sizes the same line reads 2.024 mA
(code 0, where the replica is still 16.348 uA against 15.913 uA) x 1.190 (-40 C, 1.32 V) x 1.027 = 2.474 mA,
and the calibration can't reach the target there at all. These factors come from ngspice runs of the study
deck at commit 1d50305 (``mismatch.deck`` at ss_bcs with the calibrated code, 27 C and 1.2 V against -40 C and
85 C at 1.32 V).

current_mismatch per corner
---------------------------

Worst of the 40 samples at code 8, 1.32 V. The sign-off column is
``signoff run signoff/osi_lna.toml --only spec`` at commit 1d50305, which uses the op bench as it stood
then and so leaves out the replica current (about 0.02 mA). The study columns count the whole supply
(``python study/mismatch.py corners``, commit 1d50305, with ``--netlist build/study/before/osi_lna.spice``
for the old sizes).

========  =====  ==================  ==================  ================
Corner    Temp   study, before       study, after        sign-off, after
========  =====  ==================  ==================  ================
tt        -40 C  3.053 mA (seed 11)  2.420 mA (seed 11)  2.400 mA
tt         85 C  2.721 mA (seed 11)  2.587 mA (seed 40)  2.567 mA
ss        -40 C  2.969 mA (seed 11)  2.230 mA (seed 11)  2.211 mA
ss         85 C  2.615 mA (seed 11)  2.356 mA (seed 40)  2.338 mA
ff        -40 C  3.214 mA (seed 11)  2.727 mA (seed 11)  2.704 mA
ff         85 C  2.893 mA (seed 11)  2.926 mA (seed 40)  2.905 mA
sf        -40 C  2.948 mA (seed 11)  2.299 mA (seed 11)  2.279 mA
sf         85 C  2.612 mA (seed 11)  2.479 mA (seed 40)  2.460 mA
fs        -40 C  3.180 mA (seed 11)  2.569 mA (seed 11)  2.547 mA
fs         85 C  2.844 mA (seed 11)  2.715 mA (seed 40)  2.694 mA
ss_bcs    -40 C  3.513 mA (seed 11)  2.721 mA (seed 40)  2.699 mA
ss_bcs     85 C  3.124 mA (seed 11)  2.899 mA (seed 40)  2.877 mA
ff_wcs    -40 C  2.687 mA (seed 11)  2.217 mA (seed 11)  2.199 mA
ff_wcs     85 C  2.397 mA (seed 11)  2.366 mA (seed 40)  2.347 mA
========  =====  ==================  ==================  ================

Before, 29 samples were above 3 mA (22 of them at ss_bcs, -40 C). After, none are, and the margin at the
worst sample (ff, 85 C) is 2.5 %.

The same sign-off run has the schematic rows at all 28 points: gain at least 18.50 dB (sf, 85 C, 1.08 V),
flatness at most 0.452 dB (ss, -40 C, 1.08 V) and current at most 2.495 mA (ff, 85 C, 1.32 V).

Trim range over the corners
---------------------------

The target is the replica current at tt, 27 C, 1.2 V and code 8, and each corner must reach it with one of
the 16 codes (``python study/mismatch.py trim``, commit 1d50305, and the same with the old netlist).

========  =======================  =======================
Corner    before: code, replica    after: code, replica
========  =======================  =======================
tt        8, 15.913 uA             8, 14.645 uA
ss        8, 16.098 uA             12, 14.697 uA
ff        8, 16.012 uA             4, 14.707 uA
sf        13, 15.920 uA            12, 14.700 uA
fs        4, 16.102 uA             5, 14.908 uA
ss_bcs    out of range (code 0     2, 14.654 uA
          gives 16.348 uA)
ff_wcs    out of range (code 15    15, 14.834 uA
          gives 14.870 uA)
========  =======================  =======================

Note that ff_wcs now needs the last code, with 1.3 % to spare. The trim changes the replica current far less
than the unit count suggests (code 0 to 15 spans 0.82 to 1.13 of code 8 at tt, not 0.68 to 1.28), because
M3 follows the trim in full while M1 follows it only in part.

Calibrated core current
-----------------------

The case to answer is that the replica's own mismatch sets the core current after calibration while no
binding row samples it. ``python study/mismatch.py calibrated`` (commit 1d50305) runs all 16 codes on each of
the 40 samples at tt, 27 C, 1.2 V. It then reads M1's current where the replica crosses the target, taken
between the two codes on either side.

=======================================  ======================  ======================
Calibrated M1 current                    before                  after
=======================================  ======================  ======================
samples that reach the target            30 of 40                32 of 40
sigma over mean (replica exactly on      9.41 %                  9.56 %
target)
range about the mean                     -14.8 % to +20.2 %      -20.4 % to +23.8 %
at the first code at or above target     9.32 %, -13.8 % to      9.35 %, -18.9 % to
                                         +19.4 %                 +24.0 %
=======================================  ======================  ======================

So the case holds. Calibration moves the core by about 9.5 % (one sigma) and up to 24 % over the 40 samples,
which is no better than leaving the code at 8 (7.9 % sigma), and 8 samples reach no code at all. MR1 alone
gives 8.7 % of the replica current, and the replica current is MR1's current less MR3's, which adds to the
relative spread. The replica can't grow at 0.13 um under the 1/40 rule, and at a longer length it stops
tracking the core (with MR1 and MR3 at 0.26 um the load current over the replica current moved by 21 % over
the corners, against 0.28 % now). The review cases M3 and R11 take this further (``doc/design_review.rst``).

Calibrated chip
---------------

Every bench now calibrates its die before it measures. At 27 C and 1.2 V it takes the smallest trim code
whose replica current (into IREP) reaches the specification's target of 28.8 uA (``test.replica_target_ua``)
and holds that code. The study calibrates each of its samples the same way over all 16 codes, and from
commit 75e1208 ``trim`` and ``calibrated`` take the specification's target as well. The older tables above
were run against the replica at tt, code 8 and on older sizes. A sample that no code brings up to the target
is counted and left out of the calibrated spread. A sample whose replica lies above the target already at
code 0 keeps code 0, is counted, and stays in the spread.

Note that all of this runs on the schematic netlist, where a device of ng fingers is one model instance with
one mismatch draw for its whole area. The extracted netlist that sign-off judges has one instance per
finger, each with its own draw, so its spread differs. The sign-off run recorded in Testbenches (Results),
at commit df06c99, left 101 of the 280 ``calibration_mismatch`` samples outside 0 to 1 LSB, over all seven
corners. On the schematic at tt, 7 of the first 40 samples and 50 of 200 reach no code or lie above the
target at code 0, which is close to but not the same test as the row's. The last table of this section shows
what splitting the fingers alone does on the schematic.

The figures below come from the study at commit 75e1208, on the netlist written by
``python -m flugmid netlist --out build/netlist/osi_lna.spice`` at that commit, at tt, 27 C and 1.2 V. The
40-seed columns are ``python study/mismatch.py <study> --samples 40`` and the 200-seed columns the same with
``--samples 200``. Seeds 1 to 40 are the same draws in both. With 40 samples a sigma is known to about 11 %
of itself, and with 200 to about 5 %.

Trim at the specification's target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without mismatch every corner reaches 28.8 uA (``python study/mismatch.py trim``). ff and ss_bcs land within
two codes of the bottom and ss and ff_wcs four codes from the top, so the range left for mismatch is
lopsided at those corners.

========  =============  ==============  ====  =====================
Corner    code 0 (uA)    code 15 (uA)    code  replica at code (uA)
========  =============  ==============  ====  =====================
tt        24.662         33.541          7     29.207
ss        23.163         30.835          11    29.050
ff        27.324         37.868          2     28.972
sf        22.756         31.446          10    28.872
fs        26.937         36.074          3     29.064
ss_bcs    28.082         37.755          1     28.853
ff_wcs    22.374         30.758          11    28.804
========  =============  ==============  ====  =====================

``python study/mismatch.py calibrated`` over the first 40 seeds finds no crossing in 7 samples (seeds 7 and
22 stay below the target at code 15, seeds 11, 18, 19, 31 and 40 lie above it at code 0). The other 33 give
a calibrated M1 current with a sigma over mean of 6.88 % with the replica exactly on target (-15.8 % to
+13.9 % about the mean) and 6.61 % at the first code at or above it.

Share of each group after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python study/mismatch.py calibrated-groups`` switches mismatch off outside one group at a time
(``mm_ok=0``), calibrates every sample, and gives the sigma over mean of the calibrated M1 current and of the
uncalibrated replica current at code 8. The share in parentheses is the group's variance over that with all
mismatch on. The last two columns count, out of 200, the samples that reach no code and those above the
target at code 0. With mismatch off the part calibrates to code 7 at 886.1 uA.

============  ===============  ===============  ===============  ===============  =======  ===========
Group         M1 calibrated,   M1 calibrated,   replica code 8,  replica code 8,  no code  above at
              40 seeds         200 seeds        40 seeds         200 seeds                 code 0
============  ===============  ===============  ===============  ===============  =======  ===========
all           6.74 % (1.00)    8.13 % (1.00)    11.55 % (1.00)   12.51 % (1.00)   21       29
reference     0.77 % (0.01)    0.72 % (0.01)    0.80 % (0.00)    0.81 % (0.00)    0        0
trim mirror   0.39 % (0.00)    0.47 % (0.00)    0.34 % (0.00)    0.36 % (0.00)    0        0
MPD and MPX   1.19 % (0.03)    1.26 % (0.02)    4.31 % (0.14)    4.41 % (0.12)    0        0
MND           2.61 % (0.15)    2.82 % (0.12)    8.21 % (0.51)    9.23 % (0.54)    11       10
replica       8.12 % (1.45)    8.56 % (1.11)    6.51 % (0.32)    7.41 % (0.35)    3        5
core          1.71 % (0.06)    1.78 % (0.05)    0.00 % (0.00)    0.00 % (0.00)    0        0
============  ===============  ===============  ===============  ===============  =======  ===========

Before calibration MND, MPD and MPX carry about two thirds of the replica's variance and the replica's own
devices a third. After calibration the replica's own devices set nearly all of the spread of M1, as the
plan expects, and MND keeps about 2.8 %. A likely reason is that a shift of VBN moves M1 and MR1 by the same
fraction but moves the replica current, which is MR1's current less MR3's, by about 1.27 times as much, so
the trim does not take back exactly the core's shift.

The calibrated shares add up to more than 1 (1.71 with 40 seeds and 1.31 with 200), mainly because the
calibration cuts off the tails when all mismatch is on. Of the 200 samples, 50 sit at an end of the trim
range. The 21 that reach no code leave the spread, and the 29 held at code 0 stay above the target. With
the replica's mismatch alone only 8 samples reach an end. So the all row understates the spread that a range
covering the mismatch would leave.

Replica scale and its PMOS share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python study/mismatch.py replica-scale`` rewrites the replica in study netlists. A 1/12 or 1/8 replica
repeats the MR1 and MR3 instances two or three times (no ``m=``) and divides RLR's length by the same
number. The target scales with the replica (28.8 uA times 24 over the scale's denominator). Without MR3
the load carries all of MR1's current, so RLR's length is multiplied by the replica current over MR1's
current at tt, code 8, without mismatch (0.7863), to keep the drain where OUTP sits. The target is divided
by the same factor, so that each case calibrates to code 7 like today's replica.

Every device ahead of the replica in the netlist draws the same mismatch in every case (M1 at code 8 has
exactly the same spread in all rows), so the rows differ only in the replica's own draws. The drain column
is the replica's drain less OUTP without mismatch. Dividing RLR's length does not divide its end resistance,
so the larger replicas sit a few mV low.

====================  =========  ==========  ========  ===============  ================  ===============
Replica               target     replica     drain     replica s/m      M1 calibrated     no code, above
                      (uA)       code 8      (mV)      40 / 200 seeds   s/m, 40 / 200     at code 0 (200)
                                 (uA)
====================  =========  ==========  ========  ===============  ================  ===============
1/24 (today)          28.800     29.793      0.0       11.55 / 12.51 %  6.74 / 8.13 %     21, 29
1/12                  57.600     59.439      -2.9      11.16 / 11.54 %  6.58 / 7.02 %     17, 24
1/8                   86.400     88.940      -5.8      10.04 / 10.78 %  5.88 / 5.71 %     17, 18
1/24 without MR3      36.627     37.872      -0.9      10.64 / 11.33 %  6.37 / 6.89 %     9, 14
1/12 without MR3      73.254     75.573      -5.1      9.89 / 10.40 %   5.24 / 5.46 %     6, 10
1/8 without MR3       109.881    113.105     -9.2      9.09 / 9.85 %    4.82 / 4.58 %     6, 8
====================  =========  ==========  ========  ===============  ================  ===============

The calibrated range about the mean over the 200 seeds is -22.7 % to +23.3 % for today's replica, -14.0 % to
+18.3 % at 1/8 and -11.4 % to +12.8 % at 1/8 without MR3. A larger replica lowers the calibrated spread but
barely the uncalibrated one, which the shared bias devices set, so no scale alone brings every sample into
today's 1.36:1 span. Taking MR3 out removes the difference of two currents, and a 1/12 replica without MR3
does as well as a 1/8 replica with it. Note that the study judges M1's current only. Without MR3 the replica
no longer sees VBP, so the calibration leaves M3's current, and with it the output's DC level, to the
mismatch of MPD and MPX.

Schematic against one instance per finger
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python study/mismatch.py fingers`` draws every multi-finger MOS of the reference, the trim mirror, the bias
diodes and the replica as ng one-finger instances of w/ng (only devices of the reference and the trim
mirror, MPD and MPX have more than one finger), and compares it with the schematic at today's replica. The split changes the
order of the draws, so the two cases are independent sets of samples.

=====================  ================  ================  ================  ==================
Netlist                replica code 8    M1 code 8         M1 calibrated     no code, above at
                       s/m, 40 / 200     s/m, 40 / 200     s/m, 40 / 200     code 0 (200)
=====================  ================  ================  ================  ==================
schematic              11.55 / 12.51 %   7.95 / 8.89 %     6.74 / 8.13 %     21, 29
one-finger bias MOS    10.55 / 13.31 %   9.82 / 9.10 %     7.21 / 8.91 %     20, 27
=====================  ================  ================  ================  ==================

With 200 seeds the split widens the replica's spread by 6 % of itself and the calibrated spread by 10 %,
about one to one and a half times the sampling error of a difference of two such sets. So the finger split of the bias network alone does not explain
the sign-off failures. The corners, whose codes already sit near the ends of the range, and the split of the
core's fingers, which this case leaves as one instance each, remain to be checked on the schematic.

First trials on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Three trial sizes were drawn, extracted with R and C (``signoff extract``) and swept over the 16 codes at
27 C and 1.2 V, at the seven corners without mismatch and over seeds 1 to 40 at tt, with decks written for
the purpose at commit 0696a07 (not committed). The target here is the replica current at tt, code 8 of each
trial. "Outside" counts the samples whose calibrated replica lies outside 0 to 1 LSB of it.

==================================================  ==========  =========  ============  ==========  ========
Trial                                               span        steps      replica s/m   M1 calib.   outside
==================================================  ==========  =========  ============  ==========  ========
today's sizes                                       1.33-1.39   1.19-0.85  11.70 %       8.04 %      11 of 40
replica at 1/8 (MR1, MR3 three fingers, RLR / 3)    1.33-1.38   1.20-0.85  11.86 %       5.49 %      13 of 40
that, with MND and MPX four times as wide           1.33-1.38   1.20-0.85  7.59 %        6.24 %      5 of 40
that, with a trim base of 7 units in place of 17    1.69-1.85   1.38-0.77  8.80 %        5.62 %      2 of 40
==================================================  ==========  =========  ============  ==========  ========

The steps are those of tt, first and last, in LSB from the end points. A larger replica narrows the
calibrated M1 spread but not the replica's own, which MND, MPD and MPX set, and wider bias diodes narrow the
replica's. A smaller trim base widens the span towards the 1.9 to 2.0 that the corners (0.92 to 1.12 of the
target at code 8) and three sigma of these spreads ask for, but it deepens the bend. With steps of 1.38 LSB
at the low codes, a sample that lands there reads up to 0.38 LSB above the calibration row whenever its
target lies just above a code (case C1 of ``doc/design_review.rst``), so the resize must straighten the VBN
branch as well as widen the span. On the schematic at tt the bend splits between MPX into MND (the MND
current spans 1.674 against MPD's 1.843, first and last steps 1.06 and 0.95) and MND into MR1 and M1 (span
1.46, steps 1.125 and 0.90). The base of 7 units also lowered M1 at code 8 from 861 to 641 uA, which the
trial did not re-centre.

Resize
~~~~~~

The resize sizes the replica, the bias diodes and the trim base together, as the first trials asked. Each
size is judged on the netlist that sign-off extracts with R and C, with a sweep of the 16 codes at 27 C and
1.2 V at the seven corners and over seeds of the kit's mismatch that reads only terminal currents (the
replica into IREP and M1's source current). ``study/trim_range.py`` runs that sweep. The trials were run
with the decks of the study's first draft (not committed), and the present netlist with the study itself.
Its span needed is the corner spread of
the replica at code 8 times (1 + 3 sigma)/(1 - 3 sigma), with the largest replica sigma of the corners that
it samples. Its target window is the smallest replica current at code 15 times (1 - 3 sigma) over the
largest at code 0 times (1 + 3 sigma). A window above 1 means that every corner reaches the target with three
sigma of replica mismatch either way.

Before the resize
^^^^^^^^^^^^^^^^^

``python study/trim_range.py --netlist build/extracted/osi_lna.spice --samples 40 --mismatch-corners tt
ss_bcs ff_wcs`` on the netlist of commit 6d428a2, against its target of 28.8 uA:

========  ==========  ===========  ======  ======  ======
Corner    code 0      code 15      span    first   last
========  ==========  ===========  ======  ======  ======
tt        23.672 uA   32.222 uA    1.361   1.194   0.850
ss        22.364 uA   29.781 uA    1.332   1.200   0.846
ff        26.036 uA   36.145 uA    1.388   1.190   0.852
sf        21.796 uA   30.153 uA    1.383   1.187   0.855
fs        25.906 uA   34.717 uA    1.340   1.201   0.845
ss_bcs    26.810 uA   36.063 uA    1.345   1.194   0.849
ff_wcs    21.561 uA   29.683 uA    1.377   1.198   0.848
========  ==========  ===========  ======  ======  ======

The steps are in end-point LSB, the first into code 1 and the last into code 15. The corners spread the
replica at code 8 by 1.225, and its largest sigma is 11.94 % (ff_wcs), so the span needed is 2.59 against
the 1.33 reached at ss. The window is 0.52.

========  ================  =======  ==========  =======  ===============
Corner    replica sigma     no code  above at 0  outside  M1 calibrated
========  ================  =======  ==========  =======  ===============
tt        11.70 %           13       0           13       7.70 %
ss_bcs    11.73 %           3        6           9        7.50 %
ff_wcs    11.94 %           21       0           22       7.00 %
========  ================  =======  ==========  =======  ===============

The bend and the temperature
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The replica's steps shrink with the code, so a wider span made of a smaller trim base makes the first steps
wider still (1.38 LSB at a base of 7 units in the first trials), and a sample that lands there reads more
than 1 LSB (C1 of ``doc/design_review.rst``). A sweep of the schematic at tt puts the bend in the
short-channel output conductance of MPX, of M1 and MR1, and of the replica node, whose current grows about as
the square root of the trim current. We tried to straighten it by drawing MND long (four 1 um fingers at
1 um). MND then runs at a lower gm/ID than M1 and MR1, so VBN moves them by more than their share of the trim
current, and the steps of the replica came out between 1.02 and 0.94 LSB at tt. With the other changes below
and a trim base of 11 units, sign-off at commit 873302e left 13 of the 280 ``calibration_mismatch`` samples
outside 0 to 1 LSB (worst 1.098 LSB at ff, sample 27), and the calibrated rows over mismatch held. But the
long MND does not follow M1 over temperature. With the code held, the supply current rose by 1.535 to 1.604
from the test condition to 85 C and 1.32 V and fell to 0.752 to 0.800 at -40 C, and the binding rows failed:
gain 14.04 dB (ss_bcs, -40 C, 1.08 V), S11 -9.26 dB (fs, -40 C, 1.08 V), current 3.205 mA (sf, 85 C,
1.32 V) and current_mismatch 3.487 mA (ff, 85 C, 1.32 V, sample 11).

The same trade shows on the schematic at tt with only MND's length changed and its width chosen to keep M1 at
code 8 between 0.79 and 1.27 mA (decks written for the purpose around the sizes of commit 873302e with a trim
unit of 5.5 um, not committed). The columns give the replica's span and its first and last step, and the
supply current at code 8 at 85 C, 1.32 V and at -40 C, 1.32 V over that at 27 C, 1.2 V:

==============  ======  =====  =====  ===========  ============
MND             span    first  last   85 C, 1.32   -40 C, 1.32
==============  ======  =====  =====  ===========  ============
4.0 / 0.13 um   1.54    1.28   0.80   1.144        1.086
2.0 / 0.2 um    1.78    1.22   0.79   1.220        1.036
2.4 / 0.3 um    2.10    1.09   0.90   1.344        0.948
3.2 / 0.5 um    2.44    1.02   0.96   1.480        0.850
4.0 / 1.0 um    2.61    1.02   0.93   1.546        0.777
==============  ======  =====  =====  ===========  ============

Every bit of straightness that MND's length buys costs temperature tracking, because both come from the
difference between MND's current-voltage law and M1's. So MND stays at M1's length, and the steps keep their
bend.

The third attempt
^^^^^^^^^^^^^^^^^

With MND back at M1's length, the trial resize (commit 0f1a097) keeps the other changes:

===========  ======================  ========================  ===============================================
Devices      before                  trial                     reason
===========  ======================  ========================  ===============================================
MR1, MR3     one finger each (1/24)  three fingers each (1/8)  tracking error of the calibrated core
RLR          32.525 um               10.84 um                  load of the 1/8 replica
MND          1.0 um, 1 finger        4.0 um, 4 fingers         spread of VBN
MPX          1.38 um, 3 fingers      5.52 um, 12 fingers       spread of VBN
MPD          0.9 um, 3 fingers       3.6 um, 6 fingers         spread of VBP, in the finger of M3
trim         base 17 units of 1 um   base 11 units of 5 um     span, and MPD's four times larger current
===========  ======================  ========================  ===============================================

Sign-off at commit 0f1a097, with the target at 84.7 uA, the middle of its window, read:

=====================  ==========================  ===================================  =====================
Row                    trial                       point                                sizes of 6d428a2
=====================  ==========================  ===================================  =====================
gain                   16.055 dB                   ss_bcs, 85 C, 1.08 V                 16.194 dB
s11                    -11.306 dB                  fs, 85 C, 1.08 V                     -11.334 dB
nf                     4.131 dB                    ss_bcs, 85 C, 1.08 V                 4.104 dB
iip3                   +2.444 dBm                  ff_wcs, 85 C, 1.08 V                 +2.309 dBm
current                2.401 mA                    ff_wcs, 85 C, 1.32 V                 2.252 mA
current_mismatch       2.653 mA                    ff_wcs, 85 C, 1.32 V, sample 16      2.715 mA
trim_dnl               0.286 LSB                   ss                                   0.201 LSB
calibration            1.073 LSB, missed           ff                                   0.783 LSB
calibration_mismatch   24 of 280 outside           worst 2.872 LSB, ss_bcs, sample 25   101 of 280 outside
gain_mismatch          15.735 dB                   ss_bcs, sample 21                    15.76 dB
s11_mismatch           -10.886 dB                  ss, sample 24                        -10.612 dB
nf_mismatch            4.218 dB                    ss_bcs, sample 21                    4.288 dB
startup                0.99996                     ff_wcs, 85 C, 1.08 V                 not run
im2_slope              1.521 dB/dB, missed         tt, sample 2                         2.088 dB/dB
im2_slope_worst        2.431 dB/dB, missed         ff_wcs, sample 2                     2.150 to 2.167 dB/dB
drift_hot (stretch)    1.151 to 1.159                                                   1.177 to 1.201
=====================  ==========================  ===================================  =====================

The span reached is 1.51 to 1.56 against 1.94 needed (the same sweep with the study's first draft, 40 seeds at
each corner, replica sigma 6.7 to 7.2 %), so the window is 0.79 and
some samples still reach no code. The bias draws about 0.15 mA more, most of it in MPD, MND and the replica.
ff lands at code 4 on a step of 1.07 LSB, which fails the nominal calibration row, and a target of 83.4 uA
puts every corner at least 0.17 LSB inside 0 to 1 LSB. With that target and 60 ns of settling in the
slope deck (sign-off at commit 24963ef) the nominal calibration held, ``calibration_mismatch`` left 28 of 280
outside (worst 3.325 LSB at ss_bcs, sample 25), and IM2 rose by 0.362 dB/dB at tt, sample 2 and by
2.444 dB/dB at ff_wcs, sample 2. The IM2 slope rows fail on the draws of the new
netlist (cases D2 and D3 of ``doc/design_review.rst``). Because rows that hold on the present sizes would
fail, the trial sizes were not taken, and the sizes stay those of commit 6d428a2. The trials remain in the
history (commits 873302e, 0f1a097, 91e03d0 and 24963ef), and ``calibration_mismatch`` stays open with
100 of 280 samples outside on the present sizes (``.ci/run`` at commit ba6b4d0, whose layout gives other draws
than that of commit 6d428a2, where 101 lay outside) and 13 of 280 as the best figure of a trial.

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
with one thread per sample, four at a time, each in its own folder under ``build/study``. The decks load the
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

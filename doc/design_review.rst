Design review table
===================

The findings of the design review of the architecture, with the fix that the design carries and the test or
run that covers each. Cases from the second reading of the plan follow.

==== ============================================ ========= ================================================ ==================================================
Id   Failing case                                 Severity  Fix                                              Test or run
==== ============================================ ========= ================================================ ==================================================
R1   In-deck calibration re-ran at each point's   serious   Trim bits as voltage sources changed with        Step 5 (pending ``flugmid:review:R1``). Benches
     own temperature and supply, hiding drift               ``alter``, search at 27 C and 1.2 V, then        hold code 8 for now, so nothing is recalibrated.
                                                            restore
R2   Two-tone plan not coherent, IIP3 about       serious   100 ns window, tones on bins 199 and 201,        Step 4 (pending ``flugmid:review:R2``)
     30 dB low                                              rectangular FFT on 2^k points
R3   Replica with its drain at VDD tracks the     serious   Replica is a 1/48 copy of one output branch      ``tests/test_review.py::test_r3_replica_drain_
     core poorly                                            (MR1, MR3, scaled rppd)                          follows_outp``: drain within 25 mV of OUTP and the
                                                                                                             core-to-replica ratio within half an LSB over the
                                                                                                             seven corners (passes, schematic)
R4   3 mA budget does not close with a            serious   Constant-gm reference with rppd and rsil in      ``test_r4_current_at_ss_bcs_hot_high_supply``,
     resistor-from-VDD reference                            series, budget line in                           the current rows over 28 points and 560
                                                            ``doc/bias_mismatch.rst``                        samples (2.514 and 2.870 mA after extraction),
                                                                                                             and the drift bench (stretch rows drift_hot
                                                                                                             1.186, drift_cold 1.066)
R5   Start-up check of a self-biased reference    serious   Start bench from the zero state, startup row,    Step 5 and 8 (pending ``flugmid:review:R5``). The
     cannot fail                                            planted fault removing the start-up device       start-up device MS1 is in the schematic.
R6   ngspice .sp refers NF to the circuit         serious   F = 1 + (F_sim - 1) T/290, pad test at 85 C      Step 4 (pending ``flugmid:review:R6``)
     temperature
R7   Second .sp port loads the outputs            serious   Unilateral controlled source senses the output   Step 4 (pending ``flugmid:review:R7``)
R8   Equations ignore Cgd times the gain, gds     serious   Half-circuit nodal form with Cgd, Cgb, gds1,     ``test_r8_coupling_and_gain_against_ngspice``
     and gmb                                                gds3, gmb1, junctions, the input current and     on the probe's operating point: k1 0.832
                                                            the noise sources (``doc/equations.rst``)        against 0.833, gain 19.54 against 19.52 dB at
                                                                                                             tt. ``flugmid predict`` with figures from the
                                                                                                             gm/ID tables, seven corners at 27 C and 1.2 V:
                                                                                                             worst gain -0.074 dB (ff), Rin -0.52%
                                                                                                             (ff_wcs), NF +0.059 dB (ss), no miss
                                                                                                             (``tests/test_predict.py``, commit 3d82f4c)
R9   Opened coupling capacitor barely raises NF   serious   NF margin measured on the extracted layout;      Step 8 (pending ``flugmid:review:R9``)
                                                            a miss stays listed
R10  Two-tone runs dominate CI time               minor     12.2 ps maximum step, 20 s a tone run            Step 4 (pending ``flugmid:review:R10``)
==== ============================================ ========= ================================================ ==================================================

Second reading of the plan
--------------------------

1. The replica's own mismatch sets the core current after calibration, and no binding row samples mismatch.
   The case holds. The mismatch study (``doc/bias_mismatch.rst``) calibrated each of 40 samples at tt:
   with the replica exactly on target, M1 lands between -20.4 % and +23.8 % of its mean (9.6 % sigma), and
   8 samples cannot reach the target with any code. MR1 and MND cannot grow at 0.13 um under the 1/40 rule,
   and a longer replica stops tracking the core. It stays open as ``flugmid:review:second_replica_mismatch``
   until the calibration step runs gain and S11 over the calibrated samples.

2. A constant-gm reference cannot meet the 1.12 current factor at 85 C. The case held for the first sizes
   (1.20 with an rppd resistor alone at tt). The rsil share brought the block to 1.067 at ss_bcs, but the
   resize for ``current_mismatch`` (shorter MPX) made the hot factor 1.17 to 1.19 over the corners. The
   supply step alone gives 1.11 to 1.12, mostly through M1, whose drain follows VDD, so no reference can
   close it by itself. The ``drift`` bench prints both factors as stretch rows, and the current rows hold
   with margin because the calibrated current is lower than the plan assumed. It stays open as
   ``flugmid:review:second_drift_factor``.

Measured at the first landing
-----------------------------

M1. Bias network over mismatch. The bias mirrors were studied group by group and the reference and MPX
resized (``doc/bias_mismatch.rst``). The ``current_mismatch`` row now holds after extraction, worst
2.870 mA at ff, 85 C, 1.32 V (``make test`` at commit 416fbbc), where 29 of 560 schematic samples were above
3 mA before. The spread itself did not shrink (M1 sigma 7.1 % before, 7.9 % after), because the dominant
devices are the 0.13 um diodes that must track the core.

M2. Current row sign. ``benches/op.sp`` counts the supply once, and ``tests/test_current.py`` holds it
against the sum of 20 supply-side ammeters from a second deck at ss_bcs, -40 C, 1.32 V (agreement within
1e-4, and the old sum outside it).

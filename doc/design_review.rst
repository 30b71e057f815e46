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
R4   3 mA budget does not close with a            serious   Constant-gm reference with rppd and rsil in      ``test_r4_current_at_ss_bcs_hot_high_supply``
     resistor-from-VDD reference                            series, budget line in ``doc/hand_sizing.rst``   (2.63 mA at ss_bcs, 85 C, 1.32 V, code 8), and the
                                                                                                             current row over 28 points
R5   Start-up check of a self-biased reference    serious   Start bench from the zero state, startup row,    Step 5 and 8 (pending ``flugmid:review:R5``). The
     cannot fail                                            planted fault removing the start-up device       start-up device MS1 is in the schematic.
R6   ngspice .sp refers NF to the circuit         serious   F = 1 + (F_sim - 1) T/290, pad test at 85 C      Step 4 (pending ``flugmid:review:R6``)
     temperature
R7   Second .sp port loads the outputs            serious   Unilateral controlled source senses the output   Step 4 (pending ``flugmid:review:R7``)
R8   Equations ignore Cgd times the gain, gds     serious   Half-circuit nodal form with Cgd, Cgb, gds1,     ``test_r8_coupling_and_gain_against_ngspice``:
     and gmb                                                gds3, gmb1                                       k1 0.823 against 0.824, gain 20.04 dB against
                                                                                                             20.02 dB at tt (passes)
R9   Opened coupling capacitor barely raises NF   serious   NF margin measured on the extracted layout;      Step 8 (pending ``flugmid:review:R9``)
                                                            a miss stays listed
R10  Two-tone runs dominate CI time               minor     12.2 ps maximum step, 20 s a tone run            Step 4 (pending ``flugmid:review:R10``)
==== ============================================ ========= ================================================ ==================================================

Second reading of the plan
--------------------------

1. The replica's own mismatch sets the core current after calibration, and no binding row samples mismatch.
   With the replica now at 1/48 (one finger of 1.0 um at 0.13 um for MR1) the case applies as written. No
   Monte Carlo run has been made yet. It stays open as ``flugmid:review:second_replica_mismatch`` until the
   calibration step simulates the calibrated current, gain and S11 over mismatch.

2. A constant-gm reference cannot meet the 1.12 current factor at 85 C. With an rppd resistor alone the
   reference current rose by 1.20 at tt from 27 C, 1.2 V to 85 C, 1.32 V, so the case held. The reference
   resistor now has an rsil share in series (the suggested fix), and the reference current rises by 1.14 at
   ss_bcs. The whole block rises by only 1.067 there, because the MPX to MND mirror gain falls with
   temperature. The same mirror makes the cold, high-supply point the binding one (1.18 at ss_bcs, -40 C,
   1.32 V), which stays open as ``flugmid:review:second_cold_current``.

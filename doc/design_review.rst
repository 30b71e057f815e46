Design review cases
===================

The LNA is a differential common-gate stage with cross-coupled gates, biased from a constant-gm reference
through a 4-bit trim mirror, with a 1/24 replica of one output branch that the calibration reads. Sign-off
extracts the layout with R and C. The layout brings the inputs, outputs and supplies out on trunks of the
top metals, so that the input wiring adds little resistance in series with the source. Every bench
(``doc/benches.rst``) first calibrates the trim at the test condition, as wafer test would, and then runs at
its own point with that code held.

Each case gives the fix that the design carries and the test or run that covers it, or the row of
``signoff/pending`` that waits for the part that will cover it. The ids follow the Design review of the
architecture (its sections R1 to R10, Measured at the first landing, Measured at the third review, Review
of the calibration and extraction changes, Measured at the fourth review, Review of the tone and budget
changes, and Measured at the fifth review for M10). The fifth review's M8 and M9 and the cases R20 to R30 of
the reviews of the new replica and of the optimiser's plan wait for the second bias design and the optimiser,
each on its row of ``signoff/pending``.

Architecture
------------

R1, in-deck calibration (serious)
   The calibration re-ran at each point's own temperature and supply, which hid the drift of a chip whose
   code is set at test. The trim bits are voltage sources changed with ``alter``, the search runs at
   27 C and 1.2 V, and the deck then restores its own temperature and supply (``doc/benches.rst``,
   Calibration). The plan reads the deck's temperature from a B source of ``temper``, which needs an
   operating point at the deck's own point first. The bench reads the control variable ``temp`` that the
   deck's ``.temp`` sets, which costs no analysis, and a deck without ``.temp`` fails on it.
   ``test_search_at_the_test_condition_then_held_hot_and_high`` in ``tests/test_calibration.py`` runs the
   op bench at 85 C and 1.32 V on a stand-in whose replica current is known by hand: the code is that of
   27 C and 1.2 V, where a search at 85 C would have found code 0, and the supply current is that of the
   held code at 85 C and 1.32 V. ``test_extracted_design_holds_one_code_at_every_point`` runs the op bench
   on the extracted netlist at the five points of ff and of sf and finds one code each. The plan's test
   reads the code from sign-off's report.json, which holds only the figures of rows, so we read the run
   logs instead. In ``signoff run signoff/osi_lna.toml`` at commit df06c99 every op run of a corner printed
   the same code at all its points (tt 9, ss 13, ff 4, sf 13, fs 5, ss_bcs 3, ff_wcs 14), and each log shows
   six operating points at 27 C before the last at the point's own temperature.

R2, two-tone frequency plan (serious)
   Tones and products that fall between FFT bins make IIP3 read far too low. The tones sit at 1.99 and
   2.01 GHz, so every product lies on a 10 MHz grid, and the tone bench fits sines and cosines at the known
   product frequencies over one 50 ns period of their 20 MHz spacing (M6 replaced the resampled FFT).
   ``test_intercepts_by_formula_10`` and ``test_slopes_of_the_cubic`` in ``tests/test_tone_bench.py`` run
   the real deck at the real tone frequencies on a cubic with known coefficients, and the rows
   ``im3_slope`` and ``im2_slope`` of ``signoff/osi_lna.toml`` judge the slopes at the test condition and
   at the worst IIP3 point (``doc/benches.rst``).

R3, replica tracking (serious)
   A replica with its drain at VDD tracks the core poorly. The replica is a 1/24 copy of one output branch
   (MR1 and MR3, one finger of M1 and of M3 each, and an rppd of 24 times RL). ``test_r3_replica_drain_follows_outp`` in ``tests/test_review.py`` holds
   the replica's drain within 25 mV of OUTP and the core-to-replica ratio within half an LSB over the seven
   corners, on the schematic.

R4, current budget (serious)
   The 3 mA budget does not close with a resistor-from-VDD reference. The reference is a constant-gm cell
   whose resistor is an rppd in series with rsil, and the budget line is worked out in
   ``doc/bias_mismatch.rst`` (Current budget at ss_bcs). ``test_r4_current_at_ss_bcs_hot_high_supply``
   in ``tests/test_review.py`` covers the worst point on the schematic, and sign-off covers the
   ``current`` and ``current_mismatch`` rows and prints the drift factors as the stretch rows
   ``drift_hot`` and ``drift_cold``. The figures are in ``doc/hand_sizing.rst`` (Current budget, and
   Results after extraction).

R5, start-up of the reference (serious)
   A start-up check of a self-biased reference cannot fail unless it starts from the zero state. The start
   bench releases the reference from its zero state for the ``startup`` row, and a planted fault removes
   the start-up devices. The start bench (``doc/benches.rst``, Start-up) ramps the supply from 0 V with
   every node at 0 V and reads the supply current 1 us after the ramp over its operating-point value. At
   commit 5ea3572 ``signoff sim signoff/osi_lna.toml start`` read 0.99998 to 1.00009 at all 28 points, and
   the ``startup_removed`` fault (MS1 to MS3 taken out of the sizes, the netlist and the layout on a copy)
   failed the row at the 12 points at -40 C. ``tests/test_start_bench.py`` holds the deck on stand-ins whose
   answers are known by hand. Sign-off runs both in ``make test``.

R6, noise figure reference temperature (serious)
   ngspice's .sp refers NF to the circuit temperature. The sp bench converts with
   F = 1 + (F_sim - 1) T/290, with T the deck's temperature that the calibration saved and restored. ``test_pad_noise_figure_at_85_c``
   in ``tests/test_bench_known.py`` reads 6.704 dB on a matched 6 dB pad at 85 C (6.00 dB before the
   referral), and ``test_pad_noise_figure_at_27_c`` 6.112 dB.

R7, output loading in .sp (serious)
   The second .sp port loads the outputs and makes S11 look better than it is. A controlled source senses
   v(OUTP, OUTN) through a noiseless resistor in its place, so each output sees only its 20 fF.
   ``test_s11_agrees_with_the_input_impedance_from_ac`` in ``tests/test_bench_known.py`` holds S11 to the
   input impedance from ``.ac`` on known circuits, and ``test_schematic_against_the_rf_estimate`` holds the
   sp bench's S11 and NF on the schematic to ``study/rf_estimate.py``, whose .ac and .noise runs have only
   the loads on the outputs (within 0.01 dB).

R8, equations and coupling capacitors (serious)
   The thesis forms ignore Cgd times the gain, gds and gmb. The half circuit is solved in nodal form with
   Cgd, Cgb, gds1, gds3, gmb1, the junctions, the input current and the noise sources
   (``doc/equations.rst``). ``test_r8_coupling_and_gain_against_ngspice`` in ``tests/test_review.py``
   checks the coupling ratios and the gain against the probe's operating point, and
   ``tests/test_predict.py`` checks ``flugmid predict`` at the seven corners. The figures are in
   ``doc/hand_sizing.rst`` (Core) and ``doc/equations.rst`` (Predictions against ngspice).

R9, planted NF fault (serious)
   An opened coupling capacitor raises NF only a little, so its fault may not be caught. The faults
   ``cross_cap_open_gain`` and ``cross_cap_open_nf`` of ``signoff/osi_lna.toml`` open C1 in the layout
   script, and sign-off judges the gain and NF rows on the extracted copy. Both catch. At code 8
   (``signoff run signoff/osi_lna.toml --only faults`` at commit 3c1e46f) the gain fell to 12.65 dB and NF
   rose to 5.29 dB at sf, 85 C, 1.08 V. With the calibration (``signoff run signoff/osi_lna.toml`` at commit
   a910bd6) the gain falls to 12.36 dB and NF rises to 5.32 dB at ss_bcs, 85 C, 1.08 V, 0.82 dB above the
   limit. Only the 14 points at 85 C fail NF. The design was not changed for the fault.

R10, CI time of the tone runs (minor)
   The two-tone runs dominate CI time. The IIP3 run is 70 ns at a fixed maximum step of 24.4 ps, chosen by
   ``test_iip3_settings_against_a_long_run`` in ``tests/test_tone_bench.py`` (within 0.1 dB of a 150 ns
   run at 12.2 ps, at tt and at ff_wcs, 85 C, 1.08 V, the worst point at the calibrated code). One run took
   23.3 s on one core, but five repeats an hour later took 28.0 to 30.5 s on the idle machine
   (``doc/benches.rst``, Run time), so the budget of 25 s is not held with margin. The IIP2 run on a mismatch
   sample now steps at 12.2 ps (M10 below) and takes about twice as long. This waits for
   ``flugmid:review:R10``.

Second reading
--------------

Replica mismatch after calibration
   The replica's own mismatch sets the core current after calibration, and no binding row sampled it. The
   case holds on the schematic (``doc/bias_mismatch.rst``, Calibrated core current). MR1 and MND could not
   grow under the 1/40 rule, and a longer replica stops tracking the core. M3 and R11 below carry the fix.
   The case stays open as ``flugmid:review:second_replica_mismatch``.

Drift factor of the reference
   A constant-gm reference cannot hold the current factor from the test condition to 85 C and 1.32 V at
   the 1.12 of the first budget line. The rsil share brought the factor under 1.12, but the resize for
   ``current_mismatch`` (a shorter MPX) raised the hot factor above 1.12 at every corner again. The
   ``drift`` bench prints both factors as stretch rows, and the budget line now takes the measured factor
   at 85 C and 1.32 V (``doc/hand_sizing.rst``, Current budget, with sign-off at commit df06c99): 1.913 mA at
   the test condition times 1.177 at ff_wcs gives the ``current`` row's 2.252 mA, and the whole line
   2.81 mA against 3 mA. A reference whose factor is 1.12 was not found, and the factor stays a printed
   stretch row.

Measured on the first schematic and layout
------------------------------------------

M1, bias network over mismatch
   With the first sizes, samples at ss_bcs, -40 C and 1.32 V drew more than 3 mA. The bias mirrors were
   studied group by group and the reference and MPX resized (``doc/bias_mismatch.rst``). The
   ``current_mismatch`` row of sign-off covers it.

M2, sign of the current row
   ``benches/op.sp`` took the replica current away from a supply current that already carried it, so the
   row read low. It now counts the supply once, and ``tests/test_current.py`` holds it against the sum of
   20 supply-side ammeters from a second deck at ss_bcs, -40 C and 1.32 V (agreement within 1e-4, and the
   old sum outside it).

M3, calibration over mismatch
   Calibrated sample by sample, the first extracted layout found no code that reached the target on many
   samples. The replica was one 1/48 finger (1/24 now) whose current is the NMOS current less the PMOS
   current, so its spread is wider than the whole trim range. The replica, its load, the bias diodes and the trim range are
   sized together for span and tracking (R11), and four locked rows judge the calibrated chip over
   mismatch. Every sample now calibrates from its own replica. In ``signoff run signoff/osi_lna.toml`` at
   commit df06c99 the gain, S11 and NF rows over mismatch held (worst 15.76 dB at ss_bcs, sample 38,
   -10.61 dB at ss, sample 35, and 4.288 dB at ff_wcs, sample 14), but 101 of the 280 samples of
   ``calibration_mismatch`` found no code that brings the replica within 0 to 1 LSB of its target (from
   -19.47 LSB at ss, sample 35, to +3.96 LSB at ss_bcs). A sample that reaches no code keeps code 15 and
   one whose code 0 already lies above the target keeps code 0, so the rows over mismatch pass for those
   samples at a current that the trim does not set. Three resizes were tried on their own extracted netlists
   (``doc/bias_mismatch.rst``, Resize). The best, MND at 1 um (sign-off at commit 873302e), left 13 of the 280
   samples outside (worst 1.098 LSB at ff, sample 27) but lost the temperature tracking of M1 and failed
   gain, S11 and the current rows. The 1/8 replica with MND at M1's length (sign-off at commits 0f1a097 and
   24963ef) left 24 and 28 outside and failed the IM2 slope rows (cases D2 and D3 below). So the sizes stay
   those of commit 6d428a2, and this waits for ``osi_lna:spec:calibration_mismatch``.

M4, wiring resistance
   Sign-off extracted capacitance only, while the specification asks for R and C. With resistance
   extracted, the wiring between the INP pin and the sources of M1 sits in series with the 50 ohm source
   and lowers M1's current. Sign-off now extracts R and C (``parasitics = "rc"`` on the cell), and the RF
   and supply nets are redrawn on the thick top metals with via arrays, under 2 ohm from each input pin to
   its sources. ``make wiring`` (the ``flugmid wiring`` check on the extracted netlist, run by
   ``make test``) and ``tests/test_wiring.py`` cover it, with a hand estimate of the worst finger. Both inputs
   are under 2 ohm (``doc/layout.rst``, Extracted wiring), and gain, flatness, current and current_mismatch
   hold at all their points after R and C extraction (``doc/hand_sizing.rst``, Results after extraction).

M5, simulation cost
   Magic extracts every finger as its own device, so the R and C netlist of the first layout made a
   two-tone run far longer than the budget of R10, and the calibration search adds an operating point per
   code in every run. The bias devices get fewer, wider fingers and the core as few as its RF figures
   allow, the calibration search becomes a successive approximation over the four bits, and the tone
   settings are checked against a long reference run. The redrawn layout's extracted netlist holds 208
   model instances and 1439 wire resistors (sign-off's pex item), against 416 and 2261 before. On one
   core, at tt, 27 C and 1.2 V, the op bench takes 0.16 s of analysis (0.32 s before) and 0.9 to 1.3 s in
   all with the netlist's loading (2.2 s before), and the ac bench 1.65 s of analysis (3.32 s before) and
   2.4 to 2.5 s in all (5.0 to 5.3 s before). These are ngspice's own ``rusage`` figures on the op and ac
   benches with the tt models and the extracted netlists of commits 1596c73 (before) and 54f7cc1 (after).
   A whole ``signoff run`` took 29 minutes of processor time on the redrawn layout and 48 on the first
   one, and ``.ci/run`` took 17 minutes on two cores at commit 54f7cc1. A tone run takes 23 to 30 s on one
   core (R10). The calibration search is a successive approximation of four operating points (six in the
   op bench, which also reads codes 15 and 0 for the LSB), and ``tests/test_trim.py`` holds its code equal
   to the full search over the 16 codes at the seven corners on the extracted netlist.

Calibration and extraction changes
----------------------------------

R11, span and tracking of the replica (serious)
   A 1/8 replica still spreads about 10 %, because MND, MPD and MPX, which it shares with the core, carry
   most of its variance. The corners and three sigma need a span of about 2.4:1, against the 1.38:1 of
   the present trim (``doc/bias_mismatch.rst``, Trim range over the corners). The span and the tracking
   error are sized apart, the bias diodes get area, the trim keeps four bits, and each step is bounded by
   the current and gain margins. ``study/trim_range.py`` gives both figures on the extracted netlist. On
   commit 6d428a2 the span needed is 2.59 against 1.33 reached, and the window 0.52. The trials of
   ``doc/bias_mismatch.rst`` (Resize) cut the replica sigma from 11.9 % to 5.2 to 7.2 % with a 1/8 replica
   and wider bias diodes, but with MND at M1's length the span needed (1.9) stays above the span reached
   (1.5) and every wider span deepens the bend of C1, while a longer MND that straightens the bend loses the
   temperature tracking (D1 below). This waits for ``flugmid:review:R11``.

R12, corners of the mismatch rows (serious)
   Once every corner calibrates to the same replica current, the resistor corner sets the gain. The gain,
   S11 and NF rows over mismatch therefore run at ss, ff, ss_bcs and ff_wcs, which pair the MOS and
   resistor extremes, and the locked rows list exactly these corners. This waits for
   ``flugmid:review:R12``.

R13, binding point of the budget line (minor)
   The budget line named -40 C as binding, but 85 C binds at every calibrated corner. The line is taken at
   85 C and 1.32 V with the measured drift factor, and the 1/40 rule of R4 no longer applies to the
   replica and the bias diodes, which are sized for span and tracking. The line is in
   ``doc/hand_sizing.rst`` (Current budget): 2.81 mA at ff_wcs against 3 mA, from sign-off at commit
   df06c99 and ``study/trim_range.py`` on the netlist of commit 6d428a2.

R14, run count and tone run time (minor)
   The mismatch rows add 840 op runs, and the settling of the gate bias (seven time constants of RB times
   C1) plus the window make a tone run 22.5 to 24.3 s on the extracted netlist. The budget is 25 s a tone
   run, and a shorter RB times C is the way to cut it. The tone run is not within it yet (R10). This waits
   for ``flugmid:review:R14``.

Tone and budget changes
-----------------------

M6, tone reading
   Resampling a run whose steps drift off the resampling grid puts interpolation error into the IM3 bins.
   The tone bench fits the products on ngspice's own time points (R2 above).

M7, set-up cost of a run
   ngspice spends most of a second expanding the kit's device subcircuits before any analysis, and about
   1500 runs pay it. The run times of the benches are in ``doc/benches.rst`` (Run time), where
   ``study/run_table.py`` gives the cost of each bench from sign-off's own run folders.

R15, CI time of the runs still to come (serious)
   The spec stage must fit 50 minutes on two cores with every run of steps 4 to 6. The run times of each
   bench on one core and the whole ``.ci/run`` time are measured at each step (``doc/benches.rst``, Run
   time).

R16, corners of the iip2 row (not a fault)
   A sampled row without corners runs at the typical corner, so ``iip2`` is 40 tone runs at tt, as the
   sign-off run of ``doc/benches.rst`` shows.

R17, switch-on offset in IIP2 (serious)
   A tone switched on at full amplitude leaves an offset on the gate bias networks that reads as IM2. Each
   tone is ramped up over 5 ns. ``test_ramp_keeps_the_switch_on_out_of_iip2`` in
   ``tests/test_tone_bench.py`` runs the cubic behind a 15 ns high-pass: with a 1 ps ramp IIP2 drops by more
   than 20 dB, with the bench's ramp it reads the hand value within 0.1 dB.

R18, the long reference itself (minor)
   The long reference of the settings test is a fit too, over a window that starts after 100 ns at a
   12.2 ps step, so no resampling error enters it.

R19, a run cut short (minor)
   ``flugmid.tone`` refuses a waveform that stops before its window ends, starts it late, has a gap or has
   fewer points than the step allows. ``tests/test_tone.py`` holds each refusal with a case just inside and
   just past its limit.

Review of the testbench changes
-------------------------------

One reviewer who had no part in the benches got the requirements of the sp and tone benches, the plan and
``doc/benches.rst``, and ran decks of its own on the extracted netlist (commit b2466df). The cases are
numbered T1 to T12 in its order, and those that are no fault are given in one line.

T1, the 24.4 ps step at the worst IIP3 point (not a fault)
   At ff, 85 C, 1.08 V the bench read +2.634 dBm against +2.604 to +2.605 dBm from a 200 ns reference at
   12.2 ps. ``test_iip3_settings_against_a_long_run`` now runs at that point as well as at tt.

T2, IIP2 at a sample (not a fault)
   At tt, sample 18, the sample that the ``iip2`` row reports, the bench read +38.90 dBm against +39.05 dBm
   from the reference. The uncertainty of ``doc/benches.rst`` (Settings) applies to the nominal run, whose
   IM2 lies near the fit's floor.

T4, slopes that pass while an intercept is wrong (minor)
   The slopes do not depend on Pin. Pin is held by ``test_intercepts_by_formula_10`` and the step by the
   settings tests. Since M10 the slope bench runs IM3's levels with the tone bench's own settings (24.4 ps),
   so the IM3 slope rows exercise that step too.

T5, the worst point of the slope rows is written in the configuration (minor)
   ``im3_slope_worst`` and ``im2_slope_worst`` named ff, 85 C, 1.08 V. The calibration moved the worst point
   of the iip3 row to ff_wcs, 85 C, 1.08 V (+2.309 dBm in ``signoff run signoff/osi_lna.toml`` at commit
   df06c99), and nothing noticed, as the case foresaw. The rows now name ff_wcs, and ``make test`` runs
   ``study/slope_point.py`` after sign-off, which reads the iip3 row's values from sign-off's
   ``spec/values.csv`` and fails unless both slope rows sit at its worst point. ``tests/test_slope_point.py``
   holds it with the values in either order, a point 1e-4 dB from the worst, the same corner at another
   temperature, and garbled or missing inputs.

T6, temperature of the NF referral (not a fault)
   ``temper`` follows ``.temp`` and ``option temp``, and the pad read 5.3105, 6.1123 and 6.7039 dB at -40,
   27 and 85 C against 5.3105, 6.1124 and 6.7040 dB by hand.

T7, a linear circuit (not a fault)
   A linear stand-in reads absurd intercepts (+86 dBm IIP3), and only the slope rows fail it. On the LNA the
   IM3 at ff is 336 uV against an rms residual of the fit of 8.8 uV.

T8, figures of the slope bench under the tone bench's names (minor)
   The slope bench also prints ``iip3_dbm``, ``iip2_dbm`` and ``pin_dbm`` of its first level at 12.2 ps.
   Sign-off keeps them as ``slope.iip3_dbm`` and so on, apart from the tone bench's, and no row reads them.
   They are left as they are.

T9, evidence for the 25 s of a tone run (serious)
   One run of 23.29 s is thin evidence, and the same deck took 22.7 to 30.5 s on a machine loaded by other
   runs. ``study/bench_times.py`` now repeats a run and gives the median. On the idle machine the median was
   28.7 s at tt and 26.9 s at ff_wcs, -40 C, 1.08 V (``doc/benches.rst``, Run time), so the budget is not
   met, and R10 stays open.

T12, the 10 MHz bins (not a fault)
   The 50 ns window holds 99.5 cycles of the lower tone, which the fit does not need. A fit over 100 to
   200 ns, whole cycles, read +2.604 dBm at ff, as the 50 ns windows did.

T3, T10 and T11 found the formulas, the CI budget on paper and the age of old run folders sound.

Review of the calibration
-------------------------

One reviewer who had no part in the calibration got its requirements, the plan and the decks, and ran decks
of its own on the extracted netlist at commit dfa09c7, among them the trim bench at the seven corners for
seeds 1 to 40 (280 runs). The cases are numbered C1 to C10 in its order.

C1, calibrated samples whose step is wider than the LSB (minor)
   Of the 101 samples that fail ``calibration_mismatch`` in ``signoff run signoff/osi_lna.toml`` at commit
   df06c99, 83 reach no code and 11 lie more than 1 LSB above the target already at code 0, which a wider
   span mends. The other 7 sit at the right code, but the step that they land on is wider than the LSB
   taken from the end points (1.08 to 1.32 LSB), because the replica's steps shrink from about 1.19 LSB at
   code 0 to 0.85 LSB at code 15 (``doc/hand_sizing.rst``, Calibration target). A wider span leaves these.
   The resize of the trim must bound every step that a sample can land on by one end-point LSB, which
   means taking the bend out of the VBN branch. This waits for ``osi_lna:spec:calibration_mismatch``.

C2, the drift and trim benches away from the test condition (minor)
   Both took their reference from the deck's own point, which their rows pin to 27 C and 1.2 V, so
   ``signoff sim ... drift --at vdd=1.32`` read 1.066 instead of the 1.191 at the test condition. Both decks
   now set the test condition themselves after the calibration, whatever point they run at.
   ``test_drift_holds_the_calibrated_code`` and ``test_trim_bench_at_the_test_condition`` in
   ``tests/test_calibration.py`` run them at 85 C and 1.32 V on the stand-in and read the test condition's
   figures.

C3, the stated margin of the calibration (minor)
   The notes gave every corner at least 0.25 LSB from either end of the calibration row, but ff_wcs lies at
   0.783 LSB, 0.217 LSB from the upper end. ``doc/hand_sizing.rst`` and the spec now give 0.21 LSB.

C4, cores of ``flugmid calibrate`` (not a fault)
   The command runs as many corners side by side as there are usable cores, like ``flugmid predict`` and the
   table builder, which is two on the CI machine. The reviewer's own limit was lower than the machine's,
   and the default was kept.

C5, the successive approximation against the full search (not a fault)
   Over the 280 samples the search found the code of the full search every time. No step fell (steps of
   0.647 to 1.378 LSB, largest step error 0.378 LSB at ss, seed 6), and each bit adds a mirror branch into
   the VBP diode, so setting a bit cannot lower the current.

C6, restore of the deck's point (not a fault)
   op, ac, sp and drift printed one code at six points with and without mismatch, and ac, sp and tone with
   the search replaced by the fixed code read the same figures to six digits at ss_bcs, 85 C, 1.08 V.

C7, temperature of the NF referral (not a fault)
   A matched 6 dB pad between two ports at 85 C read 6.000 dB in ngspice and 6.704 dB referred, with and
   without the search's moves of the temperature.

C8, a failed operating point in the search (not a fault)
   When an operating point of the search fails, ``i(virep)`` is missing and the test took the branch that
   clears the bit, so the search ran down to code 0. ngspice prints an error for the failed point, which
   voids the run in sign-off and in ``flugmid.ngspice.run``. The test is now written the other way round,
   so that a bit stays set unless the replica is seen to reach the target.

C9, rounding in control variables (not a fault)
   ngspice keeps six significant digits in a variable, 7e-5 LSB of the replica current. The decks now
   write the target with ten digits, so a target with more than six could not differ between the decks
   and the solver.

C10, samples that reach no code (not a fault)
   They keep code 15 in the ac, sp and tone benches and print no flag, so a mismatch row can pass on a
   sample that the trim does not set. The ``flugmid:review:R12`` row of ``signoff/pending`` holds this.

Resize of the bias
------------------

The resize for ``calibration_mismatch`` (``doc/bias_mismatch.rst``, Resize) found these. None of its sizes
is on the main line.

D1, straight steps against temperature tracking (serious)
   The replica's steps shrink with the code because its current grows about as the square root of the trim
   current. A long MND (L = 1 um) runs at a lower gm/ID than M1 and MR1 and straightens the steps (1.02 to
   0.94 LSB), but it also drifts against M1 with temperature: in sign-off at commit 873302e the current
   rose by 1.535 to 1.604 to 85 C and 1.32 V and fell to 0.752 to 0.800 at -40 C, gain read 14.04 dB at
   ss_bcs, -40 C, 1.08 V and ``current`` 3.205 mA at sf, 85 C, 1.32 V. A schematic sweep of MND's length
   shows the two moving together. With the end-point LSB of the calibration rows, a trim whose steps bend
   cannot keep every sample within 1 LSB, and this stays open with ``osi_lna:spec:calibration_mismatch``.

D2, IM2 slope at the worst IIP3 point depends on the sample (serious)
   With the trial sizes of commit 0f1a097 the IM2 slope at ff_wcs, 85 C, 1.08 V read 1.571 and 2.431 dB/dB
   on samples 1 and 2, outside 1.8 to 2.2, while IM3 read 3.09 to 3.11. A run at -45, -35, -30 and -25 dBm
   a tone (``signoff sim`` with a four-level slope deck, not committed) gave sample 1 1.93 dB/dB from -45 to
   -35 dBm and 1.52 from -30 to -25 dBm, so its IM2 leaves the square law near -25 dBm there. Sample 2 has
   an IIP2 near 60 dBm, and its IM2 at -35 dBm lies about 97 dB below the tones, near the floor of the fit.
   On the sizes of commit 6d428a2 the same rows read 2.150 to 2.167 dB/dB, so the rows judge the draws as
   much as the bench. The rows are left as they are, and the resize was not taken.

D3, settling in the slope deck (minor)
   On the trial sizes of commit 0f1a097 (target 84.7 uA) the IM2 slope at tt, 27 C, 1.2 V, sample 2 read
   1.521 dB/dB with 20 ns of settling and 1.981 with 60 ns (``signoff sim ... slope`` with the slope deck's
   settling changed by hand), so a sample with a high IIP2 reads a remnant of the gate networks' settling in
   the IM2 bin at -35 dBm. At ff_wcs the longer settling moved the slopes by less than 0.13 dB/dB (D2). With
   60 ns and the target at 83.4 uA (sign-off at commit 24963ef) the same sample read 0.362 dB/dB, because it
   calibrated to another code and its IM2 at -35 dBm fell towards the floor of the fit. The slope deck on
   the main line still settles for 20 ns and its rows hold there.


Levels of the two-tone benches
------------------------------

M10, level of the IIP2 reading (measured at the fifth review)
   IM2 leaves its square law above -30 dBm a tone on samples with a high IIP2, so the IM2 slopes and IIP2 read
   at -25 dBm are not those of the square law. ``study/level_sweep.py`` swept the tone level from -45 to
   -25 dBm on the extracted netlist at tt, 27 C, 1.2 V, at tt, 85 C, 1.08 V and at ff_wcs, 85 C, 1.08 V, on
   samples 1, 2 and 18 (``doc/benches.rst``, Settings). From -30 to -25 dBm IM2 rose by up to 2.25 dB/dB, and
   between -40 and -30 dBm by 2.02 to 2.11. IIP2 is now read at -35 dBm at 12.2 ps on every sample of the
   iip2 row, and the IM2 slope rows read -40 and -30 dBm with 60 ns of settling, the least that moved IM2 at
   -40 dBm by less than 0.5 dB when doubled (0.34 dB at most), and 40 ns at -30 dBm (0.17 dB at most). ``test_iip2_settings_against_a_long_run``,
   ``test_lower_im2_level_settles`` and ``test_slopes_of_the_cubic`` in ``tests/test_tone_bench.py`` hold the
   settings, and ``.ci/run`` at commit 3d59729 holds the rows (``doc/benches.rst``, Results).

Review of the level change
--------------------------

One reviewer who had no part in the change got the requirement, the locked limits, the testbench part of the
plan and a write-up of the change with its figures, and ran fits and ngspice decks of its own on ideal
stand-ins (a cubic behind a 15 ns high-pass), without the kit's models. The cases are numbered R31 to R42.

R31, the floor cannot see settling (serious)
   A slow settling residue lands mostly in the DC and 20 MHz terms of the fit, and only a small part reaches
   100 to 180 MHz. On the cubic switched on without the ramp, IM2 read 1.57 dB high with the floor 25.2 dB
   below it. The floor is kept as a check of the integration and tolerance error, which spreads over
   frequency, and the settling is checked by doubling it: ``test_lower_im2_level_settles`` on sample 2 at
   ff_wcs, 85 C, 1.08 V, and the sweep's doubled runs on samples 1, 2 and 18. A residual fit at 10, 30 and
   50 MHz was tried and left, because the product fit takes most of a line there as well (a 30 MHz line of
   30 nV read 6 nV there and moved IM2 by 21 nV).

R32, a floor row over all 40 samples of the stretch row iip2 (serious)
   The samples with the highest IIP2 have the least IM2 and lie nearest the floor. ``iip2_floor`` is a stretch
   row, and ``study/slope_point.py`` holds the floor at 20 dB or more on the sample that sets the iip2 row
   (``tests/test_slope_point.py``, with the samples in either order and a floor just past its limit).

R33, the points of the sweep (serious)
   The write-up named 85 C and 1.08 V only. The sweep also ran at tt, 27 C, 1.2 V, where the iip2 row and the
   tt slope rows are judged, and the doubled settling at -40 and -30 dBm ran on samples 1, 2 and 18 at all
   three points. At -35 dBm sample 18 still sets the iip2 row.

R34, the IIP2 reference at the bench's own step (minor)
   A reference at the same 12.2 ps cannot show a step error. The IIP2 reference of the settings test steps at
   6.1 ps. The IM2 levels of the slope bench were run at 6.1 ps in the study (``doc/benches.rst``, Settings).

R35, slope tests that cannot see a level (minor)
   A cubic gives exact slopes between any two levels. ``test_slopes_of_the_cubic`` now also reads the levels,
   settlings and steps from the plans that the decks wrote.

R36, two meanings of one figure (serious)
   Each deck prints only its own figures, so ``tone.iip3_dbm`` comes only from -25 dBm on nominal runs and
   ``tone.iip2_dbm`` only from -35 dBm on samples. ``test_command_runs_the_deck_of_the_run`` holds that the
   other figure is absent, and sign-off ran the command at all 28 points of the iip3 row and on the 40
   samples of the iip2 row.

R37, the cost not measured (serious)
   The run table and the whole ``.ci/run`` on 2 cores are in ``doc/benches.rst`` (Run time).

R38, a 40 ns IIP3 window (minor)
   A fifth-order product is not orthogonal to the fitted ones over 40 ns. The window was first kept at 50 ns,
   and then cut to 40 ns to hold the CI time (R53): fitted over 40 and 50 ns of the same runs, IIP3 differed
   by 0.02 dB at most at five points, and ``test_iip3_settings_against_a_long_run`` holds the 40 ns reading
   within 0.1 dB of a 50 ns window after 100 ns of settling at 12.2 ps.

R39, IM3's -35 dBm level at 24.4 ps (minor)
   In the sweep the IM3 slope from -35 to -25 dBm read within 0.01 dB/dB at 24.4 and 12.2 ps (tt, 27 C,
   1.2 V, sample 1, and ff_wcs, 85 C, 1.08 V, nominal), so the IM3 levels keep the tone bench's step.

R40, the error left after the settling (minor)
   The moves halve with each doubling, so the error left at -40 dBm after 60 ns is about the 0.34 dB of the
   last move, 0.03 dB/dB of slope. ``doc/benches.rst`` (Settings) says so.

R41, a nominal IM2 row that reads noise (minor)
   The stretch row ``im2_slope_nominal`` is gone. The slope bench runs IM2's levels on mismatch samples only.

R42, the parts of the issue beyond the benches (minor)
   The stretch rows, the mutation survivors and M10 are done in the same issue. The known-answer tests take
   the hand intercepts from formula (10) and the bench reads IIP2 by formula (8), as ``doc/benches.rst``
   says.

Review of the cost changes
--------------------------

The level change put ``.ci/run`` at 59 min 22 s on two cores (commit 3d59729), so the ac and sp sweeps were cut
to the frequencies that their rows read and the long runs of the settings tests were started beside the other
unit tests. One reviewer who had no part in these changes got the requirement, the locked limits, the
testbench part of the plan and a write-up of the changes with their figures, worked on paper and ran two small
decks of ideal elements. The cases are numbered R43 to R53.

R43, the rows on the narrowed sweeps (not a fault)
   Every frequency that an ac or sp row reads lies on the new sweeps, and ngspice puts the band edges exactly
   on the sweep's ends.

R44, a band reader with nothing to cut (minor)
   The sp sweep is now the S11 band itself. ``Sweep.index`` refuses to render a deck whose band edge or noise
   frequency is not a point of the sweep, and ``test_decks_sweep_what_their_rows_read`` in
   ``tests/test_benches.py`` holds the points of both decks. The tank case of ``tests/test_bench_known.py``
   still reads its S11 over the band, which is now the whole sweep.

R45, the S11 cross-check against ``.ac`` (not a fault here)
   The cross-check in ``tests/test_bench_known.py`` runs its own ``.ac`` over 0.9 to 2.7 GHz, not the ac bench.

R46, the plan's bench table (minor)
   The plan's table gives 0.5 to 6 GHz for both benches. ``doc/benches.rst`` gives the sweeps that run.

R47, threads that share the process's environment (serious)
   Three test modules set PDK_ROOT to a folder of their own while they run, and a run started then would have
   read the kit from there. ``tests/tone_runs.py`` takes the models, paths and environment when it starts the
   runs, before any other test, and ``flugmid.ngspice.run`` takes that environment in place of the process's.

R48, a failure in a background run (minor)
   A failed run raises in the test that reads it, and ``flugmid.ngspice.run`` fails on any error line of the
   log. Every run writes into a folder of its own under pytest's temporary folder. A hung run would hold the
   session, as a hung run of any test would.

R49, OpenMP in ngspice (not a fault)
   ``flugmid.ngspice.run`` sets OMP_NUM_THREADS=1 for every run.

R50, the IIP2 reference's settling (not a fault)
   The bench's IIP2 level settles for 20 ns, and the reference for 60 ns at half the step, three times the
   bench's. The reviewer had taken 60 ns for the bench's own settling from the run costs.

R51, settling at -40 dBm (minor)
   Doubling 60 ns moved IM2 at -40 dBm by 0.34 dB at most on samples 1, 2 and 18 at the three points of the
   sweep (``doc/benches.rst``, Settings), and ``test_lower_im2_level_settles`` holds it on sample 2.

R52, the unit tests' time (minor)
   The unit tests took 439 s on two cores with the runs started beside them, against 556 s before.

R53, the margin (serious)
   ``doc/benches.rst`` (Run time) gives the measured ``.ci/run`` after the changes. IIP2 at 24.4 ps was not
   taken, because the known cubic behind a 15 ns high-pass read IIP2 0.9 dB off formula (10) there.

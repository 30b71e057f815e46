Testbenches
===========

Every bench is a plain ngspice deck with a title line that instantiates ``osi_lna``, takes its supply from
``{vdd}`` and prints each figure as ``name = number``. Sign-off supplies the models, the temperature, the
seed and the extracted netlist. The decks are Jinja2 templates in ``benches/``, and ``make benches``
(``flugmid benches``) renders them with the values of ``specs/osi_lna.yaml`` into ``build/benches/``, where
sign-off reads them. A rendered deck can be run by hand with ``signoff sim signoff/osi_lna.toml BENCH``, or
with ngspice after adding the model lines, ``.include`` of a netlist, ``.temp`` and ``.param vdd``
(``flugmid.benches.standalone`` does exactly that for the tests).

Bench source
------------

``benches/source.j2`` holds the parts that every bench shares, as macros:

==========  ================================================================================
Macro       Lines
==========  ================================================================================
supply      ``vdd`` from ``{vdd}``, and IREP tied to it through the ammeter ``virep``
trim        one source a trim bit, the set bits at the supply
port        the 50 ohm port: a source and its series resistor ``rsrc``
balun       the off-chip centre-tapped balun, ideal controlled sources from the port to INP and INN
dut         the ``osi_lna`` instance and the 20 fF load from each output to ground
calibrate   the control lines of the calibration search, which every bench but trim runs first
==========  ================================================================================

The balun turns the 50 ohm single-ended port into 100 ohm differential at the pins, with the centre tap on
ground, so each pin carries the port voltage times 0.7071 with opposite signs. The source impedance, the
differential impedance, the load and the number of trim bits come from the spec, so a change there reaches
every bench, ``study/rf_estimate.py``, ``study/mismatch.py`` and ``flugmid wiring``. The balun and the sp
bench's second port are the only ideal elements, and they are part of the bench, not of the block.

=======  ====================================  =======================================================
Bench    Analysis                              Figures
=======  ====================================  =======================================================
op       ``.op`` after the calibration         ``idd_ma``, ``trim_code``, ``replica_ua``, ``bias_err_lsb``
ac       ``.ac``, 0.5 to 6 GHz, 10 MHz steps   ``gain_db``, ``flat_db``, ``flat_wide_db``
drift    three ``.op`` with the code held      ``hot_factor``, ``cold_factor``
trim     ``.op`` at each of the 16 codes       ``dnl_lsb``, ``step_ua``, ``span``, ``replica_ua_0`` to ``_15``
sp       ``.sp`` with noise, 0.5 to 6 GHz      ``s11_db``, ``nf_db``
tone     two-tone ``.tran``, 70 ns             ``iip3_dbm``, ``iip2_dbm``, ``pin_dbm``
slope    the tone run at two levels            ``im3_slope``, ``im2_slope``
start    ``.tran`` from 0 V, 1.11 us           ``on_ratio``, ``idd_op_ma``, ``idd_on_ma``
=======  ====================================  =======================================================

Calibration
-----------

The chip is calibrated once, at wafer test, at 27 C and 1.2 V. The tester picks the smallest trim code
whose replica current (the current into IREP) reaches the target of the spec, 28.8 uA, and the code is then
held over the whole supply and temperature range. Every bench except trim does the same in its control block
before its own analysis, so each row is judged at the code that the chip would carry. The ``calibrate``
macro of the bench source holds these lines:

#. It saves the deck's temperature (the control variable ``temp``, which the deck's ``.temp`` sets) and
   supply (``@vdd[dc]``), then sets ``option temp=27`` and 1.2 V on ``vdd`` and on every trim source.
#. It searches by successive approximation from code 15 down. Each bit, the most significant first, is
   cleared and one operating point is run. The bit stays cleared if the replica current is seen to reach
   the target, and is set again otherwise, so an operating point that fails leaves the code high (and its
   error voids the run anyway). Four operating points find the code, which is exact while the replica
   current rises with the code. ``tests/test_trim.py`` holds the search equal to the full search over the
   16 codes at the seven corners on the extracted netlist.
#. It restores the deck's temperature and supply, and drives the set bits at the deck's supply.

The trim sources are changed with ``alter``, which needs no ``reset``. A reset would restore the deck's
temperature and supply and so calibrate again at every point, which would hide the drift of a chip that
keeps its test-time code (R1 of ``doc/design_review.rst``).

The op bench also runs codes 15 and 0, so that it can print the error of the calibration in LSB, with the
LSB taken from the end points of the range, (I(15) - I(0))/15. ``bias_err_lsb`` is the replica current at
the code found less the target, in those LSB, and the ``calibration`` row asks for 0 to 1 LSB. When no code
reaches the target the code stays at 15 and the error is negative, and when code 0 lies more than one LSB
above the target the error is above 1, so both fail the row. ``replica_ua`` is the replica current at the
code found, at the test condition.

The trim bench sets the test condition itself, whatever point it runs at, and runs an operating point at
each of the 16 codes. It prints the replica current at every code, the LSB from the
end points (``step_ua``), the span I(15)/I(0) and ``dnl_lsb``, the largest step error, the greatest of
abs((I(k) - I(k-1))/LSB - 1) over the 15 steps.

``tests/test_calibration.py`` runs both benches on a stand-in whose replica current is 20 uA + 0.6 uA a code
at 27 C and 1.2 V, rises by 1 % a kelvin and in proportion to the supply. Targets just below and just above
code 7's 24.2 uA give codes 7 and 8, a target above code 15 leaves a negative error, and one below code 0
gives code 0 with an error of 1.17 LSB. Run at 85 C and 1.32 V the op bench still finds code 7, where a
search at that point would have found code 0, and its supply current is that of code 7 at 85 C and 1.32 V.
With the weight of the top bit raised from 8 to 9, 8.56 and 8.55, the trim bench reads a step error of
0.875, 0.5039 and 0.4952 LSB, the hand values.

S-parameters and noise
----------------------

Port 1 is a port source of 50 ohm on the balun's input. A second port on the outputs would load them with its
50 ohm and make S11 read about 10 dB too good, so port 2 is driven by a voltage-controlled source that
senses v(OUTP, OUTN) through a noiseless 50 ohm resistor (``noisy=0``). Each output then sees only its 20 fF.
``s11_db`` is the largest S11 over the sweep points from 0.9 to 2.7 GHz.

ngspice takes the port's noise temperature from the circuit temperature and prints ``NF`` in dB. The bench
takes the circuit temperature that the calibration saved and restored (the deck's ``.temp``) and refers
the figure to a 290 K source with F = 1 + (F_sim - 1) T/290. At 85 C a matched 6 dB pad reads 6.00 dB in
ngspice and 6.70 dB after the referral. The bench prints both (``nf_sim_db`` and ``nf_db``), and only
``nf_db`` is judged.

Two tones
---------

The tone bench drives two tones at 1.99 and 2.01 GHz, -25 dBm of available power each at the 50 ohm port.
Every product of the two lies on a 10 MHz grid (IM3 at 1.97 and 2.03 GHz, IM2 at 20 MHz). Each tone is ramped
up over the first 5 ns, because a tone switched on at full amplitude leaves an offset on the gate bias
networks that decays with RB times C and lands at the low frequencies of IM2. The run is 70 ns at a fixed
maximum step of 24.4 ps (12.2 ps in the slope bench), and ``wrdata`` writes v(OUTP, OUTN) on ngspice's own
time points together with a small plan file (tones, window, step, level).

After the run, sign-off calls ``python -m flugmid.tone`` in the run folder. It fits sines and cosines at DC
and every product up to the fourth order to the points of the window from 20 to 70 ns, by least squares
with each point weighted by its share of the window. 50 ns is one period of the 20 MHz spacing between
neighbouring products. We fit rather than resample and FFT, because linear interpolation between ngspice's
time points puts an error into the IM3 bins whenever the steps drift off the resampling grid. The fit
refuses a waveform that stops before the window's end, starts it late, has a gap longer than the step or
fewer points than the step allows, so a run that ngspice cut short fails instead of being fitted.

IIP3 follows formula (43) of the thesis (section 4.2.1), IIP3 = Pin + (Vout - VIM3)/2, with Pin the
available power of one tone. Each IM3 sideband is taken against its neighbouring tone, and the worse of the
two is printed. IIP2 follows formula (8) of the thesis (section 2.1.2.1), the lower tone against IM2 at
20 MHz. The slope bench runs the same plan at -25 and -35 dBm and prints the rise of the worse IM3 sideband
and of IM2 in dB for each dB of input. Its rows ``im3_slope`` and ``im2_slope`` (3 and 2 dB/dB, within
0.2) run at the test condition and at the worst point of the iip3 row, because each level is a whole run.

The IM2 slopes are judged on the first two mismatch samples. Without mismatch the extracted layout's IM2 at
-35 dBm lies about 100 dB below the tones, near the floor of the fit, and the slope at ff_wcs, 85 C and
1.08 V read 1.603 dB/dB in ``signoff run signoff/osi_lna.toml`` at commit a910bd6 (IIP2 71 dBm there). The
iip2 row itself is judged over mismatch samples, and samples 1 and 2 read IIP2 of 45 and 43 dBm at tt, near
its worst sample's 38.7 dBm. ``signoff sim signoff/osi_lna.toml slope --samples 2`` at commit 44ab224 read
IM2 slopes of 2.088 dB/dB at the test condition and 2.150 and 2.167 dB/dB at ff_wcs, 85 C and 1.08 V. The
nominal case stays in as the stretch row ``im2_slope_nominal`` and as ``flugmid:miss:im2_slope_nominal`` in
``signoff/pending``.

Settings
~~~~~~~~

The step, the settling and the window were chosen by one test: a setting is kept only if it moves IIP3 by
less than 0.1 dB against a long reference run. ``test_bench_settings_against_a_long_run`` in
``tests/test_tone_bench.py`` runs both on the extracted netlist at tt, 27 C and 1.2 V, and at the worst point
of the iip3 row (ff, 85 C, 1.08 V). The reference settles for 100 ns and steps at 12.2 ps (a 150 ns run). At
commit 1bf5824 the bench read +4.280 dBm at tt and the reference +4.257 dBm, 0.023 dB apart, and at commit
edcce9c +2.634 dBm at ff against +2.605 dBm. Decks written for the purpose, run on the same extracted
netlist (the layout has not changed since commit 93397f5), gave these readings, which led to the settings:

====================================================  ===========
Run (tt, 27 C, 1.2 V, -25 dBm a tone)                 IIP3
====================================================  ===========
70 ns at 12.2 ps, fit from 20 to 70 ns                +4.241 dBm
70 ns at 24.4 ps, fit from 20 to 70 ns (the bench)    +4.280 dBm
200 ns at 12.2 ps, fit from 10 to 60 ns               +4.359 dBm
200 ns at 12.2 ps, fit from 15 to 65 ns               +4.275 dBm
200 ns at 12.2 ps, fit from 150 to 200 ns             +4.253 dBm
200 ns at 12.2 ps, resampled to 8192 points, FFT      +4.178 dBm (high side +5.10)
====================================================  ===========

10 ns of settling would move IIP3 by 0.1 dB, so 20 ns stay. The 50 ns window holds 99.5 cycles of the lower
tone, so the products are not on whole bins of the window. The fit does not need them there. In the review's
runs at ff (``doc/design_review.rst``, T12) a fit over 100 to 200 ns, whole cycles, read the same +2.604 dBm
as fits over 50 ns windows. The resampled FFT of the last line, with its grid of 12.207 ps against a step of
12.2 ps, reads the two sidebands 0.9 dB apart, which the fit of the same run does not.

IIP2 is less settled on the nominal netlist, whose IM2 lies near the floor of the fit. In the runs that chose
the settings (commit 1bf5824) the bench read 65.07 dBm at ngspice's default ``reltol`` and 62.81 dBm at 1e-5,
while at 12.2 ps and 100 ns of settling both gave 64.6 dBm. In the review's runs (T2), at tt, sample 18, the
sample that the ``iip2`` row reports, the bench read +38.90 dBm and a 200 ns reference at 12.2 ps +39.05 dBm,
so the bench keeps its settings. The slope bench steps at 12.2 ps, because at 24.4 ps the integration error of
a 15 ns coupling network moved IM2 at -35 dBm by about 1 dB, and the cubic behind a high-pass read an IM2
slope of 1.90 instead of 2.

Start-up
--------

The constant-gm reference has a second stable state with no current in it, and only the start-up devices
(MS1 to MS3) take it out. The start bench calibrates like the others, takes the operating point at its own
temperature and supply, and then powers the block up from its zero state: ``tran ... uic`` starts every node
at 0 V, and the supply and the set trim bits ramp from 0 V to their levels in 100 ns. It prints ``on_ratio``,
the supply current 1 us after the end of the ramp over the operating-point current. The ramp is short on
purpose. On a 10 us ramp a reference without its start-up devices had come up on its own 1 us later at tt,
-40 C and 1.32 V, where after a 100 ns ramp it is still off. ``tests/test_start_bench.py`` runs the deck on
stand-ins whose answers are known by hand: one that is on at once, one that latches off, and an RC whose
current at the reading lies just either side of the 0.9 of the row.

``signoff sim signoff/osi_lna.toml start`` at commit 5ea3572, on the extracted netlist at the seven corners,
read ``on_ratio`` between 0.99998 and 1.00009 at all 28 points, in 1.75 s a run. With the start-up devices
taken out (the ``startup_removed`` fault below) the row failed at the 12 points at -40 C. At 85 C, and at ff
and ff_wcs at -40 C and 1.32 V, the reference still came up within 1 us without them, from the leakage of its
own devices, so the fault is caught only in the cold.

Known-answer tests
------------------

Every measurement of the benches is run on circuits of ideal elements in ``tests/cases/``, each a
subcircuit ``osi_lna`` whose answer is known by hand. ``tests/test_bench_known.py`` holds the sp and ac
benches, and ``tests/test_tone.py`` the tone and slope benches and the fit.

The sp and ac cases, run at 27 C unless stated (``tests/test_bench_known.py`` at commit 4968f9a):

===============================================  ===============  ================  ================
Case                                             Figure           Bench             Hand
===============================================  ===============  ================  ================
62 ohm across the inputs                         ``s11_db``       -12.5946 dB       -12.5946 dB
100 ohm with 0.5 pF across (worst at 2.7 GHz)    ``s11_db``       -8.1687 dB        -8.1687 dB
100 ohm with 10 nH across (worst at 0.9 GHz)     ``s11_db``       -3.5776 dB        -3.5776 dB
100 ohm with a tank, bad only outside the band   ``s11_db``       -19.8843 dB       -19.8843 dB
192 ohm and 193 ohm, either side of -10 dB       ``s11_db``       -10.032, -9.968   -10.032, -9.968
matched 6 dB pad at 85 C                         ``nf_db``        6.7039 dB         6.7040 dB
the same, as ngspice prints it                   ``nf_sim_db``    6.0000 dB         6.0000 dB
matched 6 dB pad at 27 C                         ``nf_db``        6.1123 dB         6.1124 dB
100 ohm and 1 pF in series (NF rises with f)     ``nf_db``        2.1317 dB         2.1317 dB
ideal gain of 7.3                                ``gain_db``      17.2665 dB        17.2665 dB
gains of 5.63 and 5.617, either side of 15 dB    ``gain_db``      15.010, 14.990    15.010, 14.990
pole at 3.18 GHz                                 ``flat_db``      0.9089 dB         0.9089 dB
zero at 1.99 GHz (gain rising)                   ``flat_db``      1.5027 dB         1.5027 dB
===============================================  ===============  ================  ================

The pad's noise figure is the inverse of its available gain, which the loads and the sensing of port 2
cannot change, because they are noiseless. S11 of the resistor and of the shunt capacitor is also read from
the input impedance of an ``.ac`` run and agrees within 1e-3 dB. A case with no ``osi_lna``, one with a
floating output and one with a shorted output must make both benches fail. On the schematic at tt, 27 C and
1.2 V, the sp bench and ``study/rf_estimate.py`` (S11 from the ``.ac`` input impedance, NF from ``.noise``)
read -12.1211 dB and 3.0528 dB alike, within the test's 0.01 dB.

The tone cases, run at tt, 27 C and 1.2 V, -25 dBm a tone (``tests/test_tone_bench.py`` at commit
1bf5824). The circuit is a 100 ohm termination and a B source giving 4x + 0.01x^2 - 8x^3 of x = v(INP, INN),
once bare and once behind a 15 ns high-pass. Formula (10) of the thesis (section 2.1.2.1) gives the intercepts
as the power of x into 1 ohm. The balun is matched, so x is the port's open-circuit voltage over sqrt(2),
and the available power at the 50 ohm port is that power divided by 100.

===============================================  ===================  ====================
Case                                             Bench                Hand, formula (10)
===============================================  ===================  ====================
bare, IIP3                                       5.216 dBm            5.229 dBm
bare, IIP2                                       59.006 dBm           59.031 dBm
high-pass, IIP3                                  5.216 dBm            5.229 dBm
high-pass, IIP2                                  59.075 dBm           59.031 dBm
bare, slope bench                                3.000 and 2.000      3 and 2 dB/dB
high-pass, slope bench                           3.000 and 1.999      3 and 2 dB/dB
high-pass, ramp of 1 ps instead of 5 ns          IIP2 36.77 dBm       moves by more than 20 dB
===============================================  ===================  ====================

The bare readings lie 0.01 to 0.03 dB below the hand values, because the cubic term also compresses the
tones at -25 dBm. The tests allow 0.1 dB. ``tests/test_tone.py`` holds the fit on synthetic waveforms:
every product up to the fourth order read back, the worse sideband and the weaker tone taken in either
order, and the refusal of a run cut short, a late or early window, a gap, too few points, falling times, a
garbled line and a missing file, each with a case just inside and just past its limit.

Results
-------

``signoff run signoff/osi_lna.toml`` at commit df06c99 judged the extracted netlist with every bench
calibrated. The column at code 8 is the run at commit 7a70971, before the calibration, on the same layout.

==================  ===================  ==============================  ==============================
Row                 worst, calibrated    point                           worst at code 8
==================  ===================  ==============================  ==============================
gain                16.194 dB            ss_bcs, 85 C, 1.08 V            16.485 dB (sf, 85 C, 1.08 V)
flatness            1.314 dB             ss, -40 C, 1.08 V               1.344 dB (ss, -40 C, 1.08 V)
s11                 -11.334 dB           fs, 85 C, 1.08 V                -11.075 dB (ff_wcs, 85 C)
nf                  4.104 dB             ss_bcs, 85 C, 1.08 V            4.115 dB (sf, 85 C, 1.08 V)
iip3                +2.309 dBm           ff_wcs, 85 C, 1.08 V            +2.634 dBm (ff, 85 C, 1.08 V)
current             2.252 mA             ff_wcs, 85 C, 1.32 V            2.421 mA (ff, 85 C, 1.32 V)
current_mismatch    2.715 mA             ff, 85 C, 1.32 V, sample 1      2.721 mA (ff, sample 31)
trim_dnl            0.201 LSB            fs, 27 C, 1.2 V                 not run
calibration         0.783 LSB            ff_wcs, 27 C, 1.2 V             not run
gain_mismatch       15.76 dB             ss_bcs, 85 C, 1.08 V, s. 38     15.41 dB (ss, sample 35)
s11_mismatch        -10.612 dB           ss, 85 C, 1.08 V, sample 35     -9.759 dB (ss, sample 35)
nf_mismatch         4.288 dB             ff_wcs, 85 C, 1.08 V, s. 14     4.505 dB (ff_wcs, sample 14)
iip2 (stretch)      +38.7 dBm            tt, sample 18                   +38.9 dBm (tt, sample 18)
==================  ===================  ==============================  ==============================

The calibration brings the corners together. At 85 C and 1.08 V the gain spans 16.19 to 17.42 dB over the
seven corners and NF 3.91 to 4.10 dB. The resistor corner now sets the gain, so ss_bcs, whose low-resistance
loads are trimmed to the same replica current as every other corner, is the lowest (R12 of
``doc/design_review.rst``). ``study/rf_estimate.py`` (S11 from the ``.ac`` input impedance, NF from
``.noise``, with the same calibration) at commit 58c3936 read the same worst S11 and NF at the same points,
-11.334 dB at 2.7 GHz and 4.104 dB. The calibration rows and the figures of the trim are in
``doc/hand_sizing.rst`` (Calibration target), where every corner's code lies.

The rows over mismatch run 40 samples at ss, ff, ss_bcs and ff_wcs, 85 C and 1.08 V, and every sample
calibrates from its own replica. They hold, but ``calibration_mismatch`` does not: 101 of its 280 samples
(40 at each corner, 27 C and 1.2 V) leave the replica outside 0 to 1 LSB of the target, from -19.47 LSB
(ss, sample 35, no code reaches the target) to +3.96 LSB (ss_bcs, code 0 already above it). 83 reach no
code and 11 lie above the target at code 0, so the trim range is too narrow for the replica's mismatch. The
other 7 land on a step wider than the LSB from the end points (C1 of ``doc/design_review.rst``). The next
resize must mend both, so the row stays on ``signoff/pending``.

The worst IIP3 point moved from ff to ff_wcs with the calibration, so the slope rows at the worst point moved
with it. At commit df06c99 they still ran at ff, 85 C and 1.08 V and read 3.087 and 2.141 dB/dB. In
``.ci/run`` at commit 0696a07 every other figure of the table above came out the same, and the slopes read
3.056 dB/dB for IM3 at the test condition (nominal), 2.088 dB/dB for IM2 there (two samples), and 3.106 and
2.150 to 2.167 dB/dB at ff_wcs, 85 C and 1.08 V. ``study/slope_point.py`` found both rows at the iip3 row's
worst point, +2.309 dBm at ff_wcs.

Planted faults
--------------

Six faults of ``signoff/osi_lna.toml`` must fail rows of these benches, and one must fail the solver's own
test. Each is a patch in ``tests/faults/`` that sign-off applies to a copy of the project before it rebuilds
(and for the layout faults extracts) the copy.

====================  ==========================================  ============  ===================================
Fault                 Patch                                       Must fail     Worst figure of the faulty copy
====================  ==========================================  ============  ===================================
input_pair_halved     M1 and M2 at 24 um in 12 fingers            s11           -7.41 dB, ss_bcs, 85 C, 1.08 V
cross_cap_open_gain   C1's top plate cut from INN in layout       gain          12.36 dB, ss_bcs, 85 C, 1.08 V
cross_cap_open_nf     the same                                    nf            5.32 dB, ss_bcs, 85 C, 1.08 V
trim_bit_shorted      MW2's source and drain strapped in Metal1   trim_dnl      5.785 LSB, sf, 27 C, 1.2 V
trim_largest_code     the solver takes the largest passing code   its test      ``tests/test_trim.py`` fails
startup_removed       MS1, MS2 and MS3 out of sizes, netlist and  startup       the 12 points at -40 C fail
                      layout
====================  ==========================================  ============  ===================================

The figures come from ``signoff run signoff/osi_lna.toml`` at commit a910bd6, with every bench calibrated.
Halving the input pair fails S11 at all 28 points. The opened capacitor fails the gain at every point but NF
only at the 14 points at 85 C, and 5.32 dB is 0.82 dB above the limit. With bit 2 strapped on, codes 0 to 3
read the currents of codes 4 to 7, so the current falls from code 3 to code 4 and the largest step error
reads 5.78 LSB at every corner. The largest-code solver returns code 15 on every rising table, so
``test_smallest_code_in_both_orders`` fails with codes given in either order. The start-up fault was added
later, and its figure comes from ``signoff sim ... start`` on the patched copy at commit 5ea3572 (see
Start-up).

Run time
--------

``study/run_table.py`` reads sign-off's own run folders after a run, and ``make test`` prints its table.
Each run's time is that of its folder's files, from the deck to ngspice's log and on to the post script's
log. In ``.ci/run`` at commit 0696a07 (a clean clone, pinned to two cores, with an empty HOME) it gave:

=======  ======  ===========  ===========  ================================================================
Bench    runs    one core     each         rows
=======  ======  ===========  ===========  ================================================================
op       875     1440.2 s     1.65 s       current, calibration, current_mismatch, calibration_mismatch
ac       188     450.8 s      2.40 s       gain and flatness, gain_mismatch
sp       188     474.9 s      2.53 s       s11 and nf, s11_mismatch and nf_mismatch
tone     68      1780.5 s     26.18 s      iip3 at 28 points, iip2 over 40 samples
slope    6       652.6 s      108.77 s     the slope rows
drift    7       9.3 s        1.33 s       drift_hot and drift_cold
trim     7       20.6 s       2.94 s       trim_dnl
all      1339    4828.9 s
=======  ======  ===========  ===========  ================================================================

The spec stage took 2451.9 s, against 2414.5 s of runs a core, an overhead factor of 1.02. Each bench but
trim now runs the calibration first (six operating points in the op bench, four in the others), and the op
bench, run 875 times, became the second largest cost after the tone runs. The slope rows run on two mismatch
samples (Two tones). At commit 0696a07 the test condition still had a nominal slope run as well, six in all.
The IM3 slope at the test condition is now judged on the same two samples, which leaves five.

The speed of the machine itself moves by about a quarter from one hour to the next, so one run is no proof
of the 25 s budget of a tone run. ``study/bench_times.py --cpu 5 --repeat 5 tone`` at commit 0acae21, with
the rest of the machine idle, ran the same deck five times:

==========================  ==================  =================
Point                       median (ngspice)    range
==========================  ==================  =================
tt, 27 C, 1.2 V             28.68 s             28.02 to 30.49 s
ff_wcs, -40 C, 1.08 V       26.94 s             23.25 to 29.81 s
==========================  ==================  =================

The work does not change from run to run: a tt run with ngspice's ``rusage`` counted 2877 time points and 8435
Newton iterations both at 23.65 s (the exploratory run before commit 7a70971) and at 26.72 s (after the
repeats), and ``study/bench_times.py --cpu 5`` at commit 92f7303 gave 23.29 s. The tone run therefore does not hold its 25 s with margin, and
``flugmid:review:R10`` stays open. Two levers are known. A 40 ns window (20 to 60 ns) cuts a run by a seventh
and read IIP3 0.04 dB above the reference at tt, but it resolves IM2 at 20 MHz over less than one period, so
it was not taken. The matrix factor takes half of a run (13.2 of 26.7 s at tt) and the device load 40 %, and
both shrink with the model instances and wire resistors of the extracted netlist (208 and 1439). In decks run
for the purpose after the repeats, KLU made a run eight times slower, with 432 rejected time points, and Gear
integration was no faster than the trapezoidal rule.

``.ci/run`` at commit 0696a07 took 50 min 58 s on two cores: 673 unit tests in 330 s, the spec stage in
2452 s and the faults in 207 s. At commit 92f7303, before the calibration, it took 32 min 13 s, with the spec
stage at 1529 s.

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
ac       ``.ac``, 2 to 4.5 GHz, 10 MHz steps   ``gain_db``, ``flat_db``, ``flat_wide_db``
drift    three ``.op`` with the code held      ``hot_factor``, ``cold_factor``
trim     ``.op`` at each of the 16 codes       ``dnl_lsb``, ``step_ua``, ``span``, ``replica_ua_0`` to ``_15``
sp       ``.sp`` with noise, 0.9 to 2.7 GHz    ``s11_db``, ``nf_db``
tone     two-tone ``.tran`` at one level       ``pin_dbm`` and ``iip3_dbm``, or ``iip2_pin_dbm``, ``iip2_dbm``
                                               and ``im2_floor_db`` on a mismatch sample
slope    two-tone ``.tran`` at two levels      ``im3_slope``, or ``im2_slope`` and ``im2_floor_db`` on a
                                               mismatch sample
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

The two-tone benches drive two tones at 1.99 and 2.01 GHz at the 50 ohm port, so every product of the two lies
on a 10 MHz grid (IM3 at 1.97 and 2.03 GHz, IM2 at 20 MHz). Each tone level is a transient of its own from the
calibrated operating point. Its amplitude is ramped up over the first 5 ns, because a tone switched on at full
amplitude leaves an offset on the gate bias networks that decays with RB times C and lands at the low
frequencies of IM2. After the level's settling, ``wrdata`` writes v(OUTP, OUTN) on ngspice's own time points
over the level's window, and a small plan file names each level with its window and step and the figures read
from the levels. Only the outputs are saved, which made a tone run at 24.4 ps 15 % faster than saving every
node (35.4 against 41.6 s in one pair of runs on a loaded machine, same figures to six digits).

``python -m flugmid.tone`` then fits sines and cosines at DC and every product up to the fourth order to the
points of each window, by least squares with each point weighted by its share of the window. The IM2 levels
take 50 ns, one period of the 20 MHz spacing between neighbouring products. IIP3 takes 40 ns, because the IM3
sidebands need no whole period of it, and 40 ns read IIP3 within 0.02 dB of 50 ns fitted on the same runs (tt,
27 C, 1.2 V, tt and ff_wcs at 85 C, 1.08 V, nominal, and ff_wcs on samples 1 and 2). We fit rather than resample and FFT, because linear
interpolation between ngspice's time points puts an error into the IM3 bins whenever the steps drift off the
resampling grid. The fit refuses a waveform that stops before the window's end, starts it late, has a gap
longer than the step or fewer points than the step allows, so a run that ngspice cut short fails instead of
being fitted.

IIP3 follows formula (43) of the thesis (section 4.2.1), IIP3 = Pin + (Vout - VIM3)/2, with Pin the
available power of one tone. Each IM3 sideband is taken against its neighbouring tone, and the worse of the
two is printed. IIP2 follows formula (8) of the thesis (section 2.1.2.1), the lower tone against IM2 at
20 MHz. The levels and steps are those of the table below, chosen by the level sweep of Settings.

============  ===========  ========  ======  =========  ==================================================
Deck          Level        Settling  Step    Figures    Run on
============  ===========  ========  ======  =========  ==================================================
tone          -25 dBm      20        24.4    IIP3       nominal runs (the 28 points of the iip3 row)
tone_sample   -35 dBm      20        12.2    IIP2       mismatch samples (the 40 samples of the iip2 row)
slope         -35, -25     20        24.4    IM3 slope  nominal runs at the slope rows' two points
slope_sample  -40, -30     60, 40    12.2    IM2 slope  samples 1 and 2 at the same points
============  ===========  ========  ======  =========  ==================================================

The settlings are in ns and the steps in ps. IIP3 and the IM3 slope are judged at nominal points, IIP2 and the IM2 slope over mismatch
samples, because a differential stage without mismatch has IM2 only from the layout's asymmetry, about 100 dB
below the tones. Running the IIP2 level in every tone run as well would have cost about 58 s a run against
25 s, so both benches are commands of sign-off, which runs a command once for each point and sample with
``SIGNOFF_SEED`` empty on a nominal run. ``python -m flugmid.tone --run NOMINAL SAMPLE`` runs the first deck on
a nominal run and the second on a mismatch sample, with sign-off's models and netlist included, and then prints
the fit's figures. The four decks are plain ngspice decks that ``make benches`` renders. Each prints only its
own figures, so ``tone.iip3_dbm`` always comes from -25 dBm and ``tone.iip2_dbm`` from -35 dBm, and a row
that read a figure from the other kind of run would find none.

The slope rows (3 and 2 dB/dB, within 0.2) run at the test condition and at the worst point of the iip3 row,
because each level is a whole run. The IM2 rows and the floor rows below are judged on the first two mismatch
samples at both points.

The fit's floor is the largest amplitude that a fit of the residual, after the products, finds at 5 to 9
times the tone spacing (100 to 180 MHz). These hold whole cycles of the window and no product below the tenth
order, so a line there reads back exactly. ``im2_floor_db`` is IM2 over that floor at the lowest level that an
IM2 figure reads. The rows ``im2_floor`` and ``im2_floor_worst`` hold it at 20 dB or more on the runs of the IM2
slope rows, and the stretch row ``iip2_floor`` prints it for the 40 samples of the iip2 row, where a sample
whose IIP2 lies far above the limit has the least IM2. ``study/slope_point.py`` holds the floor at 20 dB or more
on the sample that sets the iip2 row. The floor sees the integration and tolerance error that spreads over
frequency. It does not see a slow settling residue, most of which the fit takes into DC and 20 MHz, so the
settling is checked by doubling it (Settings).

Settings
~~~~~~~~

The levels were chosen by ``study/level_sweep.py`` on the extracted netlist of commit 0644c1f (the layout has
not changed since): the tone level from -45 to -25 dBm in 5 dB steps at tt, 27 C, 1.2 V, at tt, 85 C,
1.08 V and at ff_wcs, 85 C, 1.08 V, on mismatch samples 1 and 2 and on sample 18, which set the iip2 row at
-25 dBm, with 20 and 40 ns of settling and steps of 12.2 and 24.4 ps::

    .venv/bin/python study/level_sweep.py --netlist build/extracted/osi_lna.spice --point tt:27:1.2 \
        --point ff_wcs:85:1.08 --point tt:85:1.08 --samples 0 1 2 18 --levels -45 -40 -35 -30 -25 \
        --settle-ns 20 40 --step-ps 12.2 24.4 --jobs 7

The rise of IM2 for each dB of input over each 5 dB step, at 12.2 ps, with 20 ns of settling (the bench's at the
time) and with 40 ns:

========================  ==============================  ==============================
Point, sample             20 ns, from -45 -40 -35 -30     40 ns, from -45 -40 -35 -30
========================  ==============================  ==============================
tt, 27 C, 1.2 V, 1        2.065  2.045  2.060  2.116      2.110  2.042  2.047  2.119
tt, 27 C, 1.2 V, 2        2.217  2.203  2.036  2.141      1.805  1.920  1.989  2.137
tt, 27 C, 1.2 V, 18       2.090  2.037  2.029  2.046      1.985  1.984  2.013  2.045
tt, 85 C, 1.08 V, 1       2.130  2.024  2.070  2.194      2.135  2.028  2.066  2.196
tt, 85 C, 1.08 V, 2       2.352  2.152  2.054  2.215      1.899  1.964  2.028  2.214
tt, 85 C, 1.08 V, 18      2.093  2.037  2.041  2.085      1.999  1.995  2.029  2.084
ff_wcs, 85 C, 1.08 V, 1   2.092  2.013  2.109  2.225      2.122  2.030  2.089  2.227
ff_wcs, 85 C, 1.08 V, 2   2.241  2.240  2.054  2.246      1.842  1.949  2.017  2.244
ff_wcs, 85 C, 1.08 V, 18  2.094  2.019  2.058  2.123      2.010  1.988  2.041  2.122
========================  ==============================  ==============================

From -30 to -25 dBm IM2 rises by 2.19 to 2.25 dB/dB on samples 1 and 2 at 85 C and 1.08 V, so it leaves its
square law there, as the design review's M10 found on the schematic, and -25 dBm is no level for IIP2. Between
-40 and -30 dBm every sample follows it within 0.11 dB/dB once IM2 has settled. Below -40 dBm sample 2 depends
on the settling. How far IM2 moved when the settling was doubled, the largest over samples 1, 2 and 18 at the
three points, and the sample where it did:

==========  =====================  =====================  =====================
Level       20 to 40 ns            40 to 80 ns            60 to 120 ns
==========  =====================  =====================  =====================
-45 dBm     3.11 dB (2)            1.46 dB (2)            1.85 dB (2)
-40 dBm     1.05 dB (2)            0.50 dB (2)            0.34 dB (2)
-35 dBm     0.40 dB (2)            0.12 dB (1)
-30 dBm     0.60 dB (2)                                   0.04 dB (1)
-25 dBm     0.62 dB (2)
==========  =====================  =====================  =====================

The 40 to 80 ns and 60 to 120 ns columns come from the same study at 12.2 ps, run with ``--levels -45 -40
-35 --settle-ns 40 80`` and ``--levels -40 -30 --settle-ns 60 120`` at the same points and samples. -45 dBm at
60 and 120 ns was run on sample 2 at tt, 27 C, 1.2 V and ff_wcs, 85 C, 1.08 V only. At -45 dBm IM2 wandered by 1 to 2 dB from one settling to the
next without converging, and ``reltol=1e-4`` cut the move from 40 to 80 ns only to 0.9 to 1.2 dB, so -45 dBm was
left out. The IM2 slope rows therefore read -40 dBm with 60 ns of settling and -30 dBm with 40 ns, where
doubling it moved IM2 by 0.17 dB at most on samples 1, 2 and 18 at the three points (``--levels -30
--settle-ns 40 80``), and IIP2 is read at -35 dBm, between them, with 20 ns. The moves halve with each doubling, so the error left at -40 dBm after 60 ns
is about as large as the 0.34 dB move itself, 0.03 dB/dB of slope against the rows' 0.2.

The step matters for IM2 at these levels. The known cubic behind a 15 ns RC high-pass
(``tests/cases/tone_cubic_highpass.spice``) read IIP2 within 0.03 dB of formula (10) at every level from -45 to
-25 dBm at 12.2 ps with 20, 40 and 80 ns of settling. At 24.4 ps it read 0.9 dB off at -35 dBm and 0.3 to 10 dB
off below, worse with longer settling, and steps of 14.6 to 20.3 ps read up to 1.9 dB off at -40 to -30 dBm, so
IIP2 and the IM2 levels run at 12.2 ps. IIP3 at -25 dBm read 0.02 to 0.03 dB above the long reference below at
24.4 ps, 0.09 to 0.10 dB at 36.6 ps and 0.18 to 0.19 dB at 48.8 ps (tt and ff_wcs, nominal), so IIP3 keeps
24.4 ps. IM3 rises by 3.08 to 3.17 dB/dB from -30 to -25 dBm and by 2.90 to 3.05 dB/dB from -40 to -30 dBm,
within the cube law's 0.2, so IM3 keeps its levels.

Halving the step to 6.1 ps moved the IM2 slope from -40 to -30 dBm (60 ns) by 0.04 dB/dB at most and IIP2 at
-35 dBm (20 ns) by 0.17 dB at most, on samples 1, 2 and 18 at tt, 27 C, 1.2 V and ff_wcs, 85 C, 1.08 V
(``--step-ps 6.1`` in the same study).

Three tests on the extracted netlist hold the settings (``tests/test_tone_bench.py``). IIP3 is held within
0.1 dB of a reference that settles for 100 ns and steps at 12.2 ps, at tt, 27 C, 1.2 V and at ff_wcs, 85 C,
1.08 V. IIP2 must lie within 0.5 dB of a reference that settles for 60 ns and steps at 6.1 ps, on sample 2 at
ff_wcs, 85 C, 1.08 V, with its ``im2_floor_db`` at 20 dB or more. The slope bench's -40 dBm level must move IM2
by less than 0.5 dB when its settling is doubled, on the same sample. ``tests/conftest.py`` starts these
eight runs on two threads at the start of a pytest session that reads them, so that the other tests run beside
them. The readings of these tests are in Results.

The IIP2 case is a known miss, ``flugmid:miss:iip2_settings`` in ``signoff/pending``:
``test_iip2_settings_against_a_long_run`` is marked as an expected failure, and a pass fails the session so
that the row is taken out. The floor half of the case stands in a test of its own,
``test_iip2_settings_over_the_floor``, which still gates (30.3 dB). The runs of this paragraph come from
``long_run`` of ``tests/tone_runs.py`` in a script that is not committed. A sample's mismatch depends on the
order of the instances in the extracted netlist: with the instance lines of the netlist of commit ba6b4d0 in
reverse order, sample 2 at ff_wcs, 85 C, 1.08 V read +46.29 dBm instead of +51.55 dBm. The extraction of a
changed layout orders its instances anew (in the extracted netlists of commits f26f7bd and ba6b4d0, 153 of the
224 instance lines hold another model or size at the same place), so after the straps of ``doc/layout.rst``
(Latch-up rule) sample 2 is another draw. On the extracted netlist of commit ba6b4d0 it reads +51.55 dBm with
the bench's settings against +52.50 dBm from the reference, 0.95 dB apart. With other settings the same sample
read +53.16 dBm after 40 ns and +52.21 dBm after 60 ns at 12.2 ps, +51.89 dBm after 20 ns at 6.1 ps and +52.71
dBm after 120 ns at 6.1 ps, where IM2 lies 55.6 dB over the floor of the fit against 30.3 dB with the bench's
settings. On a sample whose IM2 lies some 87 dB below the tones the reading thus moves by 1.6 dB with the
settling, and the bench's reading lies 1.16 dB below the longest run. Where the iip2 row reads, on sample 40 at
tt, 27 C, 1.2 V, the bench's settings read +39.969 dBm and 120 ns at 6.1 ps +40.172 dBm, 0.20 dB higher, with
IM2 46.5 and 63.3 dB over the floor; on sample 18, the next lowest, they read +41.409 and +41.419 dBm.

Earlier runs chose the 20 ns of settling for IIP3. 10 ns moved IIP3 by 0.1 dB, and in decks written for the
purpose on the extracted netlist of commit 93397f5, at tt, 27 C, 1.2 V and -25 dBm, a 200 ns run at 12.2 ps
read +4.359 dBm fitted from 10 to 60 ns, +4.275 dBm from 15 to 65 ns and +4.253 dBm from 150 to 200 ns. The
50 ns window holds 99.5 cycles of the lower tone, so the products are not on whole bins of the window, and the
fit does not need them there. In the review's runs at ff (``doc/design_review.rst``, T12) a fit over 100 to
200 ns, whole cycles, read the same +2.604 dBm as fits over 50 ns windows.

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

The tone cases, run at tt, 27 C and 1.2 V, each deck at its own levels (``tests/test_tone_bench.py`` at commit
3d59729). The circuit is a 100 ohm termination and a B source giving 4x + 0.01x^2 - 8x^3 of x = v(INP, INN),
once bare and once behind a 15 ns high-pass. Formula (10) of the thesis (section 2.1.2.1) gives the intercepts
as the power of x into 1 ohm. The balun is matched, so x is the port's open-circuit voltage over sqrt(2),
and the available power at the 50 ohm port is that power divided by 100.

=================================================  ===================  ====================
Case                                               Decks                Hand, formula (10)
=================================================  ===================  ====================
bare, IIP3 at -25 dBm                              5.216 dBm            5.229 dBm
bare, IIP2 at -35 dBm                              59.028 dBm           59.031 dBm
high-pass, IIP3 at -25 dBm                         5.216 dBm            5.229 dBm
high-pass, IIP2 at -35 dBm                         59.035 dBm           59.031 dBm
bare, IM3 and IM2 slopes                           3.000 and 2.000      3 and 2 dB/dB
high-pass, IM3 and IM2 slopes                      2.997 and 2.001      3 and 2 dB/dB
high-pass, IIP2 with a ramp of 1 ps, not 5 ns      27.22 dBm            moves by more than 20 dB
=================================================  ===================  ====================

The IIP3 readings lie 0.013 dB below the hand values, because the cubic term also compresses the tones at
-25 dBm. The tests allow 0.1 dB for the intercepts and 0.01 dB/dB for the slopes. A cubic gives 3 and 2 dB/dB
between any two levels, so the slope test also reads the levels, settlings and steps from the plans that the
decks wrote. ``tests/test_tone.py`` holds the fit on synthetic waveforms: every product up to the fourth order
read back, the worse sideband and the weaker tone taken in either order, the figures of a plan read from the
levels that name them, a line at the floor frequencies read back, the largest of two such lines and the least
IM2 over the floor of two levels taken in either order, and the refusal of a run cut short, a late or early
window, a gap, too few points, falling times, a garbled line and a missing file, each with a case just inside
and just past its limit. ``tests/test_tone_bench.py`` also runs the command on the cubic with
``SIGNOFF_SEED`` empty and set, and refuses a missing variable, a garbled seed, a missing deck and a netlist
without ``osi_lna``.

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

Since commit 3d59729 the two-tone benches read at the levels of Two tones. In ``.ci/run`` at that commit every
row of the table above read as before (iip3 +2.309 dBm at ff_wcs, 85 C, 1.08 V), and the rows of the two-tone
benches read:

==================  ===========================================  ==========================================
Row                 now                                          before, at -25 and -35 dBm
==================  ===========================================  ==========================================
im3_slope           3.051 dB/dB, nominal                         3.056 dB/dB
im3_slope_worst     3.102 dB/dB                                  3.106 dB/dB
im2_slope           2.039 and 2.058 dB/dB, samples 1 and 2       2.088 dB/dB
im2_slope_worst     2.050 and 2.109 dB/dB, samples 1 and 2       2.150 to 2.167 dB/dB
im2_floor           52.8 and 36.2 dB, samples 1 and 2            not run
im2_floor_worst     46.9 and 36.8 dB, samples 1 and 2            not run
iip2 (stretch)      +39.08 dBm, tt, sample 18, at -35 dBm        +38.7 dBm, tt, sample 18, at -25 dBm
iip2_floor          19.10 dB, tt, sample 3 (missed, stretch)     not run
==================  ===========================================  ==========================================

At that commit sample 18 set the iip2 row, 1.86 dB below the next, sample 28 (+40.94 dBm), and its IM2 lay
48.0 dB over the floor. Sample 3, whose IIP2 read +77.4 dBm, had the least IM2 of the 40 and lay 19.1 dB over
the floor, so ``iip2_floor`` was missed. Without mismatch the IM2 slope at ff_wcs, 85 C, 1.08 V read
1.908 dB/dB at -40 and -30 dBm in a ``signoff run`` of an uncommitted tree that still ran all four levels in
one slope deck, and that row was then dropped (R41 of ``doc/design_review.rst``).

Since commit ba6b4d0 the nbias group has two straps of substrate taps (``doc/layout.rst``, Latch-up rule), and
its extraction orders the instances anew, so every mismatch sample is another draw (Settings). In ``.ci/run``
at that commit the rows without mismatch read as in the first table, but for iip3 at +2.311 dBm (ff_wcs, 85 C,
1.08 V) and calibration at 0.782 LSB (ff_wcs). The rows over mismatch read:

====================  ================================================
Row                   worst at commit ba6b4d0
====================  ================================================
current_mismatch      2.745 mA, ff, 85 C, 1.32 V, sample 37
gain_mismatch         15.17 dB, ss_bcs, 85 C, 1.08 V, sample 18
s11_mismatch          -10.478 dB, ss, 85 C, 1.08 V, sample 26
nf_mismatch           4.426 dB, ss_bcs, 85 C, 1.08 V, sample 18
calibration_mismatch  100 of 280 outside, -18.02 to +8.53 LSB (missed)
im3_slope             3.049 dB/dB, nominal
im3_slope_worst       3.101 dB/dB
im2_slope             1.932 and 2.042 dB/dB, samples 2 and 1
im2_slope_worst       1.970 and 2.029 dB/dB, samples 2 and 1
im2_floor             32.2 and 47.9 dB, samples 2 and 1
im2_floor_worst       34.4 and 43.9 dB, samples 2 and 1
iip2 (stretch)        +39.97 dBm, tt, sample 40
iip2_floor            23.03 dB, tt, sample 38 (met, stretch)
====================  ================================================

``iip2_floor`` is met on these draws, and its row has left ``signoff/pending``. At sample 40, where the iip2 row
reads, IM2 lies 46.5 dB over the floor (``study/slope_point.py``).

The settings tests read, on the extracted netlist of commit ba6b4d0 (a ``pytest -s`` run of the four tests with
the IIP2 case marked): IIP3 +4.167 dBm against +4.124 dBm at tt, 27 C, 1.2 V and +2.311 against +2.278 dBm at
ff_wcs, 85 C, 1.08 V; IIP2 +51.550 dBm against +52.499 dBm on sample 2 at ff_wcs, 85 C, 1.08 V, 0.95 dB apart
against the test's 0.5 dB, the known miss of Settings; IM2 at -40 dBm -121.15 dBV, and -121.45 dBV with the
settling doubled. At commit be960cc, on the draws of that layout, they read +4.148, +2.309, +40.893 against
+41.350 (0.46 dB apart) and -110.68 against -110.34 dBV.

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

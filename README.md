# flugmid

flugmid sizes inductorless wideband receiver blocks on IHP SG13G2 and carries them to a signed-off layout. The
first block is the OSI DCCC CG LNA (`osi_lna`): a hand-sized schematic with its constant-gm reference, 4-bit
trim and replica, rendered from `specs/osi_lna_sizes.yaml` through a Jinja2 template, with ngspice testbenches
rendered from `benches/` and the spec. The layout script `layout/osi_lna.py` draws the same sizes with the kit's
PCells in KLayout.

## Required tools

ngspice 45, KLayout, Magic, Netgen, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11, and `signoff`, the
project's sign-off command. The last line that `signoff` prints is its verdict, and only `SIGNOFF PASS` signs a
block off.

## Sign-off

Sign-off extracts R and C from the layout (`parasitics = "rc"` on the cell in `signoff/osi_lna.toml`) and
judges the extracted netlist. The wire resistance matters because the input pins are the sources of the input
pair, so any wiring between a pin and its sources sits in series with the 50 ohm source. The pex item of the
report names what was extracted, as wiring capacitance and a count of wire resistors (`signoff run -v`
prints it, and `build/signoff/osi_lna/report.json` holds it).

`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, one row for each open item,
for example `osi_lna:spec:calibration_mismatch` for the calibration over mismatch, which fails at 100 of its
280 samples (`.ci/run` at commit ba6b4d0). Rows of the project's own, such as `flugmid:stretch:nf_low` for a stretch row not met yet with its
best figure, stand in the same list. `.ci/run` prints that list after `make test` and then repeats the verdict
as its own last line.

The kit's DRC deck judges the latch-up rule LU.b on each N+Activ shape as a whole, and sign-off's DRC passed a
layout in which parts of N+Activ lay 22.65 um from a substrate tie. `make latchup` (`layout/latchup_check.py`,
which `make test` runs before sign-off) judges every part and stands in, and the row `flugmid:latchup:LU.b` of
`signoff/pending` keeps the item open as a fault of the tool (`doc/layout.rst`, Latch-up rule).

## Commands

    make         # netlist, layout, guard ring and latch-up rules, testbenches and gm/ID tables on the default spec in specs/
    make test    # the unit tests and `signoff run signoff/osi_lna.toml`
    make layout  # only the GDS in build/gds/
    make ring    # only the guard ring rule on that GDS, report in build/reports/
    make latchup # only the latch-up rule LU.b on every part of N+Activ of that GDS, report in build/reports/
    make benches # only the testbench decks in build/benches/, which sign-off runs (doc/benches.rst)
    make tables  # only the gm/ID tables in build/gmid/ (make builds them too), read by `flugmid lookup` (doc/gmid.rst)
    make wiring  # extract the layout and check the input wiring resistance (make test runs it after sign-off)
    make calibration  # extract the layout and write the calibration table build/report/calibration.txt
    make venv    # only the project's venv in .venv

Every target makes the venv on first use and refreshes it when `pyproject.toml` changes. After sign-off,
`make test` prints the run table of the spec stage (`study/run_table.py`, below), runs the wiring check and the
calibration table, and ends by pointing at `build/signoff/osi_lna/spec/table.md`, which holds the worst figure
and its point for every row.

Every bench calibrates the trim first, as wafer test would: at 27 C and 1.2 V it takes the smallest code whose
replica current (into IREP) reaches the target of the spec (`test.replica_target_ua`), then runs at its own
point with that code (`doc/benches.rst`, Calibration). `flugmid calibrate` finds the same code from a sweep of
all 16 codes at every corner, prints one line a corner (`tt code 9 target_ua 28.8 replica_ua 29.16`) and
writes the table with the LSB and the error of each corner. It runs on the extracted netlist in
`build/extracted/`, or on the schematic with `--schematic`.

Three commands of the venv's `flugmid` (`.venv/bin/flugmid`) print the hand figures after `make`, run from the
project's root:

    flugmid predict  # Rin, gain and NF of the LNA from the gm/ID tables beside ngspice at every corner
    flugmid budget   # cascaded gain, NF and IIP3 of the thesis' link budget tables
    flugmid buffer   # buffer input capacitance, formula against an ngspice operating point

All three are described in `doc/equations.rst`.

`flugmid wiring` takes the extracted netlist in `build/extracted/` and finds the wire resistance between each
input pin and the source fingers of its input device, which adds to the 50 ohm of the source. One operating
point is run at the test condition with INP and INN held at 0 V through their own ammeters, and for each pin the
largest V(finger)/I(pin) over every finger with a drain or source on the pin's net is printed. The command exits 1
when a pin is above 2 ohm. The sheet and via resistances that Magic extracts with are read by
`flugmid.kit.ihp_sg13g2.wire_values()`, and `path_resistance()` adds up a route of segments and via arrays for a
quick estimate, for example `path_resistance([("Metal3", 150, 0.8), ("Via2", 4)])` is 18.75 ohm.

Design notes are in `doc/`: the hand sizing (`doc/hand_sizing.rst`), the block, link budget and buffer equations
(`doc/equations.rst`), the gm/ID tables (`doc/gmid.rst`), the bias network over mismatch
(`doc/bias_mismatch.rst`), the layout (`doc/layout.rst`), the testbenches (`doc/benches.rst`) and the design
review cases with the test or pending row of each (`doc/design_review.rst`). The mismatch study that sized the
bias network is `study/mismatch.py`, which runs outside CI. `study/rf_estimate.py` estimates S11 and NF of an
extracted netlist at every process corner, both temperatures and both supply ends from `.ac` and `.noise`, a
second simulation beside the sp bench. It calibrates as the benches do, or holds the code given with `--code`:

    .venv/bin/python study/rf_estimate.py --netlist build/extracted/osi_lna.spice --jobs 2

`study/trim_range.py` sweeps the 16 trim codes of an extracted netlist at 27 C and 1.2 V at every corner and
over mismatch seeds, and prints the span of each corner, the span that the corners and three sigma of the
replica's mismatch need, the target window, and how many samples calibrate outside 0 to 1 LSB
(`doc/bias_mismatch.rst`, Resize). `make extracted` writes the netlist first:

    .venv/bin/python study/trim_range.py --netlist build/extracted/osi_lna.spice --samples 40 --mismatch-corners tt ss_bcs ff_wcs

`study/bench_times.py` runs each testbench once on the extracted netlist at tt, 27 C and 1.2 V, one after
the other on one core, and prints the wall time, ngspice's own time and the post script's time of each:

    .venv/bin/python study/bench_times.py --cpu 1

`study/level_sweep.py` runs the two-tone deck at each of a list of tone levels, settlings and steps on an
extracted netlist, at given points and mismatch samples (sample N draws as sign-off's sample N), and prints IM2
below the tones, IM2 over the fit's floor, IIP2, IIP3 and the IM2 and IM3 slopes up to the next level, then how
far IM2 moves where a settling was also run doubled. It chose the levels of the tone and slope benches
(`doc/benches.rst`, Settings):

    .venv/bin/python study/level_sweep.py --netlist build/extracted/osi_lna.spice --point tt:27:1.2 --samples 1 2 18 --settle-ns 20 40 --jobs 2

`study/run_table.py` reads sign-off's own run folders after a run and prints, for each bench, the number of runs
and their one-core seconds, then the sum beside the wall time of the spec stage, whose ratio is the overhead
factor. Each run's time is that of its folder's files, from the deck to ngspice's log and the post script's
log, or for the two-tone benches, which run as commands of sign-off, from the command line to its log:

    .venv/bin/python study/run_table.py build/signoff/osi_lna

`study/slope_point.py` then checks that the slope and floor rows at the worst point (`im3_slope_worst`,
`im2_slope_worst` and `im2_floor_worst`) run where the iip3 row is worst in that run, and
that IM2 lies at least 20 dB above the floor of the fit (`iip2_floor`) on the sample that sets the iip2 row. It
fails when a design change has moved either.

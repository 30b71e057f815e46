Hand sizing of the OSI LNA
==========================

The block is sized by hand for the first layout, with the trim word held at mid-scale (code 8). The sizes
live in ``specs/osi_lna_sizes.yaml`` and both the netlist template and the layout script read them.

Core
----

M1 and M2 are 48 fingers of 1.0 um at 0.13 um, about 1 mA each at tt. M3 and M4 are 48 fingers of 0.3 um, so
the replica can be one finger of each (1/48). Each load is a 700 ohm rppd. The output common mode then sits near
0.67 V at 1.2 V, which keeps M3 in saturation (the first attempt at 0.17 V across M3 put it in triode and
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
coupling ratio of M1 (k1)          0.823        0.824
coupling ratio of M3 (k3)          0.957        0.956
differential gain at 2 GHz         20.04 dB     20.02 dB    23.8 dB
================================  ===========  ==========  =====================

The hand and ngspice columns come from ``tests/test_review.py::test_r8_coupling_and_gain_against_ngspice``
on the schematic netlist. The thesis form Av = (2 gm1 + gm3) RL/2 overestimates the gain by 3.8 dB, as the
design review found.

Bias and trim
-------------

A constant-gm cell (MN1, MN2 at K = 4, MP1, MP2, all L = 2 um) sets about 8.5 uA at tt. Its resistor is an
rppd in series with four rsil segments, so the resistance rises with temperature and the current rises
less than a plain rppd would give. With the rppd alone the reference current rose by 1.20 from 27 C and
1.2 V to 85 C and 1.32 V at tt. With the rsil share it rises by 1.14 at ss_bcs. The start-up device MS1
injects current from NB into NA while NS is high. MS2 (0.3 um by 10 um) pulls NS up weakly and MS3 pulls it
down once NA is up, so MS1 is off in normal operation (NS is at 5 mV at tt).

The trim mirror sinks (17 + code) unit currents of about 0.85 uA from the VBP diode MPD. Each unit is an
NMOS at L = 3 um with an NMOS switch below it, and the base has a switch tied on, so every branch sees the
same series device. MPD (3 fingers of 0.3 um) sets VBP for M3 and M4 at a ratio of 16. MPX mirrors MPD into
the VBN diode MND at L = 0.5 um, which holds its current against the supply better than a 0.13 um device,
and MND (one finger of 1.0 um) sets M1 and M2 at a ratio of 48. Every bias branch carries less than 1/40
of the M1 current at all 28 points (largest 1/43 for the MND branch).

The replica (MR1, MR3 and a 64.3 um rppd, all 1/48 of one output branch) has its drain within 8 mV of OUTP
at the seven corners at the test condition (``test_r3_replica_drain_follows_outp``).

Current budget
--------------

The budget line at ss_bcs, with the code held, is

   2.46 mA (27 C, 1.2 V) x 1.067 (85 C, 1.32 V) x 1.04 (one LSB) = 2.73 mA

against the 3 mA limit, before any tracking error. Note that the cold point is now the binding one: at
ss_bcs, -40 C and 1.32 V the block draws 2.91 mA at code 8, a factor of 1.18 over the test condition,
because the MPX and MND mirror gains rise at low temperature. One more LSB there would reach 3.02 mA.
The 85 C figure is checked by ``test_r4_current_at_ss_bcs_hot_high_supply``.

Schematic results over the 28 points
------------------------------------

These figures come from ``signoff run signoff/osi_lna.toml`` on the schematic netlist (no layout yet), code 8.

================  =============================  =========================
Row               worst                          point
================  =============================  =========================
gain              18.61 dB (limit 15)            ff, 85 C, 1.08 V
flatness          0.394 dB (limit 3)             ss, 85 C, 1.08 V
current           2.906 mA (limit 3)             ss_bcs, -40 C, 1.32 V
flatness_wide     1.67 dB (stretch, limit 3)     ss, 85 C, 1.08 V
================  =============================  =========================

With an ideal source the worst schematic S11 was -11.05 dB at ff_wcs, 85 C, 1.08 V, from a sweep of our
own that is not committed. The sp bench of step 4 will measure it properly.

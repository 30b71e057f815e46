Layout of the OSI LNA
=====================

``layout/osi_lna.py`` draws the block from the sizes file with the kit's PCells (library SG13_dev) and wires
it itself in klayout.db. ``make layout`` writes ``build/gds/osi_lna.gds``, ``make ring`` runs the guard ring
rule on it and ``make latchup`` the latch-up rule. No GDS is committed. Sign-off extracts R and C from this
GDS (``parasitics = "rc"`` on the cell), so every wire between a pin and a device is part of the design: the
input pins are the sources of the input pair, and any resistance there sits in series with the 50 ohm source.

Floorplan
---------

Five groups are stacked from the bottom up at the right of a channel of Metal3 columns, and a sixth sits at
the far left, each in its own tap ring:

=============  ====================================================  ==========================
Group          Devices                                                Ring
=============  ====================================================  ==========================
M1M2           input pair, ABBA over BAAB, a dummy finger each end    substrate taps on VSS
M3M4           PMOS pair, the same pattern                            n taps on VDD, in NWell
loads          RB1 to RB4, then RL1 and RL2 at the right end          substrate taps on VSS
pbias          reference PMOS, start-up pull-up, MPD, MPX, MR3        n taps on VDD, in NWell
nbias          reference NMOS, start-up, trim mirror, MND, MR1        substrate taps on VSS, two straps
reference      RR, RS1 to RS4 and the replica load RLR                substrate taps on VSS
=============  ====================================================  ==========================

C1 to C4 are stacked left of the channel, C1 at the bottom, and the reference group stands left of them,
because its rsil segments are 104.5 um long and would otherwise set the height of the whole stack. Bias
devices with more than 12 fingers are split into parallel units, and the units are filled into rows of about
45 um.

To the right of the groups stand six vertical trunks on the top metals, one a net:

=========  =======================  =====  =====  ============================================
Trunk      Layers                   Width  Space  Reaches
=========  =======================  =====  =====  ============================================
OUTP       TopMetal2                2.0    8.0    M1M2, M3M4 and the loads
OUTN       TopMetal2                2.0    8.0    M1M2, M3M4 and the loads
INP        TopMetal1 and TopMetal2  4.5    2.0    M1M2
INN        TopMetal1 and TopMetal2  4.5    2.0    M1M2
VDD        TopMetal1 and TopMetal2  4.5    2.0    every group but the reference
VSS        TopMetal1 and TopMetal2  4.5    2.0    every group but the reference
=========  =======================  =====  =====  ============================================

Widths and spaces are in um. The output trunks are nearest the pair, narrow and far apart, because their
capacitance sets the output pole, and wide trunks side by side coupled OUTP to OUTN strongly. The input
trunks come next. With the input trunks nearest the pair (commit e869cda), ``make wiring`` gave
1.25 ohm on INP instead of 1.60, but the output tracks then ran past the input trunks and lost gain, which
the ``gain_mismatch`` row can spare less than the input wiring can spare its margin. TopMetal2 stays under
5 um wide, where it would need 5 um of space.

Wiring
------

Every row has a band of horizontal Metal2 tracks below it for sources and drains (or a resistor's lower end)
and one above it for gates (or the upper end). Metal1 stubs drop from each finger to its track. In the two
pairs the rows face each other, so the gate band between them is shared and the gate stubs of the two rows
are placed at a quarter and three quarters of each bar. In the other groups each row has bands of its own,
because stubs of two unrelated rows could otherwise meet in one band.

In the pairs the source tracks run nearest the rows, so the source stubs are short: INP then INN below the
lower row, INN then INP above the upper one, so that both inputs see the same wiring. The input tracks are
2.5 um wide, the VDD tracks 2.0 um, the gate tracks 1.0 um and the output tracks 0.6 um. Each stub meets its
track through as many Via1 cuts as the track's width holds.

A track of a trunk net runs out to its trunk. Where it crosses the trunk, a Via2 array fills the crossing and
a pad of Metal3 to TopMetal1, 1 um taller than the track on each side (0.7 um for the outputs), carries full
via arrays up to the trunk. The pins INP and INN sit halfway along their trunks, between the pads of the two
bands, and OUTP, OUTN, VDD and VSS on their trunks halfway up the three core groups. All six are labels on
TopMetal2. Each tap ring is tied to its trunk on its right side.

A net that joins bands, groups, capacitors or a pin and has no trunk gets one vertical Metal3 column in the
channel. The input nets have a column as well, to reach the top plates of the capacitors. The columns run
from the groups outwards: the RF and bias nets, then the nets that the reference group shares with the
others (OUTR, NR, VSS), then its own. The reference group's tracks come from the left and the others' from
the right, so a track from one side never passes a column on which a track from the other side ends at its
height. The nbias group alone ties VSS to its channel column, which the reference group's VSS reaches. The
gate and output columns keep 2 um from their neighbours.

Each MIM has its bottom plate (Metal5) taken out on a tab and down to Metal4, and its top plate (TopMetal1)
taken past the bottom plate to a Metal5 island and down to Metal4. A Metal4 wire runs from each to the net's
column, so the four capacitors are wired alike. The top plate is on the input (INP or INN), as the template
has it. The TRIM pins and IREP are labels on their Metal3 columns, at the upper end.

Extracted wiring
----------------

The figures below come from the layout of commit ba6b4d0, extracted by ``make wiring``: it runs ``signoff
extract signoff/osi_lna.toml osi_lna``, which writes ``build/extracted/osi_lna.spice`` with the cell's R and C
setting. The wiring figures read the same on the layout of commit 54f7cc1. The block is 147.6 um by 204.1 um
(30131 um2, against the 20000 um2 of the stretch row ``area`` and 38436 um2 before the redraw). Its model
instances and run times are in ``doc/design_review.rst`` (M5). Sign-off's own extraction, which its pex item
names, holds 1212 fF and 1439 resistors of wiring (``.ci/run`` at commit ba6b4d0; 1209 fF at commit 54f7cc1).

``make wiring`` runs ``flugmid wiring`` on that netlist: one operating point at tt, 27 C and 1.2 V with
both inputs held at 0 V, and the largest voltage at a source finger over the pin's current. It fails above
2 ohm.

=====  ==========  =============  =============  ===============
Pin    worst       finger         pin current    before redraw
=====  ==========  =============  =============  ===============
INP    1.602 ohm   X37            0.860 mA       15.3 ohm
INN    1.716 ohm   X45            0.859 mA       12.0 ohm
=====  ==========  =============  =============  ===============

The figure before the redraw is the same command on the first layout extracted with R and C. By hand, each
input band takes half the current through its pad (45 Via2, 83 Via3, 88 Via4, 20 TopVia1 and 10 TopVia2
cuts, and 8.2 um of trunk) and along its 2.5 um Metal2 track from the trunk's centre past the source columns.
Each column takes one or two finger currents through 6 Via1 cuts, 1.6 um of 0.16 um Metal1 stub, half the
finger's 2 um Metal1 and 6 diffusion contacts. With the sheet, via and contact resistances of Magic's
extraction rules in the kit (Metal2 0.088 ohm a square, 9 ohm a Via1 to Via4 cut, 17 ohm a diffusion
contact), the worst INP finger comes to 1.424 ohm against the 1.602 ohm measured.
``test_hand_estimate_of_the_drawn_layout`` in ``tests/test_wiring.py`` holds the two within a ratio of 0.75
to 1.33.

Most of the output capacitance is to the substrate and, inside the input pair, to the input, where drain and
source columns alternate. The wiring between each coupling capacitor and the gates of its device sits in
series with the coupling capacitor and adds noise, so the gate tracks and columns are 1.0 um wide.

Guard ring rule
---------------

``layout/ring_check.py`` extracts the layout's connectivity in klayout.db and passes only where a closed
ring of substrate taps (Activ and pSD outside NWell) encloses every n diffusion on INP and INN and is on the
same net as the VSS label. Labels are read on every metal from Metal1 to TopMetal2. A missing or unreadable
GDS, a missing label or an input shorted to VSS fails. ``tests/test_ring.py`` runs it on the drawn layout and
on copies of the layout script with the planted faults of ``tests/faults/ring_*.patch``: a 1 um gap in the
tap diffusion, a ring without its tie to VSS, the input pair's ring drawn 80 um off, a missing INP label and
a VSS label on the INP trunk.

Latch-up rule
-------------

Rule LU.b of the SG13G2 Layout Rules (section 7.2) allows no part of N+Activ outside NWell further than
20 um from a substrate tie, and LU.a no part of P+Activ in NWell further than 20 um from an NWell tie. The
layout script reads both distances from the kit's technology table and keeps 5 um inside them
(``TIE_MARGIN``), so every part of a row in a tap ring lies within 15 um of a tap. The ring's left and right
sides give that to rows up to 28.8 um wide. A group with wider rows gets straps: 0.6 um of tap diffusion, with
contacts and Metal1, from one side of the ring to the other, between the upper band of one row and the lower
band of the next, 0.6 um from the tracks on each side, as the ring is. ``layout/rows.py`` first puts a strap
below each row that would otherwise reach more than 15 um above the tap below it, then, from the top down,
leaves out each strap without which every row still lies wholly within 15 um of a tap below or above it.
Where a row still does not, the layout script stops with an error and writes no GDS. Of the six groups only
nbias, 46.5 um wide, needs straps, and it gets two, which make the block 2.2 um taller.

``layout/latchup_check.py`` judges LU.b on every part of N+Activ. The kit's KLayout DRC deck flags an N+Activ
shape only where none of it lies within 20 um of a tie, so a long shape with one end near a tie passes there
however far its middle lies. The kit's ``run_drc.py`` finds no LU.b on the layout of commit f26f7bd, which
``latchup_no_straps.patch`` below draws again, and sign-off's DRC passed that layout. The check derives
N+Activ and the ties as the deck does (Activ outside pSD and nSD block, and Activ under pSD, both outside
NWell and PWell block), grows each tie by a 256-sided polygon with its corners on the circle, so a part counts
as reached only where it lies within the distance, and halves the distance to 0.01 um to find the worst. It
fails where any part lies beyond the kit's LU.b distance, and it fails without judging on a missing or
unreadable GDS, a missing top cell, a layout with no N+Activ or no tie, drawn DigiSub (whose edge the kit
takes out of PWell, which the check does not derive) and a missing or unreadable LU.b distance in the kit's
table. ``make latchup`` and ``make test`` (before sign-off) run it; on the layout of commit ba6b4d0 it reports
a worst distance of 13.97 um, at (22.05, 156.94) in nbias. Because sign-off's DRC does not judge every part,
``signoff/pending`` carries the row ``flugmid:latchup:LU.b`` with a reason that starts with 'tool:'.

``tests/test_latchup.py`` checks it against distances worked by hand on small layouts written by
``tests/cases/latchup_layout.py``: a bar of N+Activ that runs out from a tie lies its length from it, so
19.99 and 20.00 um pass and 20.01 um fails; a 60 um bar between two ties is worst in its middle, at 30 um; a
square whose far corner lies 31 um across and 41 um up from a tie's corner reads 51.40 um, where the larger
offset would give 41 and their sum 72; of two bars of 12 and 18 um on either side of a tie the 18 um one is
worst, with the longer bar on either side. P+ diffusion outside NWell, N+ diffusion in NWell and Activ under
nSD block are not judged as N+Activ, and pSD diffusion in NWell or PWell block is not taken as a tie. Each
input that cannot be judged fails with its own message. On the drawn layout the check passes under
``klayout -zz`` as make runs it. Three planted faults in ``tests/faults/`` must fail:
``latchup_no_straps.patch`` draws nbias without straps, and the check finds 3 parts at 22.65 um, at
(22.05, 154.85), (22.05, 163.71) and (22.05, 173.87); ``latchup_strap_n_diffusion.patch`` draws the straps
without pSD, so they are N+Activ themselves (5 parts, 22.65 um); ``latchup_reach_too_short.patch`` leaves
0.5 um of reach, and the layout script refuses the input pair's group.

Kit traps
---------

The PCells draw a finger under 0.3 um without contacts unless its width is a multiple of 10 nm, so
``flugmid check`` refuses such sizes before the layout runs. The tap rings are drawn as Activ with contacts
and Metal1 rather than as ntap1 or ptap1 cells, 0.6 um wide. The n tap rings sit in NWell that overlaps them
by 0.3 um. Only VSS taps the substrate.

A tap ring is tied to its track only on a side that the track itself crosses, because a track of another net
may share the line of the supply track beyond its end. Two via arrays of the same net must not overlap, since
their cuts fall on different grids, so overlapping pads on a trunk are drawn as one.

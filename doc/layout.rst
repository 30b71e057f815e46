Layout of the OSI LNA
=====================

``layout/osi_lna.py`` draws the block from the sizes file with the kit's PCells (library SG13_dev) and wires
it itself in klayout.db. ``make layout`` writes ``build/gds/osi_lna.gds``, and ``make ring`` runs the guard
ring rule on it. No GDS is committed.

Floorplan
---------

The devices sit in five groups stacked from the bottom up, each in its own tap ring:

=============  =====================================================  ==========================
Group          Devices                                                 Ring
=============  =====================================================  ==========================
M1M2           input pair, ABBA over BAAB, a dummy finger at each end  substrate taps on VSS
M3M4           PMOS pair, the same pattern                             n taps on VDD, in NWell
resistors      RL1, RL2, RB1 to RB4 and RR in one row, RS1 to RS4      substrate taps on VSS
               and RLR in a second
nbias          reference NMOS, start-up, trim mirror, MND, MR1         substrate taps on VSS
pbias          reference PMOS, start-up pull-up, MPD, MPX, MR3         n taps on VDD, in NWell
=============  =====================================================  ==========================

The loads and gate resistors are in the lowest resistor row, so OUTP, OUTN and G1 to G4 stay short. Bias
devices with more than 12 fingers are split into parallel units, and the units are filled into rows of about
45 um. C1 to C4 are stacked on the left, C1 at the bottom.

Wiring
------

Every row has a band of horizontal Metal2 tracks below it for sources and drains (or a resistor's lower end)
and one above it for gates (or the upper end). Metal1 stubs drop from each finger to its track. In the two
pairs the rows face each other, so the gate band between them is shared and the gate stubs of the two rows
are placed at a quarter and three quarters of each bar. In the other groups each row has bands of its own,
because stubs of two unrelated rows could otherwise meet in one band.

A net that appears in more than one band, in more than one group, at a MIM plate or at a pin gets one
vertical Metal3 column in a channel left of all groups, and its tracks run out to that column. Columns and
tracks of the RF nets (INP, INN, OUTP, OUTN, G1 to G4) keep 2 um from their neighbours. With the default
0.3 um the output nets picked up about 118 fF each, mostly from the OUTN and G4 columns running beside
OUTP, and the worst gain after extraction fell to 14.5 dB.

Each MIM has its bottom plate (Metal5) taken out on a tab and down to Metal4, and its top plate (TopMetal1)
taken past the bottom plate to a Metal5 island and down to Metal4. A Metal4 wire runs from each to the
net's column, so the four capacitors are wired alike. The top plate is on the input (INP or INN), as the
template has it.

Every pin is a label on its Metal3 column in the top cell, at the column's upper end.

Extracted wiring
----------------

``make test`` at commit 416fbbc gives a block of 125.4 um by 306.5 um (38436 um2 against the 20000 um2 of
the area stretch row), clean in DRC, LVS and extraction. The wiring capacitance of the RF nets in the
extracted netlist (``build/signoff/osi_lna/netlists/osi_lna.spice``), summed over every capacitor on the
net, is:

=====  ========  ==============================================
Net    total     largest parts
=====  ========  ==============================================
OUTP   62.8 fF   INP 17.1, VSS 15.0, VDD 13.3, OUTN 7.8
OUTN   68.6 fF   VDD 20.4, INN 17.6, VSS 14.9, OUTP 7.8
INP    65.0 fF   VSS 25.1, OUTP 17.1, INN 9.4
INN    62.1 fF   VSS 20.8, OUTN 17.6, INP 9.4
G1     39.3 fF   VSS 23.6, G2 4.8, INN 4.6
G3     35.4 fF   VSS 14.2, VDD 8.4, G4 4.3
=====  ========  ==============================================

Most of the coupling from each output to its own input sits inside the input pair, where drain and source
columns alternate. OUTN carries about 6 fF more than OUTP, mostly towards VDD.

Guard ring rule
---------------

``layout/ring_check.py`` extracts the layout's connectivity in klayout.db and passes only where a closed
ring of substrate taps (Activ and pSD outside NWell) encloses every n diffusion on INP and INN and is on the
same net as the VSS label. A missing or unreadable GDS, a missing label or an input shorted to VSS fails.
``tests/test_ring.py`` runs it on the drawn layout and on copies of the layout script with the planted
faults of ``tests/faults/ring_*.patch``: a 1 um gap in the tap diffusion, a ring without its tie to VSS,
the input pair's ring drawn 80 um off, a missing INP label and a VSS label on the INP column.

Kit traps
---------

The PCells draw a finger under 0.3 um without contacts unless its width is a multiple of 10 nm, so
``flugmid check`` refuses such sizes before the layout runs. The tap rings are drawn as Activ with contacts
and Metal1 rather than as ntap1 or ptap1 cells, 0.6 um wide. The n tap rings sit in NWell that overlaps them
by 0.3 um. Only VSS taps the substrate.

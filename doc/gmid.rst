gm/ID tables
============

The hand equations size the block from tables of the two lv MOS devices (sg13_lv_nmos and sg13_lv_pmos)
rather than from fresh simulations, and so will the optimiser (``flugmid:optimiser:sizes``). ``make tables`` writes one table per
MOS corner (the sections mos_tt, mos_ss, mos_ff, mos_sf and mos_fs of cornerMOSlv.lib) to
``build/gmid/ihp-sg13g2_<corner>.npz``. ``make`` and ``make test`` build them from source, so they are never
committed.

The builder (``python -m flugmid.gmid``) writes one deck per corner and runs it in its own ngspice process,
with one thread, in ``build/gmid/work/<corner>/``. The model is loaded once, and the control block steps
through the three temperatures (``option temp``) and the four bulk voltages (``alter``), with a DC sweep of
VGS inside VDS at each. The corners run side by side, as many as there are usable cores (``--jobs`` or
``GMID_JOBS=`` on the make line sets the count).

Grid
----

Every length of the table is a device of its own in the deck, and all share the gate, drain and bulk
sources. The PMOS sees every bias mirrored by controlled sources, so its axes hold VSG, VSD and VBS as
positive numbers.

===========  ========================================================================
Axis         Values
===========  ========================================================================
device       sg13_lv_nmos, sg13_lv_pmos
temperature  -40, 27 and 85 C
L            0.13, 0.18, 0.26, 0.5, 1, 2 and 3 um, and every MOS length of the sizes file
             (4 and 10 um from ``specs/osi_lna_sizes.yaml`` today)
VSB          0, 0.2, 0.4 and 0.6 V
VDS          0.1 to 1.3 V in steps of 0.1 V
VGS          0 to 1.32 V in steps of 5 mV
===========  ========================================================================

M1 and M2 have their sources on INP and INN at 0 V DC, so the core sits at VSB = 0. The VSB axis is there for
the bias devices whose source is off the rail, such as MN2 on the reference resistor and MS1 on NA. The trim
switches sit at a few millivolts of VDS, below the grid, but they are not sized from gm/ID.

The 5 mV VGS step keeps the look-up by gm/ID in weak inversion well inside the 1% check below.

Quantities
----------

Each point holds ten values of one device of 20 fingers of 2 um (W = 40 um, ng = 20), the finger of the
input pair, divided by the
drawn width, so they are per metre of width. They come straight from the OSDI operating-point values of the
PSP model.

=========  =======  ==================================================================
Name       Unit     From the model
=========  =======  ==================================================================
id_w       A/m      ids
gm_w       S/m      gm
gds_w      S/m      gds
gmb_w      S/m      gmb
cgs_w      F/m      cgs + cgsol (intrinsic and overlap)
cgd_w      F/m      cgd + cgdol
cgb_w      F/m      cgb (the model gives no gate-bulk overlap value)
cjd_w      F/m      cjd, the drain junction at VDB = VDS + VSB
cjs_w      F/m      cjs, the source junction at VSB
sid_w      A2/Hz/m  sid, the white drain noise current density (flicker left out)
=========  =======  ==================================================================

The look-up adds these, computed from the interpolated values:

=========  ======  ==================================================================
Name       Unit    Meaning
=========  ======  ==================================================================
vgs        V       the gate voltage of the point (VSG for the PMOS)
cgg_w      F/m     cgs_w + cgd_w + cgb_w
gm_id      S/A     gm_w / id_w (for a query by gm/ID, the value asked for)
gm_gds     V/V     gm_w / gds_w
ft         Hz      gm_w / (2 pi cgg_w)
=========  ======  ==================================================================

The tabulated device has many fingers because the kit's model does not scale with width alone. Each finger
carries a fixed share of overlap capacitance, so at M1's bias point (see ``doc/hand_sizing.rst``) cgsol is
6.319e-10 F/m for one finger of 2 um and 4.412e-10 F/m for 24 such fingers, while the intrinsic cgs is the
same for both (``pytest -s tests/test_gmid.py -k m1``). The kit's device subcircuit also gives an odd finger count a drain on the outside of the
device and an even one shared drains, so one finger has nearly twice the drain junction per unit width of
many. With 20 fingers the look-up at M1's tt bias point gives gm1, gds1, Cgs1, Cgd1 and Cjd1 of the
24-finger M1 close to ngspice (the figures are in ``doc/hand_sizing.rst``, M1 from the gm/ID tables). The
finger width matters as well, because the kit's model moves the current per unit width with it, so the
table's finger is the input pair's. A device with narrower fingers, such as M3 (0.6 um), still has more
overlap and junction per unit width than the table gives.

File
----

A table is an uncompressed numpy ``.npz`` archive. Each stored quantity is a float32 array of shape
(device, temperature, L, VSB, VDS, VGS), 2 x 3 x 9 x 4 x 13 x 265 today, and the member ``header`` holds
a JSON text with:

==========  ========================================================================
Key         Content
==========  ========================================================================
format      ``flugmid gm/ID table 2``
kit         ``ihp-sg13g2``
corner      the MOS corner, and ``library`` the .lib line it was loaded with
models      SHA-256 of cornerMOSlv.lib, sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib and
            psp103.osdi, by kit-relative path
simulator   the ngspice version line from the raw files
devices     the device names, in the order of the first axis
width_um    20.0, and ``fingers`` 20
axes        the grid values, and ``order`` the axis names
units       the unit of each stored quantity, and ``sources`` its model values
checksums   SHA-256 of each array
deck        the whole deck that the corner's ngspice process ran
==========  ========================================================================

One table takes 29.8 MB on disk and the five take 149.1 MB (the benchmark run below).

Before a look-up uses a table it is checked. A missing file names ``make tables``. A truncated or garbled
archive (the zip directory or a member's CRC), an array that does not match its checksum or the shape of the
axes, a header of another format, kit or corner, and a table built from model files whose checksums differ
from the installed kit's are all refused, and each message ends with ``run make tables``.

Look-up
-------

A query names the device, corner, temperature, L, VDS and VSB, and either gm/ID or VGS, and gets back any
of the quantities above for that bias:

.. code-block:: none

   $ flugmid lookup --device sg13_lv_nmos --corner tt --temp 27 --l 0.13 --vds 0.6 --vsb 0 --gm-id 12 id_w gm_gds ft
   id_w = 11.4177
   gm_gds = 17.2018
   ft = 1.83963e+10

This was run on the tables of commit 3d82f4c. ft was 1.39642e+10 with the tables of one finger, whose
overlap per unit width is larger. In Python the same query is:

.. code-block:: python

   gmid.lookup(("id_w", "gm_gds", "ft"), "sg13_lv_nmos", "tt", 27, 0.13, 0.6, 0, gm_id=12)

The look-up never extrapolates. It follows these rules:

- Temperature and L must be grid values. With three temperatures and lengths as far apart as 0.13 and
  0.18 um, an interpolated value would look more exact than it is, so the designer picks a grid value.
- VDS and VSB may lie between grid values. The look-up evaluates the two or four neighbouring grid points
  and weights them by distance, currents and conductances on a log scale (geometric weights),
  capacitances and VGS linearly. The ratios are formed from the weighted values.
- Along VGS every point must lie on the falling branch of gm/ID, from its peak up to where gm/ID stops
  falling. A query by gm/ID finds the VGS of the branch by linear interpolation between the two grid points
  around it, and a query by VGS must lie on the branch too. Between grid points of VGS, currents and
  conductances are interpolated on a log scale.
- When the query lies between grid points of VDS or VSB, the tightest neighbour sets the bound: the lowest
  gm/ID peak, the highest least gm/ID, the latest VGS of a peak and the earliest end of a branch.

A query outside the table stops with a FlugmidError (``flugmid:`` lines and exit status 2 on the command
line) that names the bound, for example::

   gm/ID = 27.59 S/A is above the peak 27.5833 S/A of sg13_lv_nmos at tt, 27 C, L = 0.13 um, VDS = 0.6 V, VSB = 0 V
   VDS = 1.301 V is above the table's greatest 1.3 V
   L = 0.15 um is not on the table's grid (0.13, 0.18, 0.26, 0.5, 1, 2, 3, 4, 10 um); the look-up takes grid values only
   corner 'nocorner' is not a MOS corner of ihp-sg13g2 (known: tt, ss, ff, sf, fs)

Close to the peak gm/ID hardly changes with VGS, so a query there fixes VGS, and with it ID/W, only
loosely. Design points a little below the peak are safer.

Accuracy
--------

``tests/test_gmid.py`` holds the look-up against direct ngspice operating points from a deck of its own
(``tests/cases/gmid_op.sp``, with ``.temp`` in place of ``option temp``) at VGS off the 5 mV grid. ID/W,
gm/ID, gm/gds and VGS, by VGS and by gm/ID, must agree within 1% for both devices. The largest errors, as
``pytest -s tests/test_gmid.py -k direct_op`` prints them at commit 3d82f4c, are:

===============================================  ==============================================
Points (L = 0.13 um)                              Largest error
===============================================  ==============================================
weak inversion, VGS = 0.3013 V                    -0.240% (ID/W by gm/ID, NMOS, ss, 85 C)
moderate inversion, VGS = 0.5037 V                -0.017% (ID/W by VGS, NMOS, ss, 85 C)
strong inversion, VGS = 0.8521 V                  -0.006% (gm/gds by gm/ID, PMOS, tt and ss)
VDS = 0.65 V, VSB = 0.1 V, all 15 quantities      +0.541% (gmb_w by VGS, NMOS, tt, 27 C)
===============================================  ==============================================

The first three rows are at VDS = 0.6 V and VSB = 0, at tt and 27 C and at ss and 85 C. The last row is
at tt and 27 C, between grid points of VDS and VSB in moderate inversion.

Speed
-----

``study/gmid_benchmark.py --cpus 6,7`` at commit 3d82f4c, on the 8-core machine that runs the project,
printed:

=========================================  ===========================================
Figure                                     Value
=========================================  ===========================================
one direct operating point                 105.3 ms (median of 20 ngspice runs)
one look-up                                204 us (mean of 2000 calls)
first look-up, which reads the table       84 ms
direct operating point over look-up        517
build of the five tables on 1 core         67.3 s
build of the five tables on 2 cores        37.5 s
=========================================  ===========================================

On 2 cores the corners run as two, two and one, so the build takes about three corner runs. From a clean
folder, ``taskset -c 6,7 make tables GMID=/tmp/gt`` took 36.3 s at the same commit, which is what the tables
add to ``make test`` on CI's two cores.

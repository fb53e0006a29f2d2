MIM arrays of the front end
===========================

The front end's 38 ratio-setting MIM units (Cref, C2a, C2b, Ctrim and the
balance capacitor on node B) sit in one common-centroid array inside a ring
of dummy units. The 48 units of the output load form a second, simpler
array of four matched groups. Both are drawn by ``layout/mim_array.tcl`` into
the current edit cell, so the front-end script can call them and stay one flat
cell:

.. list-table::
   :header-rows: 1

   * - proc
     - draws
   * - ``draw_mim_array x0 y0``
     - Cref, C2a, C2b, Ctrim and balance units, 5 by 9 with a dummy ring
   * - ``draw_mim_load x0 y0``
     - the 48 load units, 12 from each output to vss and 12 each way round
       between the outputs, 6 by 8 with a dummy ring

Each proc places its lower left corner at ``x0 y0`` (um) and returns its pins
as ``{net x0 y0 x1 y1}`` on metal 4. Every unit is the kit's
``sky130_fd_pr__cap_mim_m3_1`` generator at W = L = 3.9 um, the schematic's
unit, placed as a cell and flattened in place. Its top-plate contact is a
strip of 15% coverage at one edge of the plate (the generator's ``ccov``):
the east edge on units whose top plate leaves upwards, the west edge on the
others, so that the strip stays away from the via on the bottom plate. The
kit's deck counts a unit's top-plate metal4 as coupled to its bottom plate
through capm, and the narrow strip keeps that small (see the failure note
"MIM top plates in the kit's extraction"). Magic therefore extracts
exactly the devices that the schematic lists. The top plate (capm, metal 4)
of every ratio unit is on a summing node (pix is node A, sumb is node B) and
its bottom plate (metal 3) is on the driven net, so the bottom plate screens
the summing node from the substrate. Dummies have both plates on vss.

Unit map
--------

Top row first. R is Cref, A is C2a, B is C2b, T is Ctrim, L is a balance
unit and D a dummy. The units sit on a pitch of 7.0 um across and 13.5 um up.

::

    D D D D D D D D D D D
    D A L B B R D D L A D
    D R A L L B A L B L D
    D D T B D L R A T D D
    D L A L B A L L B R D
    D B L D R D A A L B D
    D D D D D D D D D D D

Every C2b unit sits at the point mirror of a C2a unit through the centre, so
the two feedback capacitors share their first and second moments and match
under linear and quadratic gradients alike. The centre unit is a balance
unit and the other twelve are mirrored pairs. An odd group cannot be built
from pairs alone, so Cref and the seven inner dummies each hold a group of
three units whose positions sum to zero, at the point mirror of each other,
plus mirrored pairs. Ctrim's two units are a mirrored pair in the centre
row.

.. list-table::
   :header-rows: 1

   * - group
     - units
     - nets (top, bottom)
     - centroid from the array's centre (um)
   * - Cref
     - 5
     - pix, crefdrv
     - 0.000, 0.000
   * - C2a
     - 9
     - pix, c2a
     - 0.000, 0.000
   * - C2b
     - 9
     - sumb, c2b
     - 0.000, 0.000
   * - Ctrim
     - 2
     - pix, ctrimdrv
     - 0.000, 0.000
   * - balance
     - 13
     - sumb, vss
     - 0.000, 0.000
   * - dummies (ring 32, inner 7)
     - 39
     - vss, vss
     - 0.000, 0.000

The load array is 8 units across and 6 up. N units load outn and P units
outp to vss, X units have their top plate on outp and their bottom plate on
outn, and Y units the other way round. The upper three rows repeat N X P Y
with a shift of one unit per row, and the lower three rows are their point
mirror, so every group has its centroid at the centre (0.000, 0.000 um) and
every row holds two units of each group. The load's channels carry outn,
vss and outp on both the top-plate and the bottom-plate side, with a spine
for each net on either side of the array.

Routing
-------

Horizontal channels of metal 3 tracks run between the rows. Odd channels,
counted from the bottom, carry the top-plate nets and even ones carry the
bottom-plate nets, so a summing node never runs beside a switched line. Each
unit drops one metal 4 stub to its top-plate track and one to its
bottom-plate track, ending in a via3. The two rows on either side of a
channel reach it at different places on the unit, so their stubs never meet
and no jog is needed.

- Summing channels hold vss, pix, vss, sumb and vss at a 1.6 um pitch.
  Dummy units tie to the nearest vss track.
- Driven channels hold c2a, crefdrv, ctrimdrv, vss and c2b, also at 1.6 um,
  with vss between the two halves.
- Metal 3 keeps 1.2 um from every bottom plate, because capm.11 asks for
  1.34 um between a capm and unrelated metal 3.
- Every inner channel is as tall as the tallest, so the rows are evenly
  spaced and the centroids hold in y.

Each channel's tracks reach metal 4 spines at the array's sides, the summing
nets on the left and the driven nets on the right, with a vss spine between
neighbours that would otherwise run side by side. The pins are labels on
metal 4 at the lower end of each spine.

.. list-table::
   :header-rows: 1

   * - array
     - pin
     - side
     - lower left corner of the label (um)
   * - mim_array
     - sumb, vss, pix
     - left, outside in
     - (0.00, 11.90), (1.60, 0.00), (3.20, 8.70)
   * - mim_array
     - c2b, vss, ctrimdrv, crefdrv, c2a
     - right, inside out
     - (81.36, 27.00), (82.96, 0.00), (84.56, 50.00), (86.16, 22.20), (87.76, 20.60)
   * - mim_load
     - outn, vss, outp
     - left, outside in
     - (0.00, 7.10), (1.60, 0.00), (3.20, 8.70)
   * - mim_load
     - vss
     - right
     - (88.36, 0.00)

Area
----

.. list-table::
   :header-rows: 1

   * - array
     - size (um)
     - area (um2)
   * - mim_array, 77 units
     - 88.16 x 88.50
     - 7802
   * - mim_load, 168 units
     - 88.76 x 120.60
     - 10704

The channels take about two thirds of the height. The summing channels use
a 1.6 um track pitch. A scratch run at 0.8 um gave 41 fF from pix to vss in
Magic's extraction, against the 26 fF below.

Checks
------

``make layout-mim`` writes the references again from
``build/xschem/frontend.spice`` with ``layout/mim_reference.py`` and fails
when they differ from ``layout/mim_array.spice`` and ``layout/mim_load.spice``.
It then draws each array alone in its own cell with
``layout/check_mim_array.tcl``, runs Magic's full DRC, writes the GDS and the
extracted netlists to ``build/layout/``, and compares each extraction with
its reference in netgen through ``layout/lvs_setup.tcl``. That setup
drops the shorted dummies, which the references do not list. Last, it runs
the kit's ``sky130A_mr.drc`` on each GDS on one thread with the front end,
back end and grid rules. Any DRC marker, any netgen result other than a
unique match without property errors, or a missing report fails the target.

Checked by running ``make layout-mim`` on commit d10477d (Magic
8.3.629, Netgen 1.5.321, KLayout 0.30.8), which took 10 s:

.. list-table::
   :header-rows: 1

   * - check
     - mim_array
     - mim_load
   * - Magic DRC, drc(full)
     - 0 errors
     - 0 errors
   * - netgen LVS
     - match, 38 units merged into 5 devices
     - match, 120 units merged into 2 devices
   * - KLayout sky130A_mr.drc, one thread
     - 0 items
     - 0 items

Netgen treats the MIM model as a black box but still compares W, L and the
merged unit count. A scratch run with one reference unit at W = 4.2 um, and
one with a Cref unit left out, both ended in property errors.

What the extraction shows
-------------------------

``ext2spice cthresh 0`` of the array alone gives the wiring below
(``build/layout/mim_array_pex.spice``). The schematic estimates 5 fF from
each summing node to vss (cw8 and cw1).

.. list-table::
   :header-rows: 1

   * - between
     - pix (fF)
     - sumb (fF)
   * - vss
     - 26.3
     - 49.8
   * - substrate
     - 11.8
     - 15.8
   * - the other summing node
     - 3.9
     - 3.9
   * - own bottom plates (c2a, crefdrv, ctrimdrv or c2b)
     - 16.1, 9.0, 3.5
     - 16.2
   * - the other half's bottom plates
     - 0.7 (c2b)
     - 1.0 (c2a)

The figures above are from the units with full contact coverage. Magic
added about 1.8 fF from each such top plate to its own bottom plate on top
of the device, the same for every unit, so the ratios kept within 1%. That
term is mostly an artefact of the kit's deck (see the failure note "MIM top
plates in the kit's extraction"); with the 15% contact strips it is about
0.77 fF a unit (pix to crefdrv 3.87 fF, pix to c2a 6.84 fF). Node B
carries about 28 fF more to ground than node A, 23 fF of it from the edges
of the 13 balance units. The front end's noise and its node balance
(cm_imbalance_noise) have not been simulated with this extraction. In the
load array outn and outp couple by 16.8 fF.

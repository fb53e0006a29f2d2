MIM array layout: first cut
===========================

These are the failures met while the MIM arrays were first drawn and checked
with ``make layout-mim``. Each was found by that run and is fixed in
``layout/mim_array.tcl`` or the target.

Generator leaves no edit cell
-----------------------------

After ``magic::gencell_makecell`` in a batch run, ``getcell`` failed with
"The box is in cell sky130_fd_pr__cap_mim_m3_1_..., not in the edit cell",
and nothing was placed. The generator draws through ``pushstack`` and
``popstack``, which do not bring back the edit cell when Magic has no window.
The unit cell is now made first, and the parent cell is loaded again after it.

Load array drawn into the first cell
------------------------------------

When both arrays were drawn in one session, the second call of the generator
drew into the existing unit cell again, and the load ended up in the
``mim_array`` cell on top of the first array. Extraction reported every port
shorted to every other. The unit cell is now made once per session and
reused.

Bottom-plate stubs on the wrong side
------------------------------------

The first full draw had 179 Magic DRC errors (met4.2 and via3 overlap) and
Magic reported c2a, c2b, crefdrv, ctrimdrv and vss shorted together. The
test that picks the kit's strip or our own via3 for the bottom-plate stub
compared the channel index the wrong way, so the stubs of a row ran away
from their channel and across the next row's. With the test mended, Magic
DRC found no error and the extraction listed each group on its own nets.

Spine of a single track
-----------------------

ctrimdrv reaches only the centre row's channel, so its spine was a 0.4 um
square and broke met4.4a (minimum area). A spine is now at least 1.2 um long.

Centroids moved by uneven channels
----------------------------------

When the summing channels got a wider track pitch than the driven ones, the
rows were no longer evenly spaced and the printed centroids moved in y by up
to 0.91 um (Ctrim) and 0.27 um (Cref). Every inner channel is now as tall as
the tallest, and the driven tracks spread over the same height.

KLayout report written elsewhere
--------------------------------

The kit's deck opened ``report=build/layout/mim_array.lyrdb`` relative to the
folder of the GDS, could not write it, printed ``ERROR: RuntimeError: Unable
to open file`` and still exited with 0. The target now passes absolute
paths, removes the old report first, fails on an ``ERROR`` line in the log,
and the item count fails when the report is missing or has no items section.

Shorted dummies kept by netgen
------------------------------

Netgen matched the 38 ratio units but kept the 39 dummies as one more device
with both pins on vss, so the circuits did not match (6 devices against 5).
``layout/lvs_setup.tcl`` sources the kit's setup and adds ``ignore
shorted sky130_fd_pr__cap_mim_m3_1``, after which both arrays match.

Summing nodes coupled along the spines
--------------------------------------

With the pix and sumb spines side by side at a 0.8 um pitch, Magic's
extraction put 8.9 fF between the two summing nodes. A vss spine now runs
between them at a 1.6 um pitch, which brings it to 3.9 fF. The driven
spines got the same spacing.

OTA layout: first-cut failures
==============================

These were met while drawing ``ota`` (see the note "OTA layout"). Each is
fixed in ``layout/ota.tcl`` unless it says otherwise.

Contacts drawn at the cut size
------------------------------

The first draw painted via1, via2 and via3 at the size of the cut (0.15 and
0.2 um). Magic draws a contact at the size of its metal enclosure, so its
DRC reported 1190 via1, 696 via2 and 279 via3 width errors. The contacts are
now 0.26, 0.28 and 0.32 um squares.

Via2 pads across the switch rails
---------------------------------

The via2 that takes a switch rail up to its column first had its long
metal2 enclosure across the rail. The rails are 0.42 um apart, so the pads
came 0.105 um from the next rail (met2.2, 64 errors). The enclosure now runs
along the rail.

Small metal3 and metal4 pieces
------------------------------

The metal3 pads of the rail vias (0.4 um squares) and the columns of
``inp`` and ``inn``, which meet a single track, were under the minimum area
(met3.6, 72 errors and met4.4a, 18 errors). The rail pads are now 0.5 um
squares, and a column is at least 0.8 um long.

Finger width rounded to an integer
----------------------------------

netgen matched the circuits but found W = 24 um for M11 and M12, where the
schematic has 25 um. The finger width was computed as ``25 / 4`` in Tcl,
which is an integer division. It is now computed in floating point.

Dummies kept by netgen
----------------------

Two pair dummies with drain, gate, source and body on ``tail`` were drawn
as separate devices beside the pair. netgen merged them into one device and
reported 95 devices against 94, because the kit's setup does not drop
shorted devices. A second try with the dummies as end fingers of the pair
on ``foldn`` failed the same way. The dummies were first taken out. They are
back as separate devices with every terminal on ``tail``, and
``layout/lvs_setup.tcl`` now adds ``ignore shorted`` for the LVT device, as
signoff's LVS does. A scratch netgen run showed that ``ignore shorted``
drops a device only when all four terminals share one net: one with drain,
gate and source on one net and the body on another was kept. End fingers
would always have the body off their drain net, so they stay out.

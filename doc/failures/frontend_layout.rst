Front-end layout: first cut
===========================

These were met while the flat front-end cell was first drawn with
``layout/frontend.tcl`` and checked with ``make layout`` and
``signoff run signoff/frontend.toml``. Each is fixed in the script unless it
says otherwise.

Pin with no device
------------------

``p1b`` is a port of the front end that no device inside it uses. The first
draw stopped with "track 7 (p1b) reaches nothing", because every
main-channel track was required to meet a drop. A port's track now always
gets a short stub at the left edge, which carries its label.

Mirror box offset by the OTA's origin
-------------------------------------

The OTA is drawn and then mirrored left to right, so that its column field
faces the MIM array. The first mirror placed its selection box through the
OTA's own ``place_box``, which adds the OTA's origin, so the box began 47 um
too high. ``select area`` clips to the box, and only the upper part of the
OTA was flipped. Magic DRC found three met4.4a errors, KLayout one m4.4a, and
netgen matched 202 devices against 203 with 129 nets against 108. The box is
now set in absolute units.

Summing nodes beside other columns
----------------------------------

In the first routed cell the OTA's port columns ran straight down through
its column field to the main channel, in the OTA's own column order. The
``inp`` column then ran beside ``ib`` and ``inn``, and ``sensep`` beside
``outn`` and ``sensen``, for 50 to 70 um each, and the pix track ran 131 um
from the OTA's left edge to the MIM array. Signoff's extraction gave 158 fF
of wiring on pix and 175 fF on sumb, 27 fF of it between the two. The OTA is
now mirrored, so the summing-node columns stand next to the MIM array, and
it is drawn with the summing-node columns first and vss between the two
nodes. The extraction then gave 147 fF on pix and 150 fF on sumb, 19.5 fF
between them. What remains is mostly in the MIM array (38 fF on pix and
66 fF on sumb alone, see the note "MIM arrays of the front end") and the
OTA's gate channels, where the ``inp`` and ``inn`` tracks still run side by
side to the input pair.

Summing nodes out of balance
----------------------------

The schematic balances node B against node A with 13 MIM units, and its
estimated wire loads are equal (5 fF each). In the extraction of commit
666edc7 sumb carried 145.2 fF of wiring and pix 122.2 fF, mostly from the
edges of the 13 balance units (about 23 fF to vss). The summing nodes'
common-mode step at tt turned from +11.7 mV on the drawn schematic to
-8.7 mV. sumb's columns now take the outer places in the OTA's field and
the device row's, which have no neighbour, and the pix track runs 88 um
past its last drop. Both nodes then carry 135.6 to 135.7 fF. The step did
not come back (-8.8 mV at tt), and fe_inl at ff_hot moved only from 0.144%
to 0.135%; the larger part was the CMFB's wiring (see the failure note on
front-end linearity).

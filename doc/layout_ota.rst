OTA layout
==========

``ota`` is drawn by ``layout/ota.tcl``, whose proc ``draw_ota x y
?label_ports?`` paints the folded-cascode OTA, its switched-capacitor CMFB
and its four bootstrapped switches flat into Magic's edit cell with the
lower left corner at (x, y) um. With ``label_ports`` at 0 it draws no port
labels, which is how the front end calls it. Every transistor and MIM unit comes from the kit's generators
in Magic's sky130A technology with the schematic's W, L and nf (the
generator takes the finger width W/nf), and each generated cell is flattened
at once. The switches come from ``draw_switch_boot`` (see the note
"Bootstrapped switch layout"), sourced from ``layout/switch_boot.tcl``.

The cell is 125.96 um wide and 124.22 um high (about 15 650 um2). Most of
that is routing channels and the column field, so a denser second cut is
expected.

Floor plan
----------

From bottom to top the cell holds three device rows, the CMFB capacitors and
the four switches. A field of vertical metal4 columns, one per net at a
pitch of 0.9 um, fills the left 31 um of the cell.

- Sinks (substrate): M21, M22, M3, M5, M6, M26, M17 with M18, M19 with
  M20, M15, M16.
- Top sources and bias (n-well on ``vdd``): M23, M1, M2, M4, M7, M11 with
  M12, M8.
- Cascodes and pairs: the input pair in its own n-well on ``tail`` between
  its two dummies, M24 and M25 and M13 and M14 on ``vdd``.

The CMFB's devices stand first in their rows, next to the column field,
because wiring on ``cms`` and ``rb`` divides the signal of the small sense
capacitors (see the failure note on front-end linearity).
- C1 to C4, 3.7 x 3.7 um each, 6.76 um apart.
- x1 to x4 stacked at a pitch of 11.1 um from y = 80.9 um, the pitch that
  keeps their deep n-wells apart.

Every device carries the generator's tap ring (p-tap on ``vss`` for the
nfets, n-tap on the device's own body for the pfets), with its gates
contacted below the diffusion. The ring is tied at its upper left corner
through a contact stack to the body net.

Routing is on three layers. Each row has a channel of horizontal metal3
tracks below it for the gates and one above it for sources, drains and ring
ties, one track per net at a pitch of 0.74 um. Every stripe and gate
contact rises or drops on a metal2 stub to its track. Each track runs left
to its net's metal4 column, which joins the channels. The capacitor plates
drop on metal4 straight to a channel below them, whose metal3 stays more
than 1.34 um from the MIM layer. Each switch rail runs left on metal2 to
its column and climbs there through via2 and via3.

Input pair
----------

M9 and M10 are one generated device of 12 fingers (L = 1 um, 5 um each),
in the order A B B A A B B A A B B A with A for M9 and B for M10. The
stripes alternate between a drain and ``tail``, and each drain stripe is
shared by two fingers of one device, so both devices have their centroid on
the middle stripe. The outer stripes are drains of M9 (``foldn``).

A dummy device of one 5 um finger stands on either side of the pair, with
drain, gate, source and body on ``tail``. LVS drops such shorted devices
(signoff's does, and ``layout/lvs_setup.tcl`` tells netgen to), so the
reference needs no dummies. They are devices of their own diffusion, not end
fingers of the pair: an end finger must share a stripe with ``foldn`` and
then has a terminal off ``tail``, which LVS keeps (see the failure note).

The pair stands first in its row, next to the column field, so the gate
tracks of ``inp`` and ``inn`` are short.

The mirror pairs share a diffusion each where their sources meet. M17 and
M18 are eight fingers A B B A A B B A ... in the order ``foldp``,
``foldn``, ``foldn``, ``foldp`` on the drain stripes, around shared ``vss``
sources, and M11 and M12 the same around ``vdd``. M19 and M20 are four
fingers A B B A with the ``foldp`` drains at the ends. M13 and M14, and M15
and M16, have separate sources and drains, so they stand side by side in
one orientation.

Ports
-----

Every port is labelled on metal4 at the lower end of its column, which is
0.4 um wide. The table gives the default column order. The front end passes
its own order, with the summing nodes first.

.. list-table::
   :header-rows: 1

   * - port
     - column centre x (um)
   * - vdd, vss, ib
     - 0.5, 1.4, 2.3
   * - inp, inn, cmref
     - 3.2, 4.1, 5.0
   * - pa, pab, pb, pbb
     - 5.9, 6.8, 7.7, 8.6
   * - outp, outn
     - 9.5, 10.4
   * - sensep, sensen, vcmi
     - 11.3, 12.2, 13.1
   * - refreshp, refreshn
     - 14.0, 14.9

Checks
------

``make layout-ota`` runs ``layout/check_cell.sh ota``. It draws the OTA alone
into a cell ``ota`` with ``layout/check_cell.tcl``, runs Magic DRC
(``drc(full)``), writes the GDS and the extracted netlist into
``build/layout/``, runs netgen LVS with the setup ``layout/lvs_setup.tcl``
(the kit's ``sky130A_setup.tcl``, with shorted MIM units and LVT
transistors dropped) against ``build/layout/ota_schematic.spice`` and runs
the kit's KLayout deck ``sky130A_mr.drc`` on one thread with the front-end,
back-end and off-grid rules. The reference is ``build/xschem/ota.spice``
without C5 to C13 followed by ``build/xschem/switch_boot.spice`` without C2 to C4, and
netgen flattens the four switch instances. The target fails on any error,
on a mismatch or a property error, and when a tool leaves no report.

Results of ``make layout-ota`` on the commit that adds the pair's dummies
and the interdigitated mirrors:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - Magic DRC, style ``drc(full)``
     - 0 errors
   * - KLayout DRC, ``sky130A_mr.drc`` (feol, beol, offgrid; thr = 1)
     - 0 errors
   * - netgen LVS, 94 devices and 59 nets on both sides (dummies dropped)
     - Circuits match uniquely, no property errors

Not done yet
------------

- M13 and M14, and M15 and M16, are not interdigitated.
- Antenna and density rules were not checked. The KLayout deck's floating
  metal and seal ring groups were not run.
- The cell is simulated extracted only inside the front end (see the note
  "Front-end layout"), and only there was its wiring capacitance compared
  with the estimated loads.

Bootstrapped switch layout
==========================

``switch_boot`` is drawn by ``layout/switch_boot.tcl``, whose proc
``draw_switch_boot x y ?label_ports?`` paints one switch flat into Magic's
edit cell with its lower left corner at (x, y) um. The front-end script
sources the file and calls the proc once for each of its ten switches.
Every transistor and the MIM capacitor come from the kit's generators in
Magic's sky130A technology, and each generated cell is flattened as soon as
it is placed, so the result holds no subcells.

The cell is 24.42 um wide and 6.30 um high (153.8 um2).

Floor plan
----------

The 15 transistors stand in one row with their gates vertical. Each source
and drain rises on metal1 to a channel of horizontal metal2 tracks above
the row, and each gate contact drops to a second channel below it. Neighbours
on the same net are joined in metal1 beside the row. The gate, ``x`` and
``vdd`` nets have terminals in both channels and cross between them on
metal1 columns at the two ends of the row.

From left to right the row holds four body regions:

- the n-well on ``top``, with M2, M4 and M9;
- the substrate on ``vss``, with M11, M12, M1, M6, M5, M14 and M13;
- the isolated p-well on ``bot``, with M3, M10 and M7, inside the kit's
  deep n-well ring (box 13.35, 0.83 to 20.82, 5.605 um);
- the n-well on ``vdd``, with M8 and M15, merged with the deep n-well ring,
  which is tied to ``vdd`` through it.

Each region has a tap strip above its devices, joined in local interconnect
to one source or drain on the body net. M7 (W = 3 um) is drawn as three
parallel fingers of 1 um, so the row keeps the height of a 1 um device, and
netgen merges them back into one device. The ``top`` well is 8.2 um from the
deep n-well, where 4.5 um is the minimum, because the substrate devices lie
between them.

The 5 x 5 um MIM capacitor (capm box 5.2, 1.05 to 10.2, 6.05 um) lies over
the left half of the row. Its bottom plate drops through a via2 to the
``bot`` track at its right margin. Its top plate reaches out on metal4 to a
metal3 island left of the plate, 1.35 um from the capm edge, and drops to
the ``top`` track.

Ports
-----

Every port is a metal2 rail 0.26 um wide over the whole width of the cell.
The labels sit at its left end.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - centre line y (um)
   * - vdd
     - metal2
     - 6.17 (and 0.97, joined at the right edge)
   * - vss
     - metal2
     - 5.75
   * - out
     - metal2
     - 5.33
   * - in
     - metal2
     - 4.91
   * - enb
     - metal2
     - 0.55
   * - en
     - metal2
     - 0.13

The proc returns the width, the height, these rails and the deep n-well box.
With ``label_ports`` at 0 it draws no labels, which is what the front end
needs.

Placing several switches
------------------------

- Switches placed side by side at the cell pitch pass DRC, because the right
  margin keeps the deep n-well 4.5 um from the neighbour's ``top`` well.
  All six rails then join, so a gap of at least 0.14 um is needed between
  switches whose ``in``, ``out``, ``en`` or ``enb`` differ.
- Deep n-wells must be 6.3 um apart. Switches stacked in a column need a
  pitch of at least 11.1 um, or a horizontal offset.
- Other metal3 must stay 1.34 um from the capm box (capm.11), which comes
  within 0.25 um of the top edge of the cell.

We checked both placements by drawing three switches (two side by side
at a pitch of 24.42 um, one stacked at 11.1 um) into one cell. Magic DRC
(``drc(full)``) found 0 errors and the extraction held 54 devices.

Checks
------

``make layout-switch`` runs ``layout/check_cell.sh switch_boot``. It draws the
switch alone into a cell ``switch_boot`` with ``layout/check_cell.tcl``,
runs Magic DRC, writes the GDS and the extracted netlist into
``build/layout/``, runs netgen LVS with ``layout/lvs_setup.tcl`` (the kit's
``sky130A_setup.tcl`` with shorted MIM units and LVT transistors dropped)
against a copy of ``build/xschem/switch_boot.spice`` without its ideal wire
loads (C2, C3, C4), and runs the kit's KLayout deck ``sky130A_mr.drc`` on
one thread with the front-end, back-end and off-grid rules. The target fails
on any error, on a mismatch, and when a tool leaves no report.

Results of ``make layout-switch`` on the commit that adds this note:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - Magic DRC, style ``drc(full)``
     - 0 errors
   * - KLayout DRC, ``sky130A_mr.drc`` (feol, beol, offgrid; thr = 1)
     - 0 errors
   * - netgen LVS, 15 transistors and C1 (12 extracted nfets merged to 10)
     - Circuits match uniquely

Not done yet
------------

- The extracted netlist has not been simulated. The switch's benches
  (``switch_ron``, ``switch_stress``) still run the schematic.
- Antenna and density rules were not checked. The KLayout deck's floating
  metal and seal ring groups were not run.
- The wiring capacitance has not been compared with the schematic's
  estimated loads (2 fF on ``gate``, 3 fF on ``top``, 5 fF from ``bot``
  to ``vdd``).

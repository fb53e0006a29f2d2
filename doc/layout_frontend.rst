Front-end layout
================

``frontend`` is drawn as one flat Magic cell by ``layout/frontend.tcl``.
The script calls the procs that were first checked alone: ``draw_ota``
(with its four switches), ``draw_mim_array``, ``draw_mim_load`` and six
``draw_switch_boot``. It adds the six small devices of the front end with
the OTA's row and channel procs, then the main routing channel, the drops
into it and the port labels. Every device and MIM unit is the kit's
generator in Magic's sky130A technology, flattened as soon as it is placed.

.. image:: layout_frontend.png

The picture is made by ``make doc/layout_frontend.png`` with
``layout/plot_layout.py`` (KLayout, the kit's layer colours, wells,
diffusion, poly, metal 1 to 4 and the MIM layer only).

The cell is 338.6 um wide and 175.0 um high (59 269 um2 by signoff's
figure).

Floor plan
----------

A channel of horizontal metal3 tracks, 0.4 um wide at a pitch of 0.8 um,
runs under the whole cell. The blocks stand above it from left to right:

- the OTA, mirrored left to right, so that its field of metal4 columns and
  its ports face the MIM array;
- the MIM array of Cref, C2a, C2b, Ctrim and the balance units inside its
  dummy ring;
- the six bootstrapped switches, stacked at 11.1 um, with a column field on
  their left into which each switch's metal2 rails run;
- the output load of 48 units, 12 from each output to vss and 24 between
  the outputs.

The reset switches s1a and s1b and the pixel and Cref drivers (xmpixl,
xmpixh, xmcrefh, xmcrefl) form one row under the channel, below the OTA's
column field. Their gates drop to a channel below the row and their sources,
drains and ring ties rise to one above it, as in the OTA, and the row is
mirrored so that the pix and sumb columns sit next to the OTA's.

Every block pin reaches the main channel on a metal4 drop with a via3 on
its net's track. A drop for vss lands on every vss track it crosses. The
script stops when two drops of different nets would come closer than
0.3 um, or when a track has nothing on it.

Matching and shielding
----------------------

- The input pair is twelve fingers A B B A A B B A A B B A in one
  diffusion, with a dummy device on either side whose every terminal is on
  ``tail``. The pair stands first in its row, next to the OTA's columns.
- The mirror pairs M17 and M18 and M11 and M12 are each one diffusion of
  eight fingers A B B A around shared sources, and M19 and M20 one of four
  fingers A B B A with their drains at the ends. M13 and M14 and M15 and
  M16 have separate sources and drains and stand side by side.
- The MIM units keep the map and routing of the note "MIM arrays of the
  front end".
- In the main channel the summing nodes run near the top, each between vss
  tracks one empty track away. The clock lines run at the bottom of the
  channel behind another vss track. Every track ends at its last drop.
- In the OTA's column field and the device row's, the summing-node columns
  come first, with vss between pix and sumb. sumb takes the outer place,
  which has no neighbour, and the pix track runs 5 um left of its last
  drop, so the two summing nodes carry equal wiring (108.0 fF each). The
  13 balance units' top plates would otherwise give sumb more than pix,
  which the schematic's balance does not foresee.
- The OTA's output columns stand apart, with ``vcmi`` between them.

Ports
-----

Every port is a label on metal3, 0.4 um square, at the left end of its
lowest track in the main channel (pix at the end of its balance run), and
the ports are made in the order of the schematic's subcircuit. ``p1b`` reaches no device in the front end, so
its label sits on a 1 um stub at the left edge.

.. list-table::
   :header-rows: 1

   * - port
     - label centre x, y (um)
   * - vdd
     - 101.76, 37.50
   * - vss
     - 103.56, 21.50
   * - ib
     - 118.96, 38.30
   * - pix
     - 14.66, 47.10
   * - vrefn
     - 97.26, 30.30
   * - trim_gain
     - 96.36, 31.10
   * - trim_offset
     - 224.23, 31.90
   * - vcm
     - 223.33, 32.70
   * - vcmi
     - 109.96, 39.10
   * - p1
     - 95.46, 27.90
   * - p1b
     - 0.20, 27.10
   * - p1d
     - 94.56, 26.30
   * - p1db
     - 93.66, 25.50
   * - p2
     - 111.76, 24.70
   * - p2b
     - 110.86, 23.90
   * - p2d
     - 92.76, 23.10
   * - p2db
     - 91.86, 22.30
   * - pixdrv
     - 99.06, 29.50
   * - outp
     - 99.96, 41.50
   * - outn
     - 100.86, 39.90

Checks
------

``make layout`` draws the cell with ``layout/check_cell.sh frontend``, runs
Magic DRC (``drc(full)``), writes the GDS and extraction to
``build/layout/``, matches it in netgen against
``build/xschem/frontend_drawn.spice`` and runs the kit's KLayout deck on one
thread. That reference is made by ``make`` from the netlists of frontend,
ota and switch_boot without their ideal capacitors (the estimated wire
loads), which LVS refuses. The netgen setup ``layout/lvs_setup.tcl`` drops
shorted MIM units and LVT transistors, as signoff's LVS does, so the dummy
MIM units and the input pair's dummies are not compared. ``make layout-gds``
only draws the cell, and is what ``make signoff`` and the planted layout
fault run.

``signoff/frontend.toml`` includes the locked ``frontend.limits.toml``,
names the drawn cell's layout and schematic and runs ``fe_loop`` on the
extraction. The same layout key in ``signoff/column.toml`` makes every
column bench simulate the extracted front end.

Results of ``make layout`` and of ``signoff run signoff/frontend.toml``,
both on commit 565f5e1:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - Magic DRC, ``drc(full)``
     - 0 errors
   * - KLayout DRC, ``sky130A_mr.drc`` (feol, beol, offgrid; thr = 1)
     - 0 items
   * - netgen LVS (``make layout``)
     - circuits match uniquely
   * - signoff drc, lvs, pex
     - pass; 354 devices and 20 ports match
   * - fe_phase_margin, extracted, at tt, ss_cold, ff_hot
     - 85.57, 83.94, 86.05 deg (at least 55)
   * - planted fault ``c2b_unit_on_vss``
     - caught by signoff's LVS: C2b's merged area 121.68 um2 against
       136.89, the balance capacitor's 212.94 against 197.73
   * - verdict
     - SIGNOFF PASS

The planted fault, ``tests/faults/c2b_unit_on_vss.patch``, turns one C2b
unit of the array map into a balance unit, a one-letter slip that leaves the
unit's bottom plate on vss.

Magic reports two extraction warnings, both at the input pair's dummies.

What the extraction adds
------------------------

``signoff extract signoff/column.toml frontend`` on the layout of attempt 7
in the note on the front end's common-mode loop gives 2.30 pF of wiring in
all. The schematic estimates 5 fF on each summing node and 10 fF on each
output.

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - largest parts (fF)
   * - pix
     - 108.0
     - vss 56.7, cms 13.9, c2a 6.8, sumb 6.5, tail 4.4
   * - sumb
     - 108.6
     - vss 66.3, cms 14.1, c2b 6.9, pix 6.5, tail 4.3
   * - outp
     - 298.4
     - vss 183.6, outn 48.6, vdd 10.7, vcmi 10.1
   * - outn
     - 276.3
     - vss 159.2, outp 48.6, vcmi 10.3, p1d 9.4
   * - c2a, c2b
     - 83.9, 89.8
     - vss 36.3 and 52.8
   * - crefdrv, ctrimdrv
     - 69.6, 49.7
     - vss 29.6 and 21.6
   * - cms, rb (inside the OTA)
     - 43.7, 24.8
     - cms to sumb 14.1 and pix 13.9, rb to ctl 5.4

The couplings from the summing nodes onto cms lie in parallel with the
CMFB's sense capacitors, because the cms column stands between the
summing-node columns.

Most of the summing nodes' wiring is in the MIM array: its channels, spines
and what Magic puts from each top plate to its own bottom plate, about
0.77 fF a unit with the 15% contact strips (1.8 fF at full coverage). The
Cref units' share (3.87 fF) moves the front end's zero point by about
3.6 fF against the schematic's at every corner; most of it is an artefact
of the kit's deck (see the failure note "MIM top plates in the kit's
extraction").

Not done
--------

- The whole column has not been run on the extraction: not column_read,
  column_offset, column_current, int_loop and cm_loop at ss_cold and
  ff_hot, cold_start at ff_hot, nor ``make blocks`` and ``make crossings``,
  which now use it too. int_loop and cm_loop were run at tt and cold_start
  at tt and ss_cold, all met (README). cold_start probes the front end's tail by its flat name
  (``xota_tail``); signoff did not map the schematic's name in that deck.

- Antenna and density rules were not run, nor the KLayout deck's floating
  metal and seal ring groups.
- The channel takes the full width of the cell, and the region left of the
  device row is empty, so a denser cut is possible.
- The pair's dummies are devices of their own diffusion beside the pair,
  not end fingers of it, because an end finger must share a drain stripe
  and then has a terminal off ``tail``, which LVS keeps.

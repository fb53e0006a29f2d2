Front-end linearity at ss_cold and tt
=====================================

What we saw
-----------

``fe_transfer`` gave 0.17% of full scale at tt against 0.1%. At ss_cold
``fe_loop`` and a scratch run of the front end showed the OTA with almost
no gain in p2: the fold nodes sat at 0.14 V and the
top sources kept only 0.14 V, so both current sources were at the edge of
triode.

Cause
-----

The cascode biases were made by diodes of four times the current density of
the current sources. With the kit's PMOS threshold near 1.1 V at ss_cold this
left too little voltage across the sources at 1.62 V. The bench also read
the transfer only eight cycles after the supply ramp, before the front end's
common mode had settled.

Fix
---

- The NMOS cascode diode is now 0.42/1.5 um and the PMOS one 0.6/1.5 um, so
  the fold nodes sit at 0.2 V and the top sources keep 0.27 V at ss_cold.
- ``fe_transfer`` reads each pixel value after twelve cycles.

In the CI run of commit 88a098f ``fe_transfer`` gives 0.059% at tt, 0.056%
at ss_cold and 0.067% at ff_hot.

Extracted front end at ff_hot
-----------------------------

With the front end drawn, ``fe_transfer`` on its extraction gave 0.144% of
full scale at ff_hot against 0.1% (0.047% at tt and 0.041% at ss_cold),
where the drawn schematic without wire loads gives 0.080% at ff_hot. Each
figure below is from a scratch run of ``signoff sim signoff/column.toml
fe_transfer --corner ff_hot`` on the extraction, or with ``--schematic``
on the drawn schematic.

The extraction also turned the summing nodes' common-mode step from
+17.4 mV to -4.8 mV and the p2 output common mode from +37.7 mV to -11.0 mV
at ff_hot. The output swing stays inside the schematic's (side A reaches
0.825 V against 0.827 V), so the range is not what bends the transfer.

.. list-table::
   :header-rows: 1

   * - attempt
     - layout change
     - fe_inl at ff_hot (%)
   * - first cut (commit 666edc7)
     - none
     - 0.1437
   * - 1 (commit f99c23b)
     - summing nodes given equal wiring (135.7 and 135.6 fF): sumb's
       columns at the outer place, a balance run on the pix track; outputs'
       columns apart
     - 0.1352
   * - 2 (commit 565f5e1)
     - the CMFB's devices M21 to M25 first in their rows, next to the
       column field: wiring on cms from 40.2 to 28.4 fF and on rb from
       32.5 to 22.6 fF
     - 0.1087
   * - 3 (not kept)
     - also M26 and M19 with M20 first in the sinks row, and the CMFB's
       inner columns nearest the rows with bias columns between them
     - 0.6486
   * - 4 (commit that adds the failure note "MIM top plates in the kit's
       extraction")
     - the MIM units' top-plate contacts as 15% strips, which lowers the
       coupling that Magic puts from each top plate to its bottom plate;
       the summing nodes evened again at 108.0 fF each
     - 0.1205

- Attempt 2 shows the lever. The CMFB senses the summing nodes through two
  small MIM capacitors (30 fF together) onto cms, so every femtofarad of
  wiring on cms divides the sensed common mode and slows the common-mode
  loop, whose tail in p2 the note on noise already names as the cause of the
  bow at ff_hot. The schematic estimates 2 fF on cms.
- Attempt 3 moved the fold nodes' control devices and gave a much larger
  common-mode step (+20.6 mV) and side-B lift (63 mV). It was not analysed
  further and was taken back.
- What is left is mostly the CMFB's own layout: cms and rb run from the
  sinks row to the capacitor row (about 65 um of metal4 each) and couple to
  each other and to pcb. Larger sense capacitors, or the CMFB drawn as a
  compact block beside its capacitors, are the next levers; both change the
  OTA beyond reordering its rows.

On the layout of attempt 2 the other corners read 0.0335% at tt and
0.0737% at ss_cold, with the zero point at 172.8, 200.3 and 148.0 fF (tt,
ss_cold, ff_hot). The CI run of commit 7fdc028 read 0.175% at ff_hot on
that layout. Attempt 4 (scratch ``signoff sim``) reads 0.0369% at tt,
0.0323% at ss_cold and 0.1205% at ff_hot; the row stays on the pending list
with the figure of the last CI run.

Stronger common-mode loop
-------------------------

With the common-mode loop of the failure note on the front end's
common-mode loop (attempt 6, not kept: differential output load, 30 fF sense
capacitors, a faster CMFB amplifier and cms drawn between the summing
nodes), ``fe_transfer`` on the extraction reads 0.0823% at ff_hot,
0.0266% at tt and 0.0114% at ss_cold.

That loop was not built on the main branch, because with it the column
read took about twice the CPU time (note on the front end's common-mode
loop). Attempt 7 of that note keeps 12 of the load units on each output to
vss and is built in this revision. ``signoff sim signoff/column.toml
fe_transfer --corner C -j 1`` on its extraction reads 0.0212% at tt,
0.0096% at ss_cold and 0.0816% at ff_hot, so
the row is met at the three corners and leaves the pending list.

Crossings
---------

With the loop holding, the error at ff_hot comes from high temperature,
high supply and low MIM capacitance together: at 1.62 V with high MIM
(ff_hot_low_supply) the same front end reads 0.0171%. The front end's gain
is highest with low MIM, so the outputs swing furthest, and the slow process
gives the OTA the least gain when hot. We therefore expected the worst
crossing at slow transistors, 125 C, 1.98 V and low MIM, and ran it beside
its neighbours with ``signoff sim ... fe_transfer --corner C -j 1`` on this
revision's extraction (scratch corners in a copy of ``benches/blocks.toml``
for the three last rows).

.. list-table::
   :header-rows: 1

   * - crossing
     - fe_inl (% of full scale)
     - step spread (mV)
   * - ff, 1.98 V, 125 C, low MIM (ff_hot)
     - 0.0816
     - 1.73
   * - ff, 1.62 V, 125 C, high MIM (ff_hot_low_supply)
     - 0.0171
     - 0.87
   * - ss, 1.98 V, 125 C, low MIM
     - 0.1038
     - 1.51
   * - ss, 1.98 V, 125 C, high MIM
     - 0.0186
     - 1.04
   * - tt, 1.98 V, 125 C, low MIM
     - 0.0839
     - 1.57

The slow, hot, high-supply crossing with low MIM misses by 0.004% of full
scale. It is kept as the own row fe_inl_slow_hot of ``benches/blocks.toml``
(corner ss_hot_high_supply, run by ``make crossings``) and listed in
``signoff/pending``. CI's corners can't carry it, because a corner added to
the column's configuration runs every row of the column there. The spread
of the summing nodes' step is smaller there than at ff_hot, so the common
mode is not what bends it, and we have not yet found what does. No attempt
has been made on it.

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
mode is not what bends it; the section below traces it to the NMOS stack's
headroom and records three attempts on it.

Attempts on the slow, hot crossing
----------------------------------

What bends it. A scratch copy of the crossing's deck (``fe_transfer`` at
ss, 1.98 V, 125 C, low MIM) that also prints the OTA's inner nodes at the
end of p2 shows side A at 0.465 V with the fold node at 0.303 V at the
200 fF end, so the NMOS cascode M16 has 0.162 V across it, little more
than 4kT/q (0.137 V) at 125 C. The summing nodes' difference in p2 grows
from 21 to 131 uV per 45 mV step of the output over the last steps: the
OTA's gain falls from about 1800 at mid-scale to about 340 at the low end
of side A. The figure is repeatable: the same deck reads 0.1032, 0.1005
and 0.1043% with 12, 14 and 16 cycles before the sample and 0.1017% with
a 50 ns step.

The fold nodes sit at M5's overdrive less M16's, so M5 (the NMOS cascode
bias diode, 0.42/1.5 um) sets how the NMOS stack's headroom is shared
between M16 and the sinks. A lower fold node gives M16 room but takes it
from the CMFB sinks M19 and M20, and the common-mode loop then holds the
summing nodes less well: the spread of their step grows, and with it the
bow that the note on the front end's common-mode loop traces to the
nodes' imbalance. The three attempts below resize M5 in scratch copies of
the crossing's deck on this revision's extraction, with M5 changed in the
extracted front end and in the OTA of integrator 1 (its own extracted
parasitics dropped), each run once with ``ngspice -b``. INL in % of full
scale, the fold node at the end of p2 and the step spread (mV) at each
hot, high-supply, low-MIM crossing:

.. list-table::
   :header-rows: 1

   * - M5 (um)
     - ss, 125 C
     - tt, 125 C
     - ff, 125 C (ff_hot)
     - ss_cold
   * - 0.42/1.5 (built)
     - 0.1032, fold 0.30 V, 1.52
     - 0.0802, 0.27 V, 1.57
     - 0.0801, 0.25 V, 1.73
     - 0.0102, 0.20 V, 0.85
   * - 0.42/1.0 (attempt 1)
     - 0.1049, 0.21 V, 2.01
     - not run
     - not run
     - 0.0174, 0.15 V, 0.95
   * - 0.63/1.5 (attempt 2)
     - 0.0960, 0.21 V, 1.93
     - not run
     - 0.1287, 0.18 V, 3.13
     - 0.0152, 0.15 V, 0.96
   * - 0.47/1.5 (attempt 3)
     - 0.0989, 0.28 V, 2.03
     - 0.1034, 0.25 V, 2.30
     - 0.0818, 0.23 V, 2.18
     - not run
   * - 0.495/1.5 (attempt 3)
     - 0.0812, 0.26 V, 1.60
     - 0.1126, 0.24 V, 2.41
     - 0.0907, 0.22 V, 1.97
     - not run
   * - 0.52/1.5 (attempt 3)
     - 0.0822, 0.25 V, 1.65
     - 0.0907, 0.23 V, 1.85
     - 0.0980, 0.22 V, 2.09
     - 0.0211, 0.17 V, 0.84
   * - 0.74/1.5 (attempt 3)
     - 0.1310, 0.18 V, 2.92
     - not run
     - not run
     - not run

The figure does not fall steadily with the fold node, because the two
causes trade: where the step spread rises above about 2 mV the bow from
the common-mode loop takes over. Only the 0.52 um diode meets the three hot
crossings on these decks, with 0.0980% at ff_hot, a sign-off corner that
reads 0.0816% with the built cell; that would trade a miss of 0.004% at a
crossing outside CI for a margin of 0.002% at a corner of CI, with a weaker
common-mode loop, so it was not built. The row fe_inl_slow_hot stays listed
with the built figure. What would give room is a common-mode loop that holds
the summing nodes with less headroom in the CMFB sinks (the pending 1 kHz
row of the front end's common-mode loop), or a lower floor for side A's
NMOS stack, which the sinks' noise and area set today.

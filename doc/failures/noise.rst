Input-referred noise above its limit
====================================

The noise row asks for at most 12 aF rms in 2 kHz at 125 C at every corner,
and we aim at 11 aF on the schematic to leave room for extraction. The
estimate is ``fe_noise`` (method in the note on the noise estimate).

Breakdown before the attempts
-----------------------------

On the honest estimate the first built column read 17.7, 18.5 and 18.5 aF at
tt, ss_cold and ff_hot. The front-end OTA's thermal noise was 17 to 18 aF of
it, because both samples of the read carry it uncorrelated and the summing
nodes give it a noise gain of about 2.9.

Attempts
--------

Each attempt was a scratch run of ``signoff sim signoff/column.toml fe_noise
--corner C --at temp=125`` on the main branch as it then stood.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - noise (aF)
     - other rows
   * - 1
     - refresh from the outputs, 30-unit MIM load on each front-end output
     - 13.36 at tt
     - fe_inl 0.032% at ss_cold, 0.057% at ff_hot
   * - 2
     - 60-unit load on each output
     - 11.76 at tt, 12.47 at ss_cold, 11.20 at ff_hot
     - fe_inl 0.041% at ss_cold, 0.067% at ff_hot
   * - 3
     - fold sinks M17 to M20 at L = 4 um with a quarter of their W/L, so
       their transconductance falls
     - 10.37 at ss_cold (10.48 with a higher NMOS cascode bias)
     - fe_inl 0.33% at ff_hot (0.20% with sinks at L = 3 um): rejected
   * - 4
     - output load of 90, then 120 units on each output
     - 11.57 (90 units) and 10.99 (120 units) at ss_cold
     - with 120 units fe_inl 0.145% at ff_hot and 0.093% at ss_cold,
       fe_phase_margin 85.9 deg at ss_cold: rejected

Attempt 2 is built. Attempt 4 was run on commit 0d6a977 (``reltol=2e-5``
in ``fe_transfer``); at 120 units the noise split into 7.91 aF from the
front-end OTA, 5.59 aF from the switches and 5.14 aF from integrator 1.

Analysis
--------

- With attempt 2 the largest generators at ss_cold are the four fold sinks
  (47% of the read variance), the reset switches s1a and s1b (17%, the
  summing nodes' own kT/C), the input pair (10%) and the top sources (8%).
  Integrator 1's kT/C adds 5.1 aF outside that variance.
- The output load lowers the OTA's share as kT over the load in both phases,
  but it also holds the output side of the C2 switches still, so their noise
  reaches the sample: fe_switches rose from 1.7 to 5.2 aF as the load grew
  from 0 to 60 units.
- The sinks' noise falls with their overdrive, but a larger overdrive needs
  a higher fold node, and at ff_hot side A at the 200 fF end then runs into
  the output floor (attempt 3).
- Still open as levers: integrator 1's capacitors twice as large (5.1 to
  3.6 aF, about 12.0 aF at ss_cold with the rest unchanged), a smaller input
  pair now that integrator 1 is chopped (less summing-node capacitance), and
  a lower top-source current that lets the sinks carry less.

- Attempt 4 shows why a larger load alone fails. With 120 units at
  ff_hot, fe_inl grew as the output was read earlier in p2: 0.145% at
  30 ns before the end of p2, 0.207% at 200 ns and 0.399% at 500 ns. The
  bow is therefore a slow, nonlinear settling, not a static gain curve. All
  of the swing is on side A, so the output common mode moves by half the
  swing, and the front end's common-mode loop, which slows as its load
  grows, is the likely tail. A faster CMFB is the lever that would let the
  load grow; it is not built.

Four attempts leave the best built figure at 12.46 aF at ss_cold (attempt
2). The row stays on the pending list with the CI run's figures.

Drawn front end
---------------

With the front end drawn and extracted, the summing nodes carry about
122 fF (pix) and 145 fF (sumb) of wiring where the schematic estimated 5 fF
each, and the noise rose at every corner. Each figure below is from a
scratch run of ``signoff sim signoff/column.toml fe_noise --corner C`` on
the extracted front end. The drawn schematic, without wire loads
(``--schematic``), gave 11.75 aF at tt with 860 fF on each node.

.. list-table::
   :header-rows: 1

   * - attempt
     - layout change
     - wiring on pix and sumb (fF)
     - noise at tt (aF)
   * - first cut
     - ports labelled at the left edge of the cell, shields next to the
       summing tracks
     - 147.0, 149.7
     - 12.65
   * - 5
     - summing tracks end at their last drop, one empty track between them
       and their vss shields
     - 124.5, 148.0
     - 12.57
   * - 6
     - input pair first in its row, next to the OTA's columns
     - 122.2, 145.2
     - 12.53
   * - 7
     - summing-channel pitch in the MIM array from 1.6 to 2.4 um (not kept)
     - 121.7, 144.9
     - 12.53

Attempt 6 was then followed by layout changes for fe_inl (see the failure
note on front-end linearity), which balanced the two summing nodes at
135.7 and 135.6 fF of wiring. On that layout (commit 565f5e1) the extracted
front end gives 12.54 aF at tt, 13.21 aF at ss_cold and 12.00 aF at ff_hot,
and cm_imbalance_noise 0.002, 0.82 and 0.88 aF. At tt the terms are
10.19 aF from the front-end OTA, 5.30 aF from the switches and 5.01 aF from
integrator 1, against 9.58, 4.86 and 4.75 aF on the drawn schematic, with
996 fF on each node against 860 fF.

- The wiring raises the summing nodes from 860 fF to 996 fF at tt. The OTA's noise gain and the switches' kT/C grow with
  them.
- Most of what is left is in the MIM array: its channel tracks and spines,
  which keep their capacitance to the substrate and vss however widely the
  shields are spaced (attempt 7), and the top plates' edges, 1.8 fF a unit,
  23 fF of it from the 13 balance units on sumb.
- A layout change alone cannot recover the 0.5 aF at tt and 1.3 aF at
  ss_cold. The levers are in the circuit, as listed above: integrator 1's
  capacitors twice as large or a smaller input pair.

The row now misses at tt and ss_cold on the extracted front end and stays on
the pending list.

Integrator 1's OTA and three pixels
-----------------------------------

The estimate now counts integrator 1's OTA, stored at the end of its p1,
and judges the worst of three pixels (method in the note on the noise
estimate). With the bench of commit d48838a the extracted front end gives 14.08 aF at tt,
14.72 aF at ss_cold and 13.53 aF at ff_hot, with 6.44, 6.76 and 5.95 aF from
integrator 1's OTA. That term is larger than the 3.2 to 5.8 aF expected by
hand, because the summing node of integrator 1 carries about 60 nV/√Hz of
white noise up to about 20 MHz, most of it from the fold sinks.

Levers
------

Each lever was predicted in the noise note before it was built, and each
run below is ``signoff sim signoff/column.toml fe_noise --corner ss_cold
--at temp=125`` on a scratch copy of the bench of commit d48838a with the change, on the
extracted front end unless marked. Figures are the worst of the three
pixels, in aF.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - fe_ota, fe_switches, int1, int1_ota, cm_imbalance
     - noise (predicted)
   * - 8
     - C2 at 6 units a side, Cs, Cd and Ci of integrator 1 at 13, 7 and 56
       units; the MIM array keeps its 5 by 9 core, with three C2a units and
       their point-mirrored C2b units made dummies
     - 9.30, 5.34, 3.86, 5.01, 1.66
     - 12.47 (12.4)
   * - 9
     - attempt 8 with integrator 1's Cs, Cd and Ci doubled (26, 14 and 112
       units)
     - 9.16, 5.34, 2.73, 3.70, 1.66
     - 11.58 (11.5)
   * - 10
     - attempt 8 with an output load of 30 MIM units a side on integrator
       1's outputs in place of the doubled capacitors
     - 9.30, 5.34, 3.86, 3.35, 1.66
     - 11.90 (11.9)
   * - 11
     - C2 back at 9 units, integrator 1 at 28, 10 and 80 units (lever 4
       alone), on a scratch copy
     - 10.41, 5.58, 3.70, 5.01, 1.64
     - 13.35 (13.3)
   * - 12
     - C2 at 9 units, integrator 1 as built, with 30 MIM units a side on its
       outputs, on a scratch copy of the same
     - 10.60, 5.58, 5.24, 4.36, 1.64
     - 13.79 (13.8)
   * - 13
     - input pair at W = 15, L = 0.5 um in place of 30 and 1 um, in every
       OTA, on the drawn schematic (``--schematic``) of a scratch copy of
       the same; the OTA's layout was not redrawn
     - 9.52, 5.02, 5.14, 6.93, 1.64
     - 13.80 against 14.19 on the same schematic (-0.4)

Attempts 9 and 10 ran with one ngspice worker in place of two, which changes
no figure. Every prediction held within 0.4 aF, so the equations in the
noise note can be used to plan the next change.

Attempt 8 also passed the layout checks: ``make layout-mim`` and ``make
layout`` gave 0 Magic and 0 KLayout DRC errors and an LVS match. Its
linearity did not hold:

- at the crossing fast and hot at 1.62 V with high MIM (``signoff sim
  benches/blocks.toml fe_transfer --corner ff_hot_low_supply``) fe_inl read
  0.0948% of full scale against 0.0327% with nine units, with side A's
  highest point at 1.076 V;
- at ff_hot (``signoff sim signoff/column.toml fe_transfer --corner
  ff_hot``, extracted, with attempt 9's integrator) fe_inl read 0.856%
  against 0.1205% in the CI run of commit 821d815. At low MIM C2 is 170 fF,
  so the 200 fF pixel takes side A down to 0.344 V, and the output steps
  shrink from 67.3 mV to 61.2 mV over the last three of the nine pixels:
  the OTA's output floor.

Six units were therefore taken out again. A smaller C2
needs an output stage with a lower floor (the NMOS cascode and fold sinks of
the OTA) or a swing shared by both sides. Seven units cannot be drawn on the
present map, because no two C2a units sum to the centre, and would still
take side A to about 0.40 V.


The drawn schematic of the design as it stands (``--schematic``, same
commit) gives 14.19 aF at ss_cold, with 10.15 aF from the front-end OTA and
6.69 aF from integrator 1's OTA, so the extraction adds about 0.5 aF.

Attempt 12 loads neither the front end nor its summing nodes, so its
front-end terms are those of the design. Its integrator loop and
common-mode loop were not run with the load, so it is not built.

Attempt 13 took the gate capacitance on each summing node from 120 to
30.5 fF and the front end's two terms fell as predicted, but integrator
1's OTA term rose by 0.24 aF instead of falling. With less gate capacitance
on its summing node its p1 feedback factor rises, and its noise with it.
The quarter-area pair doubles the pair's offset, which the front end stores
and integrator 1 chops. zero_offset was not run on it, the OTA is another
block's schematic and layout, and the gain is 0.4 aF, so it is not built.

Attempt 11 was not kept either. Its doubled Cs adds 14 units to the front
end's p2 load, and fe_inl at ff_hot (``signoff sim signoff/column.toml
fe_transfer --corner ff_hot``, extracted) read 0.1337% against 0.1205% in
the CI run of commit 821d815, a row that already misses through the slow
common-mode loop. It can be taken again once that loop is fixed, and so can
the larger front-end output load (lever 2, predicted at 10.2 aF with levers
1 and 4, but blocked by fe_inl for the same reason, see attempt 4).

Lever 3 (less balance on node B) was not built. Its prediction shows that
it gains about 0.15 aF and takes cm_imbalance at ff_hot with a 200 fF pixel
to about 3.5 aF, past that row's 2 aF. The imbalance term is the refresh
capacitors' kT/C times the imbalance, so a stronger common-mode loop does not
make it harmless.

The row stays unmet. On the design as it stands (the circuit of commit
79d5272) the best figure is 14.72 aF at ss_cold, and the best drawn attempt
is attempt 9 at 11.58 aF, which fails fe_inl at ff_hot.

With the common-mode loop of attempt 7 (note on the front end's
common-mode loop) the noise reads 14.09, 14.78 and 13.42 aF at tt, ss_cold
and ff_hot (``signoff sim signoff/column.toml fe_noise --corner C``,
extracted), and cm_imbalance 0.66, 1.19 and 1.30 aF. fe_inl is now met at
ff_hot with 0.018% to spare, which reopens the levers that it blocked (a
smaller C2 and a larger output load), although the crossing of slow
transistors, 125 C and 1.98 V with low MIM misses at 0.1038%. They were not tried again in this
revision.

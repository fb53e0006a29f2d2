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

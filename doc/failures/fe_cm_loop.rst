Front end's common-mode loop too weak in p2
===========================================

What we saw
-----------

The OTA's switched-capacitor CMFB holds the front end's summing nodes at
vcmi. In p2 ``cm_loop`` on the extracted front end of commit 79d5272 gave
8.6 dB at 1 kHz, a unity gain of 0.353 MHz and 110.9 degrees at ff_hot,
where the specification's budgets ask for 40 dB, 2 MHz and 45 degrees. In
p1 it gave 14.1 dB and 1.40 MHz. The drawn schematic without wire loads
(``--schematic``) gave 34.5 dB, 0.843 MHz and 89.8 degrees in p2 at ff_hot
on the same commit.

Cause
-----

- The output load of 60 MIM units on each output to vss (2.3 to 2.6 pF a
  side with the wiring) loaded the common-mode loop as much as the
  differential one, and put the loop's pole near 12 kHz.
- The CMFB amplifier (a 4/1 um pair into the diode M26) gave only 0.31 V/V
  from cms to ctl.
- The 15 fF sense capacitors lost most of their signal to the wiring on
  cms (28.4 fF, of which 8.0 fF to rb, 4.7 fF to ctl and 3.4 fF to the
  input pair's tail).
- On the flat extraction the loop bench moved the sense capacitors but left
  the couplings from pix and sumb onto cms on the summing nodes, and the
  tail, which follows the summing nodes, also reached cms. Both closed part
  of the loop around its break, which cut the figure at 1 kHz most.

Fix
---

This revision carries attempt 7, which is attempt 6 rebuilt with part of
the output load kept to vss.

- The output load is 24 units between outp and outn, 12 each way round,
  and 12 units from each output to vss. The differential load stays at
  2 x 24 + 12 = 60 units a side, as before, while the common mode sees 12
  units instead of 60.
- C1 to C4 are 3.7 um square (about 30 fF each), the most the noise budget
  gives a summing node.
- M24 and M25 are 8/0.5 um with their body on vdd. In attempt 6 the gain
  from cms to ctl was 0.60 at ff_hot, and the body effect kept M25 0.25 V
  above ctl.
- The cms column stands between the summing-node columns in the front end,
  so its wiring couples to pix and sumb (13.9 and 14.1 fF) and hardly to
  the tail (0.10 fF), ctl (0.27 fF) or rb (1.9 fF).
- A vss column follows the pix columns. The OTA's channel tracks follow
  the column order, and in the first layout of attempt 7 the outp track ran
  beside the cms track in the channel above the sinks and put 2.47 fF onto
  cms. With vss between them outp and outn reach cms with 0.27 and 0.26 fF.
- The loop bench moves each extracted coupling that lies in parallel with a
  moved sense capacitor (pix or sumb to cms) with the capacitor. Couplings
  from any other net onto cms stay.

The couplings onto cms are read from the flat extraction of this revision
(``signoff extract signoff/column.toml frontend``), summed over the net.

Attempts
--------

Each figure is the front end's p2 loop at ff_hot from ``signoff sim
signoff/column.toml cm_loop --corner ff_hot``, on the extraction unless the
row says ``--schematic``. Rows 1 to 3 are runs of the change before it was
committed. Attempts 1 to 6 were committed on a branch that was not kept, so
only their figures and the changes described here remain. Attempt 7 is the
circuit and layout of this revision (``-j 1``).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - 1 kHz (dB)
     - unity gain (MHz)
     - margin (deg)
     - worst integrator CM margin (deg)
   * - 1, ``--schematic``
     - 16/0.35 um pair on an etail body, 30 fF capacitors, differential
       load
     - 39.9
     - 6.54
     - 84.6
     - 56.1
   * - 2
     - the same, extracted, with the bench change
     - 21.9
     - 3.01
     - 90.7
     - 58.4
   * - 3
     - cms drawn between the summing nodes
     - 29.8
     - 3.56
     - 87.4
     - 58.4
   * - 4
     - NMOS cascodes at 10/1 um
     - 30.9
     - 3.72
     - 86.8
     - 52.7
   * - 5
     - 12/0.5 um pair on a vdd body, the cascodes of attempt 4
     - 31.3
     - 3.95
     - 84.6
     - 43.7
   * - 6
     - 8/0.5 um pair on a vdd body, cascodes back at 5/0.5 um
     - 30.0
     - 3.62
     - 85.6
     - 50.2
   * - 7
     - attempt 6 rebuilt, with 12 of the load units on each output moved to
       vss (24 between the outputs) and vss between the cms and output
       tracks
     - 30.1
     - 2.67
     - 87.0
     - 49.1

Attempts 1 to 4 were taken at a wrong operating point. The 16/0.35 um pair
has so little gate-source voltage that etail fell to 0.72 V at ff_hot, 36 mV
above ctl. M25 left saturation, the amplifier saturated and the summing
nodes settled at 0.65 to 0.74 V instead of 0.45 V. ``cm_loop`` still
measured a loop at that state, because its holds only check that the
frozen state is kept. ``fe_transfer`` showed it (summing nodes at 0.719 V
in p1, side B at 0.80 V). From attempt 5 on, the frozen state has the
summing nodes at 0.476 V in p1 and 0.483 V in p2 at ff_hot.

Two other column orders were extracted and not kept. With cms as the last
column, beside vcmi, the tail's coupling onto cms rose to 0.78 fF and the
load on cms to 17 fF. With the outputs' columns first, outn reached cms
with 2.6 fF through the front end's drops.

Attempt 7 by corner
-------------------

``signoff sim signoff/column.toml cm_loop --corner C -j 1`` and
``signoff sim signoff/column.toml fe_transfer --corner C -j 1`` on the
extraction of this revision. The integrators' figure is the worst of their
four loops.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - front end, p2: 1 kHz (dB), unity gain (MHz), margin (deg)
     - 32.2, 3.24, 86.5
     - 32.4, 3.58, 86.9
     - 30.1, 2.67, 87.0
   * - front end, p1: 1 kHz (dB), unity gain (MHz), margin (deg)
     - 34.1, 7.95, 76.9
     - 34.0, 8.54, 76.0
     - 31.8, 6.70, 77.9
   * - integrators, worst margin (deg)
     - 49.67 (integrator 1, p1)
     - 52.03 (integrator 1, p1)
     - 49.06 (integrator 1, p1)
   * - integrators, 1 kHz (dB)
     - 47.9 to 48.4
     - 45.6 to 46.6
     - 45.1 to 45.8
   * - fe_inl (% of full scale)
     - 0.0212
     - 0.0096
     - 0.0816
   * - summing nodes' p1-to-p2 step over the nine pixels (mV)
     - 3.51 to 4.58
     - 1.36 to 2.11
     - 4.91 to 6.64
   * - p2 output common mode against vcm (mV)
     - 16.86
     - 14.88
     - 23.01
   * - side B lift (mV)
     - 17.12
     - 8.47
     - 25.07

The p2 unity gain falls from attempt 6's 3.6 to 5.0 MHz to 2.7 to 3.6 MHz,
because the 12 units to vss load the common mode again, and stays above its
2 MHz row at every corner. The figure at 1 kHz is that of attempt 6 within
0.2 dB and still misses 40 dB. With the faster CMFB pair the integrators'
common-mode loops gain about 6 dB at 1 kHz at ff_hot (45.1 to 45.8 dB
against 38.9 to 39.6 dB on the main branch), and their worst margin falls
from 64.9 to 49.1 degrees, above the 45 degrees of cm_phase_margin.

The step of the summing nodes moves by 1.08, 0.75 and 1.73 mV over the
pixel range (``cm_step_spread_mv`` at tt, ss_cold and ff_hot), against
2.17, 1.43 and 4.68 mV on the main branch.

``signoff sim signoff/column.toml fe_noise --corner ss_cold -j 1`` (at
125 C, as the noise row asks) gives 14.78 aF, against 14.72 aF on the main
branch (note on the noise estimate). The front-end OTA's term reads 10.56 to
10.71 aF over the three pixels (10.60 aF in that note's table), and the
refresh noise through the nodes' imbalance falls from 1.64 to 1.19 aF. The
worst pixel is now 200 fF.

``signoff sim signoff/column.toml int_loop --corner ff_hot -j 1`` gives
the integrators' differential margins as 84.41 and 79.77 degrees (84.40
and 79.16 in the README's CI run of the main branch).

``signoff run signoff/frontend.toml -j 1`` ends in SIGNOFF PASS (Magic and
KLayout DRC, LVS, extraction, the c2b_unit_on_vss fault). Its ``fe_loop``
gives the front end's differential margin as 85.2, 83.1 and 85.8 degrees
(tt, ss_cold, ff_hot) against the 55 degrees of fe_phase_margin, and
``signoff sim signoff/column.toml fe_loop --corner ff_hot -j 1`` gives the
same 85.77 degrees.

Outputs in the non-overlap windows
----------------------------------

From the end of p1 (s1 opens) to p2d (the C2 output switches close), and
from p2d back to p1, the common-mode loop is open, because neither s1 nor
C2 ties the outputs to the sensed summing nodes. The OTA's imbalance
current I then charges each output's capacitance to vss. Over a window of
length t the common mode moves by I t / (Cp + N Cu), where Cp is the
wiring, junction and sampling capacitance of one output, N the load units
from it to vss and Cu one unit. The load between the outputs carries no
common-mode charge. The review's schematic runs without wire loads, where
Cp is small, reached 1.6 V (finding 31).

The drift was measured with a scratch deck that was not kept:
fe_transfer's circuit (the extracted front end with integrator 1 as its
load and the zero-input bit pattern) at a 200 fF pixel for ten cycles, with
KLU, the corner's reltol of 3e-4 and a 2 ns step limit, one run for each
row. outp and outn are read over the last three windows of each kind. The
rows with 0 and 6 units are the extraction of attempt 7 with those load
units to vss removed from its netlist, so they keep the 24 units between
the outputs.

.. list-table::
   :header-rows: 1

   * - units to vss a side
     - corner
     - window p1 to p2d (ns)
     - common-mode drift in it (mV)
     - outputs in any window (V)
   * - 0
     - ss_cold
     - 88
     - 256 to 260
     - 0.409 to 0.808
   * - 6
     - ss_cold
     - 88
     - 151 to 156
     - 0.433 to 0.802
   * - 12
     - ss_cold
     - 88
     - 106 to 128
     - 0.442 to 0.763
   * - 12
     - ff_hot
     - 34
     - 18 to 22
     - 0.433 to 0.780

The window from p2d back to p1 is shorter (54 ns at ss_cold) and moves the
common mode by 15 to 50 mV over the three loads. The long window at ss_cold
sets the choice. Fitted to the rows with 0 and 12 units (Cu about 39 fF at
cap high), the drift there is about 98 fC a side (I of about 1.1 uA over 88
ns) on Cp of about 0.38 pF, so the extraction stays inside the switches'
0.3 to 1.5 V range even with no unit to vss. We kept 12 units a side, which
holds the drift to about 0.13 V at ss_cold with a 200 fF pixel and leaves
the unity gain above its row at ff_hot. Fewer units would raise the unity
gain (3.62 MHz with none in attempt 6) but leave the window to the wiring
alone.

Read cost
---------

One gap of ``column_read`` at ss_cold (2 um, 200 fF) was run from the
bench's own deck text in ``benches/column_read.py``, cut to 40 cycles (4 in
reset, 8 settling, 28 of the window), with the corner's models and options
as ``signoff sim`` writes them. One run took the extraction of the main
branch's front end and the other that of attempt 7, both at the same time
on the same machine, one ngspice process each, and both reached the end of
the run. The figure is the user CPU time of each process.

.. list-table::
   :header-rows: 1

   * - front end
     - CPU time (s)
   * - main branch (commit 8a2f9d9), 60 units to vss a side
     - 563
   * - attempt 7
     - 508
   * - attempt 7 with no unit to vss (second pair)
     - 472
   * - attempt 7 (second pair)
     - 446

Attempt 7 reads about 10% faster than the main branch, so the split load
does not make the read slower. A second pair of runs, made later under
another load of the machine, set attempt 7 against the same extraction
with its 24 units to vss removed (the rows with 0 units above). The
variant took 6% more CPU, not twice as much. The CI run of attempt 6 that
took twice the CPU also carried the resized ``switch_boot``, so the cause
of that slow read is not settled, but on this extraction taking the load
off vss does not double the read.

What is left
------------

The loop gain at 1 kHz misses 40 dB on the extraction. Tian's probe at the
sense ports gives T/(1 + Ti) when a second path Ti around the same amplifier
stays closed, so the figure at low frequency is capped near the ratio of
the sensed path to that second path, however large T grows. The outputs
still reach cms with 0.26 and 0.27 fF, against about 88 fF of sense
capacitance that sees the outputs through C2 at about a third. In a copy of
the p2 deck of attempt 3, removing those two couplings raised the figure
from 29.8 to 37.7 dB, and removing every coupling onto cms from a moving
net gave 39.0 dB, while the unity gain stayed at 3.6 MHz. The rest of the
shortfall is the loop's own gain at ff_hot: the drawn schematic gives
39.9 dB. Those couplings are real paths of the loop, which add to the hold
of the summing nodes rather than take from it, but the bench can't break
them at the sense ports, so they stay in the figure.

The couplings that remain come from the crossings of the cms tracks over
the output columns in the OTA's column field. Any column order crosses one
with the other, because every track runs from its column to its devices,
so the layout lever is spent. The other lever is more low-frequency gain in
the amplifier that doesn't move the integrators' crossovers. Longer
cascodes were not tried again in attempt 7, because the NMOS cascodes at
10/1 um of attempt 4 gave 1.1 dB and cost 5.7 degrees of integrator margin,
and the integrators' worst margin is now 49.1 degrees.

Attempt 6: front-end transfer
-----------------------------

``signoff sim signoff/column.toml fe_transfer --corner C`` on the
extraction of attempt 6:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - fe_inl (% of full scale)
     - 0.0266
     - 0.0114
     - 0.0823
   * - summing nodes' p1-to-p2 step over the nine pixels (mV)
     - 4.33 to 5.40
     - 0.86 to 1.71
     - 5.44 to 7.32
   * - p2 output common mode against vcm (mV)
     - 18.61
     - 13.72
     - 24.48
   * - side B lift (mV)
     - 19.30
     - 7.31
     - 26.97

On commit 79d5272 the step ran from 2.92 to 7.60 mV at ff_hot and fe_inl
read 0.1205% at ff_hot, 0.0369% at tt and 0.0323% at ss_cold. The step now moves by 1.9 mV over the pixel range at ff_hot
instead of 4.7 mV, but an offset of about 4.5 mV stays at tt and ff_hot
(ss_cold reads 0.86 to 1.71 mV).
It is about what the charge that M21 puts on cms when it opens at the end
of p1 would give (some 0.5 fC on about 110 fF), which the loop then
corrects in p2 by moving the summing nodes. It was not traced further.

Attempt 6: loop figures by corner
---------------------------------

``signoff sim signoff/column.toml cm_loop --corner C`` on the extraction of
attempt 6. The integrators' figure is the worst of their four loops.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - front end, p2: 1 kHz (dB), unity gain (MHz), margin (deg)
     - 32.1, 4.46, 84.9
     - 32.2, 4.96, 85.6
     - 30.0, 3.62, 85.6
   * - front end, p1: 1 kHz (dB), unity gain (MHz), margin (deg)
     - 34.0, 10.42, 73.8
     - 33.9, 11.27, 73.7
     - 31.7, 8.67, 75.0
   * - integrators, worst margin (deg)
     - 50.57 (integrator 1, p1)
     - 53.14 (integrator 1, p1)
     - 50.16 (integrator 1, p1)

``fe_loop`` at any corner and ``int_loop`` were not run on this commit.

Status
------

Until this revision the main branch kept the circuit and layout of commit
79d5272 with the bench changes above (the loop bench's moved couplings, the
spread of the summing-node step, the own rows). With the loop bench that
moves the parallel couplings that circuit reads 18.1, 19.1 and 16.1 dB at 1
kHz and 0.558, 0.636 and 0.444 MHz in p2 (tt, ss_cold, ff_hot, scratch
``cm_loop`` runs). Attempt 6 was not built there: in the one clean-clone CI
run of the merged column (attempt 6 with the resized ``switch_boot``) the
read's ss_cold gaps had each taken over 50 minutes of CPU when the run was
stopped, against about 24 minutes before. In that run ``fe_transfer`` read
fe_inl 0.0320, 0.0109 and 0.0805% (tt, ss_cold, ff_hot) and
``frontend.toml`` ended in SIGNOFF PASS.

This revision carries attempt 7. It meets fe_cm_unity_gain and fe_inl at
the three corners and misses fe_cm_gain_1khz by 7.6 to 9.9 dB. Beside the
runs above, scratch runs on it gave zero_offset 5.50% at 3 sigma of 20
samples at tt (``column_offset``), noise 14.09 and 13.42 aF at tt and
ff_hot (``fe_noise``), integrators' margins of 86.54 and 81.02 degrees at
tt and 90.23 and 81.98 at ss_cold (``int_loop``), and met every
``cold_start`` row at the three corners. ``make read`` on a clean clone
of this revision gave read_typical 6.70%, read_linearity 0.373% and
model_agreement 0.338% at tt (0.0149% and 0.079% on the front end of
commit 3595ac9). The transistors' density at the fourth of the five read
points sits 0.0010 above the model's, where the other points agree within
0.0001, so the read bends at that point. It was not traced; the note on
the extracted read describes how a read point near a locked bit pattern
can bend. ``model_sndr`` at ff_hot gave 59.6 dB. The planted fault ``c2_phases_swapped`` drove fe_inl to 16.2,
57.0 and 3.65% (tt, ss_cold, ff_hot). Not run on it through CI, and not
run at all: ``column_current``, ``switch_stress`` (the switch is
unchanged), the read at ss_cold and ff_hot and ``make capm-shield``.

Amplifier gain, not run
-----------------------

We planned an attempt that keeps the output load to vss and gives
the CMFB amplifier real gain: a fixed sink beside the diode M26 takes most
of M25's current, and M26 is narrowed in the same ratio, so ctl keeps its
operating point while its small-signal load falls about tenfold. With
about 0.3 pF on ctl that keeps the ctl pole near 5 MHz. It was not built,
for two reasons found while sizing it.

- The OTA cell is shared with both integrators, whose common-mode loops
  already cross at 6.4 to 13.1 MHz with 64.9 to 75.4 degrees and read 38.9
  to 39.6 dB at 1 kHz (``signoff sim signoff/column.toml cm_loop --corner
  ff_hot`` on commit 3595ac9; the front end read 16.1 dB, 0.444 MHz and
  98.1 degrees in p2 in the same run). A tenfold gain would carry them past
  the ctl pole. The change needs a front-end variant of the amplifier, and
  the drawn front end then needs its own OTA subcircuit for LVS.
- By the probe effect described above, the figure at 1 kHz is capped by
  the couplings onto cms from nets that the bench can't break, and a
  larger amplifier gain raises those paths as much as the sensed one. The
  layout must first keep the output tracks off cms, which attempt 7 did as
  far as the column order allows (0.26 and 0.27 fF remain).

It also needs its own fresh review before it is built, which it has not had.

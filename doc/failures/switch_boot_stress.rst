Bootstrapped switch overstress and turn-off charge
=================================================

What we saw
-----------

The first ``switch_boot`` held the gate of its top-plate PMOS (M4) at
``enb``, so in the on phase M4 had 0 V on its gate while its source and
n-well sat at the boosted top plate. The bottom-plate device M3 and the main
switch M7 had the boosted gate over a p-well at vss. Over a cycle at ff_hot
the largest voltage across any gate oxide or channel was 2.83 V on a 1.8 V
device.

At turn-off M1 pulled the bottom plate down on the same edge that discharged
the gate, while M3, its gate still boosted, joined the bottom plate to ``in``.
With ``in`` floating on 300 fF, each turn-off took 13 fC from it at an input
of 0.3 V and 41 fC at 1.5 V (ff_hot).

Cause
-----

- Nothing in the cell followed the bottom plate with the gate of M4, so its
  oxide saw the boost plus the input.
- NMOS devices with the boosted gate had their body at vss.
- The only path from the bottom plate to ``in`` was gated by the switch gate
  itself, so it stayed open until the gate had fallen, and the bottom-plate
  reset drew its current from ``in`` through it.

Fix
---

- The gate of M4 (node ``x``) is pulled to the bottom plate in the on phase
  by M10, started at turn-on by M12 behind the protective M11, and held at
  the top plate by M9 and at vdd by a weak M15 while off. Without M15 the
  cell could latch with the gate at 0.67 V through the off phase, because M10
  then kept ``x`` low and M4 kept feeding the gate.
- M3, M10 and M7 sit in one p-well over deep n-well, tied to the bottom
  plate. Their body follows ``in`` while on and vss while off. The well is
  estimated at 5 fF to vdd.
- The bottom plate reaches ``in`` through M3 in series with a clocked
  transmission gate (M13, M8). The clocks open the transmission gate at the
  first edge of turn-off, before the gate falls. M3 keeps the bottom plate
  at vss at turn-on until the gate is up, so the top plate is not lifted
  before M4 conducts. M14 holds the node between them at the bottom plate
  while off.
- M1 is widened to 1 um, which limits the undershoot of the bottom plate
  while the top plate falls at turn-off.

The cell grows from 7 to 15 transistors and keeps its 25 um2 MIM capacitor.

Results
-------

From ``switch_stress`` and ``switch_ron`` run one corner at a time with
``signoff sim benches/blocks.toml``, on the schematic of commit aed96f5 and,
for the old cell, of commit a4ceffe. These are scratch runs, not a CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - old cell
     - new cell
   * - ``stress_max_v`` (V)
     - ff_hot
     - 2.832
     - 1.997
   * - ``stress_max_v`` (V)
     - tt
     - 2.847
     - 1.844
   * - ``stress_max_v`` (V)
     - ss_cold
     - 2.774
     - 1.893
   * - ``qoff_in_fc`` (fC)
     - ff_hot
     - -41.1
     - -7.7
   * - ``qoff_in_fc`` (fC)
     - tt
     - -29.8
     - -4.9
   * - ``qoff_in_fc`` (fC)
     - ss_cold
     - -21.6
     - -5.1
   * - ``qoff_out_fc`` (fC)
     - ff_hot
     - -4.35
     - -4.75
   * - ``qoff_out_fc`` (fC)
     - tt
     - -3.85
     - -4.89
   * - ``qoff_out_fc`` (fC)
     - ss_cold
     - -2.95
     - -5.06
   * - on-resistance (ohm), 0.3 to 1.5 V
     - tt
     - 378 to 546
     - 380 to 436
   * - on-resistance (ohm), 0.3 to 1.5 V
     - ss_cold
     - 380 to 658
     - 378 to 450

The on-resistance ratio at ss_cold falls from 1.73 to 1.19, because the
switch no longer has body effect.

Open points
-----------

- At ff_hot the worst device (M4) reaches 1.997 V, which leaves 3 mV to
  the 2.0 V limit. It occurs 0.5 ns into the turn-on edge, from x to the
  gate of M7.
- At tt and ss_cold the worst figure is above that corner's supply but
  below the ff_hot figure. At ss_cold it is M5, the cascode of the gate
  reset, at 1.89 V across its channel at an input of 1.5 V, because its
  source sits near vdd less a cold threshold while the gate is boosted.
- The charge left on a floating ``out`` grows by up to 2.1 fC (ss_cold). We
  have not separated its parts. The likely cause is the channel charge of
  M7, which has a lower threshold now that its body follows the input.

Stress when cold and when closing across a voltage
==================================================

What we saw
-----------

The cell above passed 2.0 V at the fast corner when cold, and when it
closed with its two sides unequal. Every device of the cell spans the full
supply in one phase, so at 1.98 V any node that leaves the rails by more
than 20 mV overstresses a device.

Voltage that the switches close across
--------------------------------------

We read the 32 instances in the netlists of the front end, its OTA and both
integrators, and measured each one in a short transient of the column
(``switch_closing`` in ``benches/blocks.toml``: 3 cycles of reset and 24
cycles with a 200 fF pixel, the front end extracted). The bench takes the
voltage from ``in`` to ``out`` at every rising edge of the switch's enable
after reset, and the output reset switches at their one closing on the
supply ramp.

.. list-table::
   :header-rows: 1

   * - switch
     - tt, new cell
     - ss_cold, old cell
     - ff_hot, old cell
   * - DAC plates shorted in p2 (``xsdac``, integrator 2)
     - 1.53 V
     - 1.42 V
     - 1.52 V
   * - chopper at integrator 1's output (``xcopb``)
     - 0.63 V
     - not kept
     - 0.75 V
   * - sampling capacitors shorted in p1 (``xsshort``, integrator 2)
     - 0.32 V
     - not kept
     - 0.67 V

The DAC switch closes across the two plates that p1 drove to ``vrefp`` and
``vrefn``, pushed a little further apart by the step of the sampling
capacitors' right-hand plates. At its closing its terminals lie between
0.08 and 1.64 V (ff_hot, old cell). This is the largest voltage in the column, larger than the
0.6 V of the chopper. The ff_hot and ss_cold figures come from
``signoff sim benches/blocks.toml switch_closing --corner ff_hot`` (and
``--corner ss_cold``) on the cell of commit 79d5272 with the deck of commit
d48838a (at ss_cold with an earlier copy of the deck that printed no
terminal levels). The tt column is from a first run of that deck on the resized cell (``--corner tt``). The new cell closes
across 1.53 V at tt, still under the 1.55 V of the stress bench. We have not
run the new cell at ss_cold and ff_hot. For the old cell at ss_cold only the
largest figure was kept.

``switch_stress`` now closes ten more instances with the floating side
pulled, in each off phase, 1.55 V (1.52 V rounded up) below or above the
driven side, within the rails. Its row is judged at ff, 1.98 V, at -40 and
125 C.

Cause
-----

- At turn-on, M4 moves the charge of the gate node (about 15 fF) from the
  top plate. The bottom plate must supply the same charge, but M1 is
  letting go as ``enb`` falls and the path from ``in`` through M13, M8 and
  M3 is only starting to conduct. The bottom plate, and with it ``x`` and
  ``xlow``, fell to -0.07 V with equal sides and to -0.11 V with ``in``
  floating low (ff, -40 C). M11, M12 and M15 then saw the supply plus the
  dip.
- The falling ``enb`` and the falling ``x`` kick the gate node below vss
  before M4 conducts, by 15 to 35 mV, which M5 and M2 see.

Fix
---

- M4 is weaker (0.42/0.3 um), so the gate charges over a few nanoseconds
  and the current that the bottom plate must supply is small.
- M2 is shorter (L = 0.3 um), so vdd feeds the top plate while the gate
  charges. At L = 0.15 um it leaked the boost away at ff_hot (1.67 V at
  an input of 0.3 V but 1.01 V at 1.5 V, ``switch_ron`` at ff_hot).
- M1 is doubled (W = 2 um), which holds the bottom plate at both edges.
- M6 is short (0.42/0.15 um), which halves the charge it leaves on the gate
  at turn-on. M9 is shortened to 0.5 um, which halves its coupling from
  ``x`` to the gate.
- M11 and M12 are widened to 1 um.

The cell keeps its 15 transistors.

Results
-------

Runs of ``signoff sim signoff/column.toml switch_stress`` and
``signoff sim benches/blocks.toml switch_ron`` on the schematic. The old
cell is that of commit 79d5272, run with the bench of commit d48838a. The
new cell is the resized one, on a branch that was not kept. These are single runs, not a CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - old cell
     - new cell
   * - ``stress_max_v`` (V)
     - ff, 1.98 V, 125 C
     - 2.0587
     - 2.0004
   * - ``stress_max_v`` (V)
     - ff, 1.98 V, -40 C
     - 2.0809
     - 2.0025
   * - ``stress_equal_v`` (V), equal sides
     - ff, 1.98 V, 125 C
     - 2.0031
     - 1.9982
   * - ``stress_equal_v`` (V), equal sides
     - ff, 1.98 V, -40 C
     - 2.0349
     - 2.0012
   * - ``stress_across_v`` (V), across 1.55 V
     - ff, 1.98 V, 125 C
     - 2.0587
     - 2.0004
   * - ``stress_across_v`` (V), across 1.55 V
     - ff, 1.98 V, -40 C
     - 2.0809
     - 2.0025
   * - ``qoff_out_fc`` (fC)
     - ff, 1.98 V, 125 C
     - -4.78
     - -4.88
   * - ``qoff_out_fc`` (fC)
     - ff, 1.98 V, -40 C
     - -4.77
     - -4.63
   * - ``qoff_in_fc`` (fC)
     - ff, 1.98 V, 125 C
     - -7.56
     - -11.36
   * - ``qoff_in_fc`` (fC)
     - ff, 1.98 V, -40 C
     - -6.02
     - -7.95
   * - on-resistance (ohm), 0.3 to 1.5 V
     - ss_cold
     - 378 to 450 (ratio 1.19)
     - 403 to 498 (ratio 1.23)

The stress figures of the new cell at 125 C come from a run of the row at
ff_hot alone, and those at -40 C from ``--at temp=-40``. The old cell's
come from one run of the row, which covers both temperatures.

Open points
-----------

- The row is still missed, by 0.4 mV at 125 C and 2.5 mV at -40 C. The
  worst device is M5 or M2 at turn-on, from the gate's dip below vss.
- The charge left on a floating ``in`` at 125 C grows from -7.56 to
  -11.36 fC, which breaks the rule that it must not grow. With M6 back at
  0.5/0.5 um the stress rises to 2.0157 V and the charge stays at
  -10.87 fC (the same commit with that one change), so M6 is not the cause.
  We have not yet found which of the other changes is. At -40 C it grows
  from -6.02 to -7.95 fC.
- The on-resistance at ss_cold stays within 2:1 but its ratio grows from
  1.19 to 1.23, and the boost at an input of 1.5 V falls from 1.23 to
  1.17 V, because the weaker M4 charges the gate more slowly at 1.62 V.
- The bench steps at most 0.2 ns. A scratch run of the new cell alone at
  0.1 ns gave up to 2.0055 V, so the bench's figure may read a few
  millivolts low.

Status on the main branch
-------------------------

The resized cell is not built. It still misses the row, it raises the
charge left on a floating input, and it was never run in a whole column
read: in the one clean-clone CI run of the merged column (a merge that was not kept,
with the common-mode loop change below it) the read's ss_cold gaps had
taken over 50 minutes of CPU each when the run was stopped, against about
24 before, and the two changes were not separated. The main branch keeps
the cell of commit 79d5272 with the new bench and row, which read 2.0587 V
at 125 C and 2.0809 V at -40 C across 1.55 V (the old cell's column of the
table above). The resized cell stays on record here as the attempt, with
its figures, for the next revision.


A candidate cell with margin
===========================

What we saw
-----------

We ran a scratch copy of the row's deck on the resized cell with the
waveforms kept (see Attempts), and found four separate ways in which a node
leaves the rails. Each one puts a device over 1.98 V by the size of the
excursion.

- At turn-on the gate node dips 15 to 22 mV below vss while ``x`` falls.
  M9 is on at that moment, so its channel couples the fall of ``x`` into
  the gate, and only M5 and M6, whose gate ``enb`` is half way down, hold
  the gate. M2 (gate to source) and M5 see the dip.
- With the original M4 (1/0.15) the gate charges within 0.5 ns, while M1
  lets go of the bottom plate and before M3 joins it to ``in``. The bottom
  plate then floats and supplies the gate's charge itself, and falls to
  -0.09 V when ``in`` floats at 0 V (instances 21 to 25). The weak M4 of
  the resized cell avoids this, and it must stay weak. With M4 at L = 0.15
  or 0.2 um the dip returns (attempts d2, d3 and e1 below).
- When ``in`` floats high (1.85 to 1.98 V, instances 26 to 30), the
  transmission gate (M13, M8) opens at turn-on while M14 still joins
  ``link`` to the bottom plate and M1 is letting go. Current from ``in``
  lifts the bottom plate, and through C1 the top plate rises above vdd,
  which M2 sees from gate to drain.
- At turn-off the gate falls by 2.8 V in about 0.5 ns and couples ``x``
  below vss through M4, M9 and M10, once M10 has let go and before M15
  pulls ``x`` up.

The charge left on a floating ``in`` grew in the resized cell because of
M1 at W = 2 um. The likely mechanism is that M1 pulls the bottom plate down
at turn-off while M4 is still on, so the top plate and the gate follow it.
A stronger M1 then makes the gate fall faster, and M7 sends more of its
channel charge to the floating side. With M1 back at 1 um the charge at
125 C falls from -11.4 to -7.0 fC (attempt r_m1w1).

Candidate cell
--------------

Starting from the resized cell:

- M1 goes back to W = 1 um, for the turn-off charge.
- M5 is widened to 1 um and M6 is 0.5/0.15 um, so the gate is held more
  firmly while ``x`` falls. A wider M6 holds it better still but raises
  the charge left on a floating ``out`` (attempts c1 to c12).
- M9 is shortened to 0.4 um, which cuts its coupling from ``x`` to the
  gate. At 0.3 um (attempt c14) the row had 10 mV to spare, but the boost
  at ss_cold with low MIM capacitance fell so far that the on-resistance
  ratio there reached 2.12.
- M14 is lengthened to 0.5 um and M8 narrowed to 0.42 um, so little
  current flows from a high ``in`` into the bottom plate while both
  conduct at turn-on. M14 at L = 1 um lets enb pull ``link`` 16 mV below
  vss (attempt c8).
- M15 is shortened to 0.3 um, so it pulls ``x`` up sooner at turn-off.

The other sizes of the resized cell stay (M4 0.42/0.3, M2 L = 0.3, M11 and
M12 W = 1). The cell keeps its 15 transistors and its capacitor.

.. list-table::
   :header-rows: 1

   * - device
     - main (79d5272)
     - resized
     - candidate
   * - M1
     - 1/0.15
     - 2/0.15
     - 1/0.15
   * - M2
     - 1/0.5
     - 1/0.3
     - 1/0.3
   * - M4
     - 1/0.15
     - 0.42/0.3
     - 0.42/0.3
   * - M5
     - 0.5/0.15
     - 0.5/0.15
     - 1/0.15
   * - M6
     - 0.5/0.5
     - 0.42/0.15
     - 0.5/0.15
   * - M8
     - 1/0.15
     - 1/0.15
     - 0.42/0.15
   * - M9
     - 0.42/1
     - 0.42/0.5
     - 0.42/0.4
   * - M11, M12
     - 0.42/0.15
     - 1/0.15
     - 1/0.15
   * - M14
     - 0.42/0.15
     - 0.42/0.15
     - 0.42/0.5
   * - M15
     - 0.42/0.5
     - 0.42/0.5
     - 0.42/0.3

Results
-------

Runs of the row's bench and of ``switch_ron`` on the schematics of main's
cell (the cell of 79d5272, as on commit 3595ac9), of attempt c14 and of the
candidate (c14 with M9 at L = 0.4 um). Both new cells were committed on a
branch that was not kept, so their sizes are those of the table above.
These are single scratch runs, not a CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - condition
     - main's cell
     - c14
     - candidate
   * - ``stress_max_v`` (V)
     - ff, 1.98 V, 125 C
     - 2.0587
     - 1.9896
     - 1.9910
   * - ``stress_max_v`` (V)
     - ff, 1.98 V, -40 C
     - 2.0809
     - 1.9890
     - 1.9924
   * - ``stress_equal_v`` (V), equal sides
     - ff, 1.98 V, 125 C
     - 2.0031
     - 1.9873
     - 1.9893
   * - ``stress_equal_v`` (V), equal sides
     - ff, 1.98 V, -40 C
     - 2.0349
     - 1.9872
     - 1.9896
   * - ``qoff_out_fc`` (fC)
     - ff, 1.98 V, 125 C
     - -4.78
     - -4.74
     - -4.77
   * - ``qoff_out_fc`` (fC)
     - ff, 1.98 V, -40 C
     - -4.77
     - -4.54
     - -4.58
   * - ``qoff_in_fc`` (fC)
     - ff, 1.98 V, 125 C
     - -7.56
     - -6.19
     - -6.21
   * - ``qoff_in_fc`` (fC)
     - ff, 1.98 V, -40 C
     - -6.02
     - -5.19
     - -5.36
   * - on-resistance (ohm), 0.3 to 1.5 V
     - ss_cold
     - 379 to 450 (ratio 1.19)
     - 434 to 567 (ratio 1.31)
     - 443 to 583 (ratio 1.32)
   * - on-resistance (ohm), 0.3 to 1.5 V
     - tt
     - 380 to 436 (ratio 1.15)
     - 445 to 567 (ratio 1.28)
     - 419 to 513 (ratio 1.22)
   * - on-resistance (ohm), 0.3 to 1.5 V
     - ff_hot
     - not run
     - 413 to 541 (ratio 1.31)
     - 409 to 498 (ratio 1.22)
   * - on-resistance (ohm), 0.3 to 1.5 V
     - ss_cold_cap_low
     - 439 to 614 (ratio 1.40)
     - 600 to 1269 (ratio 2.12)
     - 534 to 962 (ratio 1.80)
   * - ``boost_min_v`` (V), gate less input at 1.5 V
     - ss_cold
     - 1.23
     - 1.12
     - 1.11
   * - ``stress_max_v`` (V)
     - tt
     - not run
     - 1.8175
     - 1.8213
   * - ``stress_max_v`` (V)
     - ss_cold
     - not run
     - 1.7340
     - 1.7612

The commands were:

- ``signoff sim signoff/column.toml switch_stress --corner ff_hot --out
  /tmp/sw8/...`` for each cell (both temperatures in one run);
- ``signoff sim benches/blocks.toml switch_ron --corner ss_cold`` (and
  ``tt``, ``ff_hot``, ``ss_cold_cap_low``) for c14 and the candidate;
- ``signoff sim benches/blocks.toml switch_stress --corner tt`` (and
  ``ss_cold``) for c14 and the candidate.

Main's on-resistance comes from ngspice on a copy of the deck that signoff
wrote for the new cell's ``switch_ron`` run, with main's cell in place of
the new one. The ss_cold_cap_low run used signoff's ngspice start-up file
(``set ngbehavior=hsa``), the ss_cold and tt runs did not. They agree with
the earlier bench runs of that cell (378 to 450 and 380 to 436 ohm).

At tt the worst device of the candidate is M2 (1.8213 V at a 1.8 V
supply). At ss_cold it is M5 across its channel (1.7612 V at 1.62 V), as in
the earlier cells, because its source sits a cold threshold below vdd while
the gate is boosted. Both stay below the ff figure that the row judges.

The bench steps at most 0.2 ns. For c14 the scratch deck described below
gave 1.9893 and 1.9897 V at that step, 1.9924 V at both temperatures at
0.1 ns and 1.9928 and 1.9940 V at 0.05 ns, so the bench reads about 4 mV
low. The candidate gave 1.9929 and 1.9910 V at 0.2 ns and 1.9953 and
1.9948 V at 0.1 ns in the same deck, so its true figure is near 1.996 V,
4 mV inside the row.

Attempts
--------

About thirty attempts were ranked on a scratch copy of the row's deck with
12 of its 30 instances, which read within 1 mV of the full bench for the
last cells and 9 mV low for main's cell. Neither that copy nor its script
was kept. The attempts showed that M4 must stay weak (at L = 0.15 or
0.2 um the bottom plate dips again), that M1 at W = 2 um caused the larger
charge on a floating input, and that the length of M9 sets the boost at
ss_cold with low MIM capacitance: at L = 0.3 um (c14) the on-resistance
ratio at that crossing reached 2.12, at 0.4 um 1.80. The layout script was
redrawn with the candidate's sizes on the same branch (cell 0.65 um
narrower), with Magic and KLayout DRC clean and LVS matched, alone and in
the front end.

In the column
-------------

``signoff sim signoff/frontend.toml fe_loop --corner ss_cold`` on the front
end with the cell of attempt c14 gave no p2 margin: the loop gain was 0.48
at 1 kHz. In its frozen p2 state the front end's outputs sat at 0.12 and
1.60 V, and C2a's plate at 0.39 V, apart from its output at 1.60 V. The
switch that joins them had not closed, with its input that close to the
1.62 V supply, so the front end stayed railed after the supply ramp. The
same run on the candidate gave 83.99 degrees, with a frozen state like
that of main's cell. No other column bench was run with either cell.

The candidate in the column
---------------------------

The candidate and two variants of it were drawn into the front end (Magic
and KLayout DRC clean, LVS matched, alone and in the front end) and run in
``fe_transfer`` on the extraction, with integrator 1's switches from the
same schematic (``signoff sim signoff/column.toml fe_transfer --corner C
-j 1`` in a scratch worktree).

.. list-table::
   :header-rows: 1

   * - M9 (um)
     - stress_max_v at ff_hot, -40 / 125 C (V)
     - fe_inl tt (%)
     - fe_inl ss_cold (%)
     - fe_inl ff_hot (%)
   * - 0.42/0.4 (the candidate)
     - 1.9924 / 1.9910
     - 111.5
     - 3.245
     - not run
   * - 0.42/0.5
     - 1.9965 / 1.9932
     - 0.0194
     - 0.0122
     - 0.0837
   * - 0.42/1 (the cell of 79d5272, built)
     - 2.0809 / 2.0587
     - 0.0212
     - 0.0096
     - 0.0816

What fails. In a scratch copy of the ss_cold deck that keeps the gates of
the front end's ten bootstrapped switches, with the candidate the gates
of the five switches that share one clock (S2a, S2b, S4 and the CMFB's
x1 and x2) stopped at 0.37 V in the sixth
cycle at the 150 fF pixel instead of rising to 1.6 V, so none of them
closed, and the outputs jumped by 0.26 V. At turn-on M9 (top plate to
``x``, gate on the switch's gate) is on, because the gate is still low,
and pulls ``x`` towards the boosted top plate, while M11 and M12 pull it
down to the bottom plate. M4 conducts only once ``x`` falls, and the gate
rises only once M4 conducts, so the turn-on is a fight of M11 and M12
against M9 that the shorter M9 wins at slow, cold transistors. The time
for the gate to rise from 0.2 to 1.0 V over 24 turn-ons of each switch in
that deck:

.. list-table::
   :header-rows: 1

   * - M9 (um)
     - median (ns)
     - slowest (ns)
     - turn-ons that stalled, of 144
   * - 0.42/0.4
     - 6.2 to 13.7
     - stalled
     - 11
   * - 0.42/0.45
     - 3.3 to 8.0
     - stalled
     - 5
   * - 0.42/0.5
     - 2.2 to 3.3
     - 10.6
     - 0
   * - 0.42/1 (built)
     - 0.3
     - 1.1
     - 0

The 0.5 um cell meets the row by 3.5 mV and turns on in every cycle of
that deck, but it sits one step of 0.05 um from a cell that stalls and its
slowest turn-on is ten times the built cell's. The whole read at ss_cold
on it (``signoff sim signoff/column.toml column_read --corner ss_cold -j
5`` in the scratch worktree, 15 min 6 s of wall time and 77 minutes of
CPU) misses: the middle gap reads a density of 0.3616 against 0.3875 for
the built cell in the CI run of commit 2f674f0 and 0.3875 for the model,
so read_linearity reads 9.64% and model_agreement 9.97%, and integrator
1 swings 0.35 V against 0.24 V. The other four gaps agree with the built
cell within 0.004. A stall somewhere in that gap's 255 cycles is the
likely cause; the gap's waveforms were not kept. It was not built. The ``switch_stress`` row stays
pending with the built cell's figures. What the next attempt needs is an
``x`` that falls without a fight: M11 and M12 at W = 2 um, drawn as two
fingers each as M7 is, so that they win against M9 at ss_cold with M9
kept short for the stress, or an ``x`` pulled down by en alone before M9
can turn on. That needs the layout script's joins for the split fingers,
which were not drawn.

Status on the main branch
-------------------------

The candidate meets the row on the schematic with about 8 mV to spare at
the bench's step (4 mV at 0.1 ns), keeps both turn-off charges no worse
than main's cell, and keeps the on-resistance ratio within 2 at every
corner run. It is not built. The failure of c14 shows that a cell can meet
every switch bench and still leave the front end railed at ss_cold, and
in the column the candidate stalls at turn-on at tt and ss_cold, and the
0.5 um variant that does not keeps too little margin (section above).
Main keeps the cell of commit 79d5272, and the row stays pending with its
figures.

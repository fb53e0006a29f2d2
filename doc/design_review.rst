Design review
=============

The column plan was reviewed before design work by reviewers who had no part
in it. They worked concrete cases through it and reported only faults they
could show. A second review of the plan added three cases (12 to 14). Each
finding is listed with the fix as it is built here and the run that covers
it. Figures quoted below name their run; ``make blocks`` repeats the block
benches and the cold start, and ``signoff run signoff/column.toml`` the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With the OTA's output common mode held, a single-ended signal charge
       moves node A by Q/(CA + CB + 2 C2). CA contains Cpix, so the transfer
       bends by about 1% of full scale.
     - high
     - The front-end OTA's CMFB senses the summing nodes (its sense ports are
       ``pix`` and ``sumb``), so their common mode is held in both phases and
       the output is Q/C2. Side A carries the swing; C2 is 9 units a side.
     - ``fe_transfer`` (fe_inl at every corner), which also prints the
       common-mode step of the summing nodes
   * - 2
     - Transmission gates have a dead band from about 0.7 to 1.1 V at
       ss_cold.
     - high
     - Switches are chosen by the range they see over every corner: one NMOS
       below 0.55 V, one PMOS above 1.25 V, ``switch_boot`` elsewhere.
     - ``switch_ron`` at ss_cold: 380 to 658 ohm from 0.3 to 1.5 V, a ratio
       of 1.73 (``make blocks``); read_linearity at ss_cold
   * - 3
     - A PMOS pair with its input at 0.75 V has no tail headroom at ss_cold.
     - medium
     - Input common mode ``vcmi`` = 0.45 V, apart from ``vcm`` = 0.75 V, with
       an LVT pair whose body is tied to its tail. The cascode biases were
       reworked so that the current sources keep about 0.2 V at ss_cold.
     - ``cold_start`` at ss_cold prints each OTA's tail headroom;
       ``fe_loop`` and ``cm_loop`` at ss_cold
   * - 4
     - The kit moves area and edge of a MIM unit (-15% to +17%), so a 200 fF
       pixel at ff_hot overloads the modulator.
     - high
     - Both terms taken from the kit's model. Cs1/Cd1 = 14/5 puts that point
       at a density of 0.838, 0.68 of the DAC range. Ctrim is 2 units.
     - ``make scaling`` (difference equation); read_linearity at ff_hot and
       ss_cold
   * - 5
     - A unity-gain reset that shorts C2 passes the front-end OTA's offset to
       the output.
     - medium
     - C2's output plate sits at ``vcm`` in p1, so C2 stores the offset.
     - ``column_offset`` (zero_offset, 20 samples)
   * - 6
     - The Boser-Wooley form makes integrator 1 average the input, so its
       swing fits only with a small a1.
     - medium
     - Separate weights a1 = 0.125, c2 = 0.3, b2 = 0.075, so c2 = b2/(2 a1).
       The difference equation gives peaks of 0.284 and 0.184 V a side at
       u = 0.75.
     - ``make scaling``; the settled swings printed by ``column_read``
   * - 7
     - A model fed only capacitor ratios cannot follow the pixel against the
       MIM across corners.
     - medium
     - The model is to take the front end's measured gain and zero point.
     - model_agreement; the model is not built yet and is on the pending
       list
   * - 8
     - Fifteen reads, twenty full-column offset runs and a current run miss
       the CI time aim.
     - medium
     - ``column_offset`` runs the front end and integrator 1 with the
       zero-input bit pattern over 32 cycles; ``column_read`` runs one
       process a gap.
     - the CI time in the README. The comparison of the shortcut with full
       reads at three seeds has not been run and is on the pending list
   * - 9
     - A switch from a summing node to ``vcmi`` in p1 shunts the offset
       storage and leaves a common-mode step between the phases.
     - high
     - No switch connects a summing node to ``vcmi``; the CMFB holds them in
       both phases.
     - ``column_offset``, read_typical, the step printed by ``fe_transfer``
       (cm_step_mv: 11.9 mV at tt, 7.7 at ss_cold, 18.1 at ff_hot in the CI
       run of commit 88a098f), ``cm_loop`` in both phases
   * - 10
     - CMFB refresh switches in the dead band never conduct at ss_cold, so
       the input common mode drifts away.
     - high
     - The refresh capacitors' sense and ``cmref`` sides use ``switch_boot``.
       Their other side sits at ``vcmi`` through a small CMFB amplifier, so
       it takes one NMOS at every corner.
     - ``cold_start`` at ss_cold: every OTA's common mode settles within
       eight cycles of the clock starting (``make blocks``); ``cm_loop`` at
       ss_cold
   * - 11
     - The noise budget missed capacitance that the revision added to the
       summing nodes.
     - medium
     - Every summing-node capacitor is counted, the balance capacitor on
       node B included. CMFB capacitors are 15 fF, Ctrim 2 units, Vx 1.4 V.
     - ``fe_noise`` prints its capacitance sum. In the CI run of commit
       88a098f node A and node B carry 881 and 890 fF and the sum is 3.45 pF
       at tt (3.85 pF at ss_cold). The noise row is still missed and is on
       the pending list
   * - 12
     - Unequal summing nodes (about 890 and 460 fF) turn a common-mode change
       between p1 and p2, new every cycle from the CMFB refresh, into signal.
       The term was missing from the noise budget.
     - medium
     - A 13-unit MIM balance capacitor from node B to ground matches the
       nodes at mid-scale. ``fe_noise`` counts its kT/C and adds the refresh
       noise times the remaining imbalance as its own term.
     - ``fe_noise`` (cm_imbalance_af), held by the own row
       cm_imbalance_noise: 0.22 aF at tt, 0.97 aF at ss_cold
   * - 13
     - The phase margin was measured only in the phase where each loop is
       slowest. In p1 the front end is in unity feedback with a light load.
     - medium
     - ``fe_loop`` and ``int_loop`` measure each differential loop in both
       phases with that phase's switches and loads and print the worse.
     - ``fe_loop``, ``int_loop``
   * - 14
     - Integrator 1's input plates returned to ``vcm`` in p1 carry
       common-mode charge that pulls its summing nodes towards 0.6 V at ss
       with cap low.
     - medium
     - The input plates are shorted to each other in p1 and the DAC plates to
       each other in p2, so neither carries common-mode charge. Because no
       capacitor then sets the summing nodes' common mode, the reset takes
       them to ``vcmi`` (and shorts the outputs to each other) instead of
       shorting Ci.
     - ``cold_start`` rows int1_input_cm (at ss_cold) and int1_tail_headroom
       (every corner). With a 200 fF pixel at ss_cold the summing nodes sit
       at 0.467 V and the tail keeps 0.42 V; at ss with cap low
       (``make blocks``) 0.476 V and 0.42 V

Review of the first built column
--------------------------------

The first built column was reviewed by reading its netlists, benches and the
logs of a CI run. Its findings continue the numbering. Figures for the rows
that CI judges are in the README's table of results, which names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 15
     - The frozen small-signal decks held ``vdd`` and integrator 1's held
       DAC gates, which sources already drive. Every loop and noise log met
       a singular matrix and fell back to a transient operating point; the
       front end's p2 loop read 12.9 dB at 1 kHz.
     - high
     - ``frozen.py`` holds only nodes that no source ties down and keeps
       integrator 1's real standard cells. A run fails on a singular
       matrix, failed stepping or a transient operating point, and on any
       held node more than 1 mV from the frozen state. Each loop prints its
       gain at 1 kHz (the front end's p2 loop now reads about 56 dB at tt).
     - ``fe_loop``, ``int_loop``, ``cm_loop``, ``fe_noise`` at every corner,
       which print ``hold_error_*_uv`` and ``loop_gain_1khz_*_db``
   * - 16
     - ``switch_boot`` put vdd plus its input, about 2.8 to 3.5 V, across the
       gate oxide of its PMOS M4.
     - high
     - M4's gate follows the bottom plate in the on state, protective
       devices keep the discharge path within the supply, and the NMOS
       devices that see the boosted gate sit in a well tied to the bottom
       plate (note "Bootstrapped switch overstress and turn-off charge").
     - the own row switch_stress (``switch_stress`` at ff_hot, at most
       2.0 V); ``switch_ron`` at ss_cold (``make blocks``)
   * - 17
     - The CMFB refresh switches opened on the summing nodes on the same
       edge as the reset switch and left 14 to 16 fC on each node every
       cycle. It lifted the p2 output common mode by about 86 mV and put the
       zero point 0.48 fF below Cref.
     - high
     - The OTA has refresh ports. The front end ties them to its outputs,
       which equal the summing nodes in p1, and opens them on p1d after the
       reset switch. ``switch_boot`` also opens the path to its input before
       the gate falls (note "CMFB refresh charge on the summing nodes").
     - ``fe_transfer`` prints ``cm_step_mv``, ``out_cm_p2_mv``,
       ``side_b_lift_mv`` and ``zero_pixel_ff``; zero_offset
   * - 18
     - The OTA's output ceiling fell to about 1.0 V at 1.62 V and 125 C,
       where side A at the 133 fF end needs up to 1.05 V.
     - high
     - The PMOS cascodes are three times wider and their bias diode is
       sized against them, and the refresh fix removes most of the common-
       mode lift (note "OTA output ceiling at low supply and high
       temperature").
     - the own row fe_inl_low_supply_hot in ``benches/blocks.toml`` at
       ff_hot_low_supply (``make crossings``): 0.0327% in a scratch run of
       commit 0d6a977, recorded in the note "Block benches", section
       Crossings
   * - 19
     - The noise estimate capped the offset-storage weight and assumed the
       p1 sample to be 1.5 kT/C.
     - medium-high
     - ``fe_noise`` runs ``.noise`` in each phase's frozen state and takes
       the difference of the two samples per generator (note "Noise
       estimate of the read"). A 60-unit MIM load on each front-end output
       brings the figure down; the row is still missed at ss_cold after
       four attempts (note "Input-referred noise above its limit").
     - ``fe_noise`` at 125 C at every corner (the noise row)
   * - 20
     - Integrator 1's offset sets the zero-scale offset, and sizing ran out.
     - high
     - Integrator 1's OTA is chopped at half the clock rate (note
       "Zero-scale offset above its limit").
     - zero_offset (CI, 20 samples at tt); the shortcut against whole
       column reads at three seeds (``make offset-shortcut``, note "Block
       benches", section Offset shortcut)
   * - 21
     - The integrators' MIM arrays were single instances with m = N, so
       each array had one mismatch draw.
     - low
     - Every array is an xschem instance vector of single units.
     - zero_offset and every mismatch run
   * - 22
     - The schematics have no wires.
     - medium
     - ``ota`` and ``frontend`` are drawn with wires, signal flow left to
       right and labels only on pin nets. The front end's MIM arrays are
       instance vectors of single units (see Wired schematics below).
     - netgen LVS of the redrawn netlists against the previous ones; read at
       the next review

Wired schematics
~~~~~~~~~~~~~~~~

Finding 22 is fixed in the drawing only. ``ota`` and ``frontend`` are drawn
with wires, and signal flows from left to right. In the OTA the supplies are
rails along the top and bottom of the sheet, the bias lines run across it to
the mirror gates, and the common-mode control line returns along the bottom
to the CMFB sinks. In the front end the pixel node enters on the left, C2 and
the offset-storage switches sit above (node A) and below (node B) the OTA,
and the outputs leave on the right through their loads. Labels remain only
on pin nets (supplies, bias current, clock phases, references and the
outputs). Inner nets keep their names through a name tag on the wire,
because benches probe them (``xfe.sumb``, ``xfe.c2a``, ``xfe.xota.tail``,
``xfe.xota.rb``). The front end's C2, Cref, Ctrim and balance arrays are
instance vectors of single units, as the output loads already were, so every
unit keeps its own mismatch draw. The estimated wire loads stay until the
front end is drawn. In the front end the supplies still reach the switches,
the OTA and the device bodies by pin labels, not by rails.

The redraw changes no device. We netlisted both cells before and after it
and compared the netlists with netgen LVS, with ``switch_boot`` and ``ota``
flattened and the kit's netgen setup. Both match uniquely with no property
errors. The sorted device lines are identical apart from the names of the
new vectors (``xc2a1`` is now ``xc2a[1]``). With the name tags removed, so
that the inner nets take generated names, LVS still matches, so no
connection depends on a label. ``layout/mim_array.spice`` was written again
by ``layout/mim_reference.py`` for the new unit names, and the planted fault
``c2_phases_swapped`` was rewritten for the new drawing. Its faulted netlist
matches the one that the old patch gave. ``fe_loop`` at tt on the redrawn
schematics gives a phase margin of 85.58 deg, as before.

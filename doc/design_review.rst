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

Review of the drawn column
--------------------------

The column with its front end drawn and extracted (commit 79d5272) was
reviewed by reading its netlists, benches, notes and the logs of a CI run.
Its findings continue the numbering. Figures named "scratch" come from
``signoff sim signoff/column.toml BENCH --corner C`` on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 23
     - The noise estimate left out integrator 1's OTA, whose noise on its
       summing node is stored with every sample. Counted by hand it took
       ff_hot from 11.79 aF to 12.2 to 13.1 aF.
     - high
     - ``fe_noise`` releases integrator 1 from reset two cycles before the
       frozen one and takes its OTA's stored noise from ``.noise`` at the end
       of its integrating phase (p1), referred to the pixel through Cs and
       C2, as the term ``int1_ota_af``. It reads 6.4 to 6.8 aF (scratch runs
       of the bench of commit d48838a), more than the hand estimate, because the fold sinks
       put about 60 nV/rtHz of white noise on integrator 1's summing node.
       The noise row misses at every corner with every term counted
       (pending).
     - ``fe_noise`` at every corner, noise row; noise note
   * - 24
     - The noise was estimated at a mid-scale pixel only. At 200 fF and
       ff_hot the summing nodes differ by 62.9 fF, which doubles the refresh
       imbalance term.
     - medium
     - ``fe_noise`` runs at 133, 167 and 200 fF and each figure is the
       worst of the three. cm_imbalance reads 1.86 aF at ff_hot with a
       200 fF pixel (scratch runs of the bench of commit d48838a), under its 2 aF row.
     - ``fe_noise``, noise and cm_imbalance_noise rows
   * - 25
     - The front end's common-mode loop had 8.6 to 11.9 dB at 1 kHz and 0.35
       to 0.55 MHz of unity gain in p2, so the summing nodes' step grew with
       the pixel (2.92 to 7.60 mV at ff_hot) and fe_inl missed at ff_hot
       (0.1205%).
     - high
     - Built as attempt 7 of the note on the front end's common-mode
       loop: 30 fF sense and refresh capacitors, an 8/0.5 um CMFB pair on
       a vdd body, cms drawn between the summing nodes, and the output
       load split into 24 units between the outputs and 12 from each output
       to vss. In p2 the loop reads 32.2, 32.4 and 30.1 dB at 1 kHz and
       3.24, 3.58 and 2.67 MHz (tt, ss_cold, ff_hot), and fe_inl reads
       0.0212, 0.0096 and 0.0816% (scratch runs of ``cm_loop`` and
       ``fe_transfer`` on this revision's extraction). The circuit of
       commit 79d5272 read 18.1, 19.1 and 16.1 dB and 0.558, 0.636 and
       0.444 MHz with the same bench. The figure at 1 kHz still misses.
     - own rows fe_cm_gain_1khz (pending) and fe_cm_unity_gain on
       ``cm_loop``; ``fe_transfer`` prints ``cm_step_spread_mv`` (1.08,
       0.75 and 1.73 mV at tt, ss_cold and ff_hot, against 2.17, 1.43 and
       4.68 mV on commit 79d5272); fe_inl
   * - 26
     - ``switch_boot`` passed 2.0 V at the fast corner when cold (2.023 V)
       and when closing across a voltage (2.058 V at ff_hot, 2.083 V at ff
       and -40 C).
     - medium
     - The largest voltage that a ``switch_boot`` of the column closes
       across is 1.52 V, on integrator 2's DAC short, read from the column
       by ``switch_closing`` (integrator 1's chopper closes across 0.75 V).
       ``switch_stress`` closes across 1.55 V as well as with equal sides,
       at -40 and 125 C: 2.0587 and 2.0809 V on the cell as built. A
       resized cell reached 2.0004 and 2.0025 V but left more charge on a
       floating input. A later candidate reached 1.9910 and 1.9924 V with
       less charge on a floating input, but an earlier variant of it left
       the front end railed at ss_cold, and the candidate was not run in a
       column read, so neither is built (switch stress note).
     - switch_stress own row at ff_hot at -40 and 125 C (pending);
       ``switch_closing`` in ``make blocks``

Review of the stronger common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode loop change was given to one fresh reviewer with the
specification, the plan and the changed schematics of a branch that was not kept (the
16/0.35 um pair, 30 fF capacitors and the load between the outputs), before
its layout was final. The reviewer ran ``cold_start``, ``cm_loop``,
``fe_loop``, ``fe_transfer`` at ff_hot_low_supply and operating-point decks
of its own on the schematic. Start-up at ss_cold settled every CMFB within
about eight cycles, and no margin fell below its limit (worst integrator
common-mode margin 49.7 deg at tt). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 27
     - At ff_hot and ff_hot_low_supply the 16/0.35 um LVT pair left M25
       with 35 mV across it, in triode, and every CMFB settled about 200 mV
       above its reference (summing nodes at 0.66 V).
     - high
     - In the next attempt the pair was 8/0.5 um with its body on vdd,
       which keeps M25 0.25 V above ctl at ff_hot (attempt 6 in the note on the
       front end's common-mode loop, not built); the printed common modes of ``cold_start`` still have no
       row.
     - ``fe_transfer`` (summing nodes in p1 and p2), ``cold_start``
   * - 28
     - With the 16/0.35 um pair the front end's p2 loop read 39.9 dB at
       1 kHz at ff_hot on the schematic.
     - medium
     - Not met by the later attempts either (30.0 dB extracted at ff_hot).
     - fe_cm_gain_1khz row (pending)
   * - 29
     - ``--schematic`` runs of the front end drop every estimated wire load
       of the front end, the OTA and ``switch_boot``, because the drawn
       netlist carries its own ``ota`` and ``switch_boot`` without
       capacitors and ngspice ignores the later definitions.
     - medium
     - Not fixed. Schematic figures quoted in the notes since the front end
       was drawn are without wire loads, as the notes say; sign-off runs the
       extraction.
     - read at the next review
   * - 30
     - ``cold_start`` probes ``xota_tail``, which exists only in the flat
       extraction, so its rows are not measured with ``--schematic``.
     - low
     - Not fixed; CI runs the extraction, where the probe is found.
     - ``cold_start`` in CI
   * - 31
     - With no load to vss the front end's outputs run towards the rails in
       each non-overlap window (fen 1.603 V at ss_cold, 1.50 V at ff_hot
       when p2d closes the C2 and sampling switches, against the switch's
       0.3 to 1.5 V range). ``switch_stress`` at ff_hot gives 2.04 V with a
       1.6 V input.
     - medium-low
     - Fixed in attempt 7 with 12 of the load units on each output to
       vss and 24 between the outputs. On the extraction the outputs stay
       within 0.44 to 0.76 V at ss_cold and 0.43 to 0.78 V at ff_hot in
       the windows (scratch deck of ``fe_transfer``'s circuit, note on the
       front end's common-mode loop). A 40-cycle copy of a read gap at
       ss_cold took 508 s of CPU against 563 s for the circuit of commit
       79d5272, so the slow read of attempt 6 was not caused by the load
       alone. Its cause was not settled.
     - ``fe_transfer``, the column read in CI

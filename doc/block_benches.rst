Block benches
=============

These benches are run outside CI by ``make blocks``, one bench at one corner
at a time, through ``benches/blocks.toml``. The figures below are from that
run on the schematics as committed, with the simulator options of the column
configuration (``reltol=3e-4 bypass=1``).

Bootstrapped switch
-------------------

``switch_ron`` loads five copies of ``switch_boot`` with 10 mV across 1 kohm
and reads the on-resistance at inputs of 0.3, 0.6, 0.9, 1.2 and 1.5 V.
``switch_stress`` takes the largest gate-to-source, gate-to-drain,
gate-to-body and drain-to-source voltage of every device over a cycle, for
inputs from 0.3 to 1.5 V, and the charge that a turn-off takes from a
floating input (``qoff_in_fc``, 300 fF). The figures are from scratch runs of
``signoff sim benches/blocks.toml`` on the repaired cell and, for the old
column, on the first cell.

.. list-table::
   :header-rows: 1

   * - corner
     - on-resistance (ohm)
     - ratio
     - largest stress (V)
     - turn-off charge from the input (fC)
   * - tt
     - 380 to 436 (first cell 378 to 546)
     - 1.15 (1.45)
     - 1.84 (2.85)
     - -4.9 (-29.8)
   * - ss_cold
     - 378 to 450 (first cell 380 to 658)
     - 1.19 (1.73)
     - 1.89 (2.77)
     - -5.1 (-21.6)
   * - ff_hot
     -
     -
     - 2.00 (2.83)
     - -7.7 (-41.1)

The budgets are an on-resistance ratio of at most 2 at ss_cold and, as an own
row of the column configuration, a stress of at most 2.0 V at ff_hot. Both
hold, the stress with 3 mV to spare. Note that the stress at ss_cold (1.89 V,
the protective device M5 across its channel at a 1.5 V input) and at tt
(1.84 V, M2 at turn-on) lies above those corners' supplies, although below
the ff_hot figure. The design and its cause are in the note on the switch
stress.

The table above is for the cell of commit 79d5272, which is built. A
resized cell was tried against the stress when cold and when closing across a voltage,
and its own figures are in the second part of the note on the switch
stress. They include a miss of the stress row (2.0025 V at ff and -40 C), a
larger turn-off charge from the input (-11.4 fC at ff_hot) and an
on-resistance of 403 to 498 ohm at ss_cold (ratio 1.23).

Clock generator
---------------

``clockgen_timing`` loads every phase with 0.5 pF.

.. list-table::
   :header-rows: 1

   * - corner
     - non-overlap (ns)
     - delayed-phase delay (ns)
     - supply current (uA)
   * - ff_hot
     - 21.7
     - 5.4
     - 14.1
   * - ss_cold
     - 55.3
     - 9.5
     - 4.1

The budget is at least 5 ns of non-overlap and 2 ns of delay at ff_hot.

Comparator
----------

``comparator_resolve`` drives the comparator with +-1 mV and full-swing inputs
at 0.75 V common mode on alternating cycles.

.. list-table::
   :header-rows: 1

   * - corner
     - slowest 1 mV decision (ns)
     - wrong decisions
   * - ss_cold
     - 7.7
     - 0
   * - ff_hot
     - 1.4
     - 0

The budget is 100 ns for 1 mV at ss_cold.

Cold start
----------

The figures below are from the column before this revision's changes to the
OTA, the front end and integrator 1. CI runs ``cold_start`` at the three
corners with this revision, and ``make crossings`` at the crossings.


``cold_start`` runs the whole column with a 200 fF pixel, the front end's
largest swing, from the supply ramp with ``rst`` held for three cycles. It
prints each OTA's sensed common mode against its reference at the end of
every p2.

.. list-table::
   :header-rows: 1

   * - corner
     - first cycle (mV): front end, int1, int2
     - cycle 20 (mV)
     - tail headroom (V)
     - int1 input common mode (V)
   * - ss_cold
     - -138, -221, -213
     - -20, -26, -23
     - 0.42, 0.42, 0.45
     - 0.467
   * - ss with cap low
     - -188, -242, -232
     - -17, -26, -23
     - 0.42, 0.42, 0.44
     - 0.476

Every common mode settles within eight cycles of the clock starting, and
over the last cycle none moves by more than 0.13 mV. What remains is the CMFB
amplifier's systematic offset, the same in both phases. Every tail keeps
more than the 0.15 V that the plan asks for, and integrator 1's summing nodes
stay below the 0.55 V limit of its single NMOS switches. See the failure
note on integrator 1's input common mode for the run before the reset was
changed.

Crossings
---------

``make crossings`` runs each block's shortest bench through
``benches/blocks.toml`` at two crossings of the specification's ranges:
``ss_cold_cap_low`` (slow, -40 C, 1.62 V, low MIM) and ``ff_hot_low_supply``
(fast, 125 C, 1.62 V, high MIM). The figures below are from scratch runs of
``signoff sim benches/blocks.toml BENCH --corner C``, one bench at one
crossing at a time, on commit 0d6a977. ``fe_transfer`` ran with that
commit's ``reltol=2e-5`` and ``trtol=200``. ``cold_start`` ran with the
default solver and window, as the bench now stands (the note on simulation
time says why).

.. list-table::
   :header-rows: 1

   * - bench
     - ss_cold_cap_low
     - ff_hot_low_supply
     - budget
   * - ``switch_ron``
     - 439 to 614 ohm, ratio 1.40
     - 477 to 564 ohm, ratio 1.18
     - ratio 2
   * - ``switch_stress``
     - 1.785 V
     - 1.678 V
     - 2.0 V (row at ff_hot)
   * - ``clockgen_timing``
     - non-overlap 46.4 ns
     - non-overlap 42.5 ns
     - 5 ns
   * - ``comparator_resolve``
     - 7.7 ns, no wrong decision
     - 1.51 ns, no wrong decision
     - 100 ns
   * - ``fe_transfer``
     - fe_inl 0.0238%
     - fe_inl 0.0327% (own row fe_inl_low_supply_hot)
     - 0.1%
   * - ``fe_loop``
     - 83.41 deg
     - 85.37 deg
     - 55 deg
   * - ``cold_start``
     - tails 0.418, 0.419, 0.486 V; int1 input 0.475 V in p1; common
       modes -17.5, -26.6, -23.1 mV at cycle 20, front end moved 0.075 mV
       over the last cycle
     - tails 0.815, 0.939, 1.000 V; int1 input 0.381 V in p1; front-end
       common mode moved 0.142 mV over the last cycle
     - 0.15 V, 0.55 V

Every block works at both crossings and meets its budget there. The one
crossing that a block's analysis adds, fast and hot at low supply with high
MIM for the OTA's output ceiling, is the second of the two, and it is kept
as the own row fe_inl_low_supply_hot of ``benches/blocks.toml``.

On the extracted front end with the common-mode loop of attempt 7,
``fe_transfer`` reads 0.0171% at ff_hot_low_supply. A third crossing for
the front end, slow and hot at 1.98 V with low MIM (ss_hot_high_supply),
reads 0.1038% and misses. It is the own row fe_inl_slow_hot, run by
``make crossings`` and listed in ``signoff/pending``, with three recorded
attempts on the OTA's cascode bias (note on front-end linearity). The other
blocks were not run again at the crossings.

Offset shortcut
---------------

``column_offset`` judges zero_offset on the front end and integrator 1
alone: with the pixel equal to Cref and an alternating bit pattern, it
reads integrator 1's drift over 24 cycles. ``make offset-shortcut`` runs it
and a whole column read with the pixel equal to Cref (``zero_read``, the
deck of ``column_read`` with its windowed bitstream density, KLU with
``trtol=14``) at the same three mismatch seeds at tt. The
figures are from one run of that target on commit 0d6a977.

.. list-table::
   :header-rows: 1

   * - seed
     - column_offset (% FS)
     - whole read (% FS)
   * - 1
     - 0.197
     - 0.116
   * - 2
     - 0.178
     - 0.077
   * - 3
     - 0.075
     - -0.058

The whole read lies about 0.1% of full scale below the shortcut at every
seed, with the seeds in the same order, so the shortcut follows the read and
errs on the high side. Three seeds bound no sigma; they show only that the
shortcut does not hide an offset that the read sees.

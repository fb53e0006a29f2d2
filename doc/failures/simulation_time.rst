Simulation time of the column
=============================

What we saw
-----------

After the switch repair and integrator 1's chopper every bench ran three to
four times slower than on the first built column. One gap of ``column_read``
took about 19 minutes of CPU at tt, and the verification run of ``.ci/run``
on commit 2014eb6 took 104 minutes and failed.

Cause
-----

A 12-cycle copy of the read deck at tt (ngspice ``rusage``) took 30047
Newton iterations for 3750 accepted and 1426 rejected timepoints. About 140
timepoints fall in the first 50 ns after each clock edge, where the clock
generator's delayed phases, the 20 bootstrapped switches of 15 transistors
each, the chopper's latches and the comparator all move. Loading the devices
took 63% of the time and factoring the matrix 22%. The truncation-error
control, not Newton convergence, set the step: ``itl4`` and ``bypass``
changed nothing, while ``trtol`` and ``reltol`` did.

In the loop benches the time went into the AC sweeps. One 241-point sweep of
the front end's common-mode loop at ff_hot took 89 s with the default sparse
solver.

Fix
---

- The column read uses KLU with ``trtol=14``, twice the default window.
  The cold start, the supply current and the loop benches' frozen transient
  keep the default solver and window (see the artefact below).
- ``fe_transfer`` and ``column_offset`` use ``reltol=2e-5`` with
  ``trtol=200``. Their figures are fractions of a millivolt, and the
  default ``reltol`` left scatter of that size between pixel points.
- The loop benches' AC decks use KLU. The noise decks keep the default
  solver, because KLU breaks ``.noise``.

Runs
----

A 60-cycle copy of gap 4 of the read at tt, with the CPU time and the share
of bits that agree with the sign of integrator 2's output 20 ns before each
clock edge (55 cycles after reset):

.. list-table::
   :header-rows: 1

   * - options
     - CPU (s)
     - bits agreeing with v2
   * - default
     - 294
     - 55 of 55
   * - KLU
     - 205
     - 55 of 55
   * - KLU, trtol=14
     - 139
     - 53 of 55 (the two others at 1.3 and 4.0 mV)
   * - KLU, trtol=25
     - 107
     - 47 of 55
   * - KLU, trtol=60
     - 77
     - 41 of 55, with long runs of ones and zeros

At ``trtol=60`` the whole read at tt gave 7.2% for read_typical, so a wide
window corrupts the comparator's regeneration. With ``trtol=14`` the read at
tt gave 0.62% and 0.0098% for read_typical and read_linearity (scratch
``signoff sim``, 53 min of CPU for five gaps), where the default options had
given 0.56% and 0.010%. The two decisions that go against v2 lie within the
comparator's mismatch offset, and the loop shapes them as it does that
offset.

``fe_transfer`` at ff_hot, nine pixel values, scratch ``signoff sim`` with
each option set:

.. list-table::
   :header-rows: 1

   * - options
     - fe_inl (% FS)
     - CPU (s)
   * - reltol=3e-4 (the column's default)
     - 0.093
     - 336
   * - KLU, reltol=3e-4, trtol=60
     - 0.110
     - 77
   * - KLU, reltol=1e-4, trtol=100
     - 0.139
     - 120
   * - KLU, reltol=2e-5 (default trtol)
     - 0.082
     - 698
   * - KLU, reltol=2e-5, trtol=50
     - 0.081
     - 467
   * - KLU, reltol=2e-5, trtol=200
     - 0.083
     - 174
   * - KLU, reltol=1e-5, trtol=500
     - 0.082
     - 161

At ``reltol=2e-5`` and below, the residuals of all runs agree within 0.01%
of full scale at every point, and trace a bow that is real: the 200 fF end
falls 0.08% below the line, where side A swings lowest. The common-mode loop
bench at ff_hot took 1122 s of CPU with the sparse solver and 104 s with
KLU, and gave 64.92 deg both times.

A common-mode artefact of the wider window
------------------------------------------

``cold_start`` at the crossing ``ff_hot_low_supply`` with KLU and
``trtol=14`` showed a step of +30 mV on both of the front end's summing
nodes together early in p2 of cycle 17. It decayed over the following
cycles and left 4.85 mV of change over the last cycle, where the default
options left 0.14 mV. The same deck gave an 8.8 mV step with KLU alone,
20.9 mV with KLU, ``trtol=14`` and ``bypass=0``, and none with KLU and
``trtol=10`` (0.19 mV) or with the default solver. The bit pattern around
the step was no different from that of the default run, so the step is a
numerical error of the integration, not the circuit: a wider window lets a
timestep near the p2 edge leave charge on the floating summing nodes.

The step is common to both summing nodes, which the differential read
rejects, and the read at tt with ``trtol=14`` agreed with the default
options within 0.06% of full scale (above). The read at ss_cold and ff_hot
has not been compared with the default options. The benches whose figure is
a common mode or an operating point (``cold_start``, the frozen state of
the loop benches) and the supply current therefore keep the default solver
and window. ``fe_transfer`` and ``column_offset`` keep ``reltol=2e-5`` with
``trtol=200``; their differential figures agree with the default window at
the same ``reltol`` (table above), but their printed common modes were not
compared.

Cores shared by too many reads
------------------------------

The CI run of commit 728856e passed, but took 62.6 minutes. Its column read
started all fifteen gaps at once, beside the other benches, so about twenty
simulations shared the eight cores. Each tt gap then took about 21 minutes
of CPU, where the scratch read of commit 0d6a977 had taken about 10.5. A
30-cycle copy of one gap took 64 s of CPU alone and 79 to 92 s with eight
copies at once, so each simulation runs slower as more of them share the
machine (each holds about 630 MB). The read now runs three gaps at a time at
each corner, nine at most in all, which finishes the fifteen gaps in two
rounds.

The CI run of commit a53e939, with three gaps at a time at each corner, gave
the same figures and took 61.9 minutes. Its first round of nine gaps shared
the cores with five other benches, and each tt gap again took about 19
minutes of CPU. Its second round ran nearly alone and showed the real cost
of one gap: about 10.5 minutes of CPU at tt and ff_hot, and 18.5 at ss_cold.
The fifteen gaps therefore need about 200 minutes of CPU on an idle core,
and the other benches (the 20 mismatch samples, ``fe_transfer`` and the loop
benches at three corners, the cold start and the decimator's flow) about
100 more. With the 1.3 times slowdown that eight busy cores showed, that
is about 48 minutes of wall time on eight cores even if every core is kept
busy, so the 45 minutes that we aim at can't be met by scheduling alone.

The gaps of all three corners now share slots of the cores (five on eight
cores), and ``make signoff`` runs ``signoff run -j 6``, so that three other
benches run beside the read and no more simulations run than there are
cores. The CI run of commit d76e499 then took 56.3 minutes with the same
figures. The ff_hot gaps took the five slots first and the ss_cold gaps,
the longest, came last, so the read ended with four ss_cold gaps running
alone while the other cores were idle. Starting the longest gaps first
would save a few minutes, but not the margin that 45 minutes needs; that
takes less simulation work for each gap, such as fewer devices switching
at each clock edge, or simulator settings shown to agree with the default
options at every corner.

ngspice's own reltol
--------------------

The column's decks run at ``reltol=3e-4``. A 40-cycle copy of gap 0 of the
read at tt (ngspice ``rusage``) took 70002 Newton iterations for 10749
timepoints at that reltol and 50631 for 4959 at ngspice's default of 1e-3,
about 30% less CPU. The whole read with ``reltol=1e-3`` (scratch ``signoff
sim`` at tt and ss_cold on commit 71555c3 with the option changed) failed at
both corners: integrator 1 swung 0.65 V at tt and 0.77 V at ss_cold, where
0.23 and 0.25 V are normal, and read_linearity came to 3.1% and 8.2%. The
looser tolerance lets charge drift on the integrators' capacitors, so the
read keeps 3e-4. ``chgtol=1e-13`` saved 12% of the iterations and ``rshunt``
and ``xmu`` nothing; none of them was taken, because each loosens the same
charge bookkeeping.

A copy of the clock generator alone, driven by the bench clock, took 9677
timepoints in the same 40 cycles, nine tenths of the whole column's. The
step is set by the edges of the clock phases, which every switch follows,
not by one slow block, so the read costs what its devices cost at each
edge. Of the column's roughly 700 transistors, 480 sit in its 32
bootstrapped switches. Replacing the 20 switches whose input is a fixed
level with single transistors cut the CPU time of the 40-cycle copy by
about a quarter (scratch netlist, not a design: at ss_cold and 1.62 V a
single device can't pass the integrators' mid-rail levels, so the switches
would have to be chosen one by one).

Filling the cores
-----------------

The CI run of commit 89ec539 ran the read's gaps in five slots. The other
benches were done 22 minutes in, and for the remaining 23 minutes of the
read three cores were idle. The gaps now take a slot for every core, but a
slot beyond the first three only while fewer processes are runnable than
there are cores, so they fill what the other benches leave. Gaps of the
slow corner, about twice as long as the others, take a free slot first.
The read also settles for eight cycles after reset instead of sixteen: the
densities of that CI run, windowed eight cycles earlier, moved by at most
0.0003, and read_linearity came to 0.0147, 0.0398 and 0.167% at tt, ss_cold
and ff_hot, where the sixteen cycles gave 0.0098, 0.0114 and 0.146%. The drawn front end's configuration runs beside the column's, on
the cores that the read's last gaps leave.

The extracted front end
-----------------------

A 40-cycle copy of gap 0 of the read at tt with the drawn front end's
extraction in place of its schematic took 74297 Newton iterations and 141 s,
where the schematic took 70002 and 105 s. The extraction holds 257
transistors where the schematic front end holds 172, because each finger of
a multi-finger device is extracted as its own device, and about a thousand
wiring capacitors. The CI run of commit 7fdc028, with the extraction in
every column bench, the model's block runs and the drawn front end's own
configuration beside the column, took 71.3 minutes (spec checks 3701 s,
planted faults 571 s). Its first three gaps started together, two of them
at tt, and the slow-corner priority then gave the freed slots to ss_cold;
by the elapsed times seen during the run each tt and ss_cold gap took 20
to 30 minutes.

Where the time goes, and what is left
-------------------------------------

The CI run of commit ddd72e3 (the landing run, same design as 7fdc028)
took 78.3 minutes. In the run folders of the CI run of 7fdc028 the read's
fifteen gaps held the cores from the start to 61.6 minutes; the fifteen
other benches (the 20 mismatch samples, ``fe_transfer``, the loop benches,
the model's benches, the cold start and the decimator's flow) finished 42
minutes in, beside the read. By the figures above, an idle core needs about
14 minutes of CPU for a gap at tt and ff_hot and about 24 at ss_cold with
the extracted front end, so the read alone is about 260 minutes of CPU and
the other benches about 100 more: at least 45 minutes of wall time on eight
cores before the 1.3 times slowdown that eight busy cores showed, and before
the planted faults (about 9.5 minutes, most of it ``fe_transfer`` and the
model's block runs at three corners again). CI can't meet 45 minutes while
the read simulates five gaps of 263 cycles at three corners with this many
transistors.

Tried in this round, on a 40-cycle copy of gap 0 at tt (scratch, one thread
each, two copies at a time):

.. list-table::
   :header-rows: 1

   * - change
     - Newton iterations
     - timepoints
     - CPU (s)
   * - none (the CI options)
     - 76967
     - 11327
     - 184 to 209
   * - ``method=gear``
     - 126043
     - 21358
     - 321
   * - the extraction's parallel fingers merged into one device each (257
       to 183 transistors)
     - 75170
     - 11092
     - 162, against 192 for the same netlist unmerged beside it

Gear integration doubles the timepoints, so trapezoidal stays. Merging the
fingers saves about 15%, but signoff simulates the extraction that its own
pex makes, which splits the fingers, and a netlist of our own making would
take the judged netlist out of signoff's hands for a saving that doesn't
reach 45 minutes; it was not taken.

What is left is in the circuit: fewer transistors at each clock edge. Only
the front end's OTA takes its CMFB reference at vcmi (0.45 V), which one
NMOS passes at every corner; its two cmref switches as single devices would
remove 28 of the column's transistors (under 4%), and the integrators' OTAs
take theirs at vcm (0.75 V), where a single device fails at ss_cold. A
leaner bootstrapped switch, which all 32 switches would share, is the one
lever of the size needed; it has not been tried, because the switch's
stress repair and its drawn layout would have to be made again.

Noise estimate of the read
==========================

The front end reads the pixel as the difference of two samples. At the end
of p1 the reset switch s1 opens and each summing node keeps its charge,
offset and low-frequency noise included. Half a period later, at the end of
p2, integrator 1 samples the front-end output. Integrator 1 then adds its
own sample: at the end of its integrating phase (p1) its right plates leave
the OTA's summing nodes and carry that OTA's noise away with them. ngspice
has no periodic noise analysis, so ``fe_noise`` estimates the noise of the
read from three ``.noise`` runs at each of three pixels. The figure
(``noise_af``) is an estimate and is reported as one.

Frozen states
-------------

Each run starts from a frozen state (``benches/frozen.py``). One transient
of the front end with integrator 1 as its load runs for nine cycles at each
pixel and is read at 80% of p1 and of p2 of its last cycle. Integrator 1
leaves reset in the middle of the p2 two cycles before that, so it
integrates twice with the zero-input bit pattern and its OTA works at the
level of a read. The small-signal deck then holds the clock static in the
phase. One transient for both phases keeps the cost of three pixels down:
at ss_cold the bench took 9.1 CPU-minutes (attempt 11 of the failure note,
one worker), where the single-pixel bench of commit 79d5272 took 7.3. The
switches that conduct in that phase are in the deck with their on
resistance, so their thermal noise is part of the run. Every free node is
held at its frozen value through a 1 GH inductor, and the run fails if the
operating point is lost or a held node moves by more than 1 mV.

The holds shunt the floating summing nodes below a few hertz (1 GH against
about 1.5 pF). The sweep therefore runs from 100 Hz to 100 GHz, and
the bench fails if more than 1% of any run's variance lies in the last
decade.

Referring the stored sample to the output
-----------------------------------------

When s1 opens, summing node X keeps the charge

.. math::

   Q_X = \sum_k C_k \, (v_X - v_k)

over every capacitance on it: C2, the reference, trim and pixel capacitors
to their driven plates, the CMFB sense capacitor, and the OTA gates,
junctions and wires, which are counted to ground. In p2 node X floats, so
the same charge holds and the output of that side is

.. math::

   v_{out,X} = \frac{C_{\Sigma X} v_{X2} - \sum_d C_d v_{d2} - Q_X}{C_{2X}}

where C_ΣX is the node's total capacitance and d runs over the plates that
are driven in p2. Side A (the pixel side) drives ``fen`` and side B drives
``fep``, so the stored charge reaches the differential output as

.. math::

   y_1 = \frac{Q_B}{C_{2B}} - \frac{Q_A}{C_{2A}}

The p1 run takes the noise of y1 from a noiseless behavioural source built
from these capacitances. MIM units are measured by an ``ac`` run at the
corner, and gate and junction capacitances by ``op`` in the p1 state.

The p2 run takes the noise of y2, the differential voltage across
integrator 1's sampling capacitors, which equals v(fep, fen) at low
frequency. Integrator 1's sampling switches band-limit what those
capacitors keep, so broadband noise at the front-end output (the channel
noise of s3 on the small output nodes) is counted only up to their corner.
In p2 the summing nodes keep their charge in ``.noise`` as well. The read is
y2 minus y1.

Integrator 1's stored sample
----------------------------

In p1 the right plate R of each sampling capacitor sits on integrator 1's
summing node. When p1 ends, R keeps

.. math::

   Q_R = \sum_k C_k \, (v_R - v_k)

over the sampling capacitor Cs, the DAC capacitor Cd and the switch
junctions and wire on R. In p2 R is reset to ``vcmi``, so Q_R leaves the
integrator for good and its noise part is an error in the charge that Ci
integrates. Divided by Cs it is a voltage at integrator 1's input, and the
p1 run takes its noise from a behavioural source

.. math::

   e = \frac{Q_{Ra}}{C_{sa}} - \frac{Q_{Rb}}{C_{sb}}

with the capacitances measured as for the front end. Only the generators of
integrator 1's OTA (CMFB included) are counted from this run, because the
kT/C of its switches is the separate ``int1`` term.

Integrator 1's OTA is chopped at fs/2, so the sign of its noise flips every
sample. The sampled sequence's spectrum moves by fs/2, and what lands in
the band is what aliases onto fs/2. The white sample of equal in-band power
has the variance

.. math::

   \sigma^2 = f_s \sum_{k \ge 0} S\big((k + \tfrac{1}{2}) f_s\big)

which equals the integrated density for white noise and removes flicker
noise well below fs/2. The flicker noise that is still present near the odd
multiples of fs/2 is counted. σ is referred to the pixel through C2A/Vx, as
the front-end output is.

Correlation and folding
-----------------------

Both runs report every noise generator separately. Each generator is taken
as fully correlated between the two samples, with transfers of one sign,
which holds for the OTA and bias devices that offset storage cancels. The
power density of the difference is then

.. math::

   S_d(f) = S_1 + S_2 - 2\sqrt{S_1 S_2}\cos(2\pi f \, T/2)

with T the clock period. A generator that is present in one phase only, such
as a switch's channel, has one of the two densities near zero and adds its
whole power. The difference is integrated over the sweep, and because the
read is a sample, all of it is taken to fold evenly into the Nyquist band,
of which 2 kHz out of 256 kHz is kept. The in-band voltage is multiplied by
C2A and divided by Vx (1.4 V) to give capacitance.

Terms
-----

The bench prints every term in aF rms in the 2 kHz band:

========================  ====================================================
Term                      Contents
========================  ====================================================
``fe_ota_af``             front-end OTA devices, CMFB included
``fe_switches_af``        front-end switches and reference drivers
``bias_af``               bias block
``clock_af``              clock generator
``bench_af``              bench source resistances
``int1_load_af``          integrator 1's devices seen at the front-end output,
                          printed but not counted
``int1_af``               integrator 1's sampled kT/C, referred through C2
``int1_ota_af``           integrator 1's OTA, stored at the end of p1,
                          referred through its Cs and C2
``cm_imbalance_af``       CMFB refresh noise turned into signal by the two
                          nodes' imbalance
``front_end_af``          the counted terms less ``int1_af`` and
                          ``int1_ota_af``, which the model takes as the front
                          end's own noise
========================  ====================================================

The total ``noise_af`` is the root sum of squares of every term except
``int1_load_af``, whose switches are in ``int1_af``, and ``front_end_af``. No separate kT/C term
is added for the front end, because the switch and driver resistances are
in both runs and their integrated noise is the sampled kT/C. The CMFB
refresh capacitors sample their charge in one phase and return it in the
other, which neither run sees, so ``cm_imbalance_af`` stays its own term.
Integrator 1's OTA is a separate set of devices from everything in the
front end's runs, so ``int1_ota_af`` adds in power.

Pixels
------

The pixel changes node A's capacitance, the summing nodes' imbalance and
the front end's operating point, so every run is repeated with the pixel at
133.3, 166.7 and 200 fF. Each term is printed at each pixel with the pixel
in its name (``fe_ota_133ff_af``) and at its worst (``fe_ota_af``). The rows
read ``noise_af``, the largest total of the three, and ``cm_imbalance_af``,
the largest imbalance term. ``noise_worst_pixel_ff`` names the pixel of the
total.

Results
-------

The figures below come from scratch runs of the bench of commit d48838a,
made before it was committed
(``signoff sim signoff/column.toml fe_noise --corner C --at temp=125``) on
the extracted front end at 125 C. Every term is in aF rms in the 2 kHz band
and is the worst of the three pixels.

=================  ======  =======  ======
Term               tt      ss_cold  ff_hot
=================  ======  =======  ======
fe_ota             10.24   10.60    9.98
fe_switches        5.25    5.58     4.93
bias               0.18    0.25     0.36
clock              0.01    0.01     0.01
bench              0.26    0.23     0.29
int1               4.86    5.24     4.50
int1_ota           6.44    6.76     5.95
cm_imbalance       0.90    1.64     1.86
int1_load (not     2.52    2.72     2.32
counted)
noise_af           14.08   14.72    13.53
worst pixel (fF)   200     133.3    200
=================  ======  =======  ======

The estimate misses the specification's 12 aF at every corner. Integrator
1's OTA is the second largest term. Its summing node carries about
60 nV/√Hz of white noise up to about 20 MHz at ss_cold (the fold sinks give
72% of it), which chopping leaves in the sample. The front-end OTA's
thermal noise is still the largest term. Offset storage cancels its flicker
noise, but its two samples of white noise, half a period apart, are
uncorrelated and both pass through the noise gain of the summing nodes over
C2.

The pixel moves the total by less than 0.6 aF. At ss_cold the two ends are
within 0.01 aF of each other. The 133 fF end is the worst there by its
imbalance term (1.64 aF), because node A is then the smaller node by about
66 fF. At tt and ff_hot the 200 fF end is the worst, where node A is the
larger node and the OTA's noise gain is highest.

Budget at the worst corner
--------------------------

ss_cold with a 133 fF pixel, in aF rms in band and as a share of the read
variance:

==================================  ======  =====
Source                              aF      share
==================================  ======  =====
front-end OTA                       10.51   51%
front-end switches (kT/C)           5.52    14%
integrator 1's OTA                  6.76    21%
integrator 1's kT/C                 5.24    13%
CMFB refresh through the imbalance  1.64    1.2%
bias, clock and bench               0.33    <0.1%
total                               14.72
==================================  ======  =====

Levers
------

Each lever below was predicted from the terms at ss_cold with a 133 fF
pixel (the budget above) before it was built. The attempts and their
figures are in the failure note on the input-referred noise.

In p1 the OTA's output is its input, so the stored charge on a node of
capacitance CΣ is CΣ·v with v² ≈ n·kT/C_L1, where C_L1 is CΣ plus the output
load. Referred to the pixel it is CΣ·v/Vx, whatever C2 is. In p2 the feedback
factor is about C2/CΣ, the output noise is about n·kT/(β·C_L2), and the
charge at the pixel goes as √(C2·CΣ). The stored sample holds about 73% of
the front-end read variance (485 µV against 296 µV at the output), so the
front-end OTA term scales as √(0.73·a1² + 0.27·a2²) for factors a1 and a2 on
the two parts. Integrator 1's kT/C goes as C2·√((1 + Cd/Cs)/Cs) and its OTA
term as C2·(Cs + Cd)/Cs·v, with v² proportional to β1/C_L of its p1 loop.

.. list-table::
   :header-rows: 1

   * - lever
     - predicted effect
     - predicted total (aF)
   * - 1: C2 from 9 to 6 units a side, integrator 1 at Cs 13, Cd 7, Ci 56
       units (Cs/Cd 1.86 and a1 = 0.125 keep the modulator's input range)
     - CΣ falls from 1056 to 941 fF: fe_ota ×0.87 (a1 = 0.905, a2 = 0.77)
       to 9.2, fe_switches ×0.94 to 5.2, int1 ×0.74 to 3.9, int1_ota ×0.76
       to 5.1 (β1 and C_L of integrator 1 change little), cm_imbalance
       unchanged
     - 12.4
   * - 4: integrator 1's Cs, Cd and Ci doubled on top of lever 1 (26, 14
       and 112 units)
     - int1 ×0.71 to 2.7; C_L of integrator 1 doubles, so int1_ota ×0.71 to
       3.6; the front end's p2 load grows from 73 to 86 units, fe_ota to
       about 9.0
     - 11.5
   * - 4 alone: integrator 1 at 28, 10 and 80 units with C2 at 9 units
       (after lever 1 failed on fe_inl at ff_hot)
     - int1 ×0.71 to 3.7, int1_ota ×0.71 to 4.8; the front end's p2 load
       from 74 to 88 units, so fe_ota ×0.98 to 10.3 and fe_switches about
       5.6
     - 13.3
   * - integrator 1's output load of 30 units a side on top of lever 1, in
       place of lever 4 (predicted when it was built but written here after
       its run)
     - C_L of integrator 1's p1 loop from about 17 to 47 units, so v² ×0.37
       and int1_ota from 5.0 to 3.0; the other terms as with lever 1
     - 11.9
   * - integrator 1's output load of 30 units a side with C2 at 9 units
       (predicted when it was built but written here after its run)
     - int1_ota ×0.66 to 4.5, no other term moves
     - 13.8
   * - 2: output load from 60 to 120 units a side, on top of levers 1 and 4
     - C_L1 from 3.4 to 5.7 pF and C_L2 doubled: fe_ota ×0.75 to 6.9;
       fe_switches rise by about 10% to 5.7 (the load holds the C2 switches'
       output side still)
     - 10.2
   * - 3: balance on node B from 13 to 11 units
     - CΣ of node B falls by 77 fF: fe_ota and fe_switches ×0.985, about
       -0.15 aF; at ff_hot with a 200 fF pixel node A is already the larger
       node by 63 fF, so the imbalance grows to about 120 fF and
       cm_imbalance to about 3.5 aF, past its own row of 2 aF. The term is
       the refresh capacitors' kT/C times the imbalance, which a stronger
       common-mode loop does not change
     - +0.2 at ff_hot
   * - 5: input pair from W = 30, L = 1 um to W = 15, L = 0.5 um (same W/L,
       a quarter of the area)
     - the gate capacitance falls from about 120 to 30 fF a node, CΣ by 8.5%,
       at about the same gm: fe_ota and fe_switches ×0.96, int1_ota ×0.97.
       Halving W alone would lower gm by about 20% and raise the OTA's
       noise factor more than CΣ falls
     - -0.4

Assumptions
-----------

- Every generator is fully correlated between the samples with transfers of
  one sign. A generator whose transfers differ in sign would be
  under-counted.
- The folded read noise is white in the Nyquist band. The part of the
  flicker noise that the two samples do not cancel is not white, and
  noise below 100 Hz is not covered.
- Gate and junction capacitances are linear and counted to ground.
- A leakage current into a summing node while it floats in p2 (an open
  switch, a gate) is integrated by ``.noise`` from the start of the sweep
  instead of over half a period, so those generators are over-counted. They
  are kept. At tt they hold about 2% of the read variance.
- Integrator 1's chopper swaps its OTA's gate charge between the sides at
  the end of every p2. The noise in that charge is not counted. The gates
  carry about 120 fF a side against about 650 fF of Cs and Cd on the right
  plates, so it is expected well below ``int1_ota_af``.
- Integrator 1's OTA noise in p2 reaches only integrator 2, where the loop
  shapes it out of band, and is not counted.

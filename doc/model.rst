Modulator model
===============

The model describes the front end and the second-order modulator in real
numbers, one step a clock cycle (``model/modulator_model.sv``). It runs in
Icarus and feeds the sinc-cubed decimator (``rtl/decimator.sv``) through
``model/model_bench.sv``. We do not assume its coefficients from the
capacitor counts. Every parameter is measured at each corner by short
transistor runs of the blocks, inside the same command bench that uses the
model, so a slip in a netlist moves the model as it moves the circuit.

Equations
---------

Let v1 and v2 be the integrators' differential outputs at the end of p2,
where the next stage samples them, x the front end's differential output
that integrator 1 samples in p2, C the pixel and y = +1 or -1 the bit, with
``bs`` high for +1. Cycle n then computes:

- x[n] = g (C[n] - C0) + k (C[n] - Cm)^2 + e_fe + e_1
- v1[n] = p1 v1[n-1] + a1 x[n-1] + d1 y[n] + o1 + c1 (-1)^n
- v2[n] = p2 v2[n-1] + a2 (v1[n-1] + e_2) + d2 y[n] + o2
- w2[n] = v2[n-1] + s2 (v2[n] - v2[n-1])
- y[n+1] = +1 where q (w2[n] - Voff) + h y[n] > 0, and -1 otherwise

``rst`` clears both integrators and holds y at -1, as in the column. The
noise terms are Gaussian samples from a fixed seed.

.. list-table::
   :header-rows: 1

   * - symbol
     - plusarg
     - meaning
     - measured by
   * - g, C0, k
     - ``fe_gain``, ``fe_zero_ff``, ``fe_bow``
     - front end's absolute gain, zero point and bow about mid-scale (Cm)
     - front end at 133.3, 166.7 and 200 fF
   * - p1, p2
     - ``int1_pole``, ``int2_pole``
     - leak of each integrator from its OTA's finite gain
     - integrators with a forced bit
   * - a1, a2
     - ``int1_input``, ``int2_input``
     - sampling over integrating capacitor, as settled at the end of p2
     - integrators with a forced bit
   * - d1, d2
     - ``int1_dac``, ``int2_dac``
     - DAC charge over the integrating capacitor times the reference step, with its sign
     - integrators with a forced bit
   * - o1, c1, o2
     - ``int1_offset``, ``int1_chop``, ``int2_offset``
     - fixed charge a cycle, and the part of integrator 1's that follows its chopper
     - integrators with a forced bit
   * - s2
     - ``int2_settled``
     - share of integrator 2's step reached at the end of p1, where the comparator decides
     - integrators with a forced bit
   * - Voff, h, q
     - ``comparator_offset``, ``comparator_hysteresis``, ``comparator_polarity``
     - comparator's offset, hysteresis and sign, through its output gate
     - comparator on a staircase
   * - e_fe, e_1, e_2
     - ``fe_noise``, ``int1_noise``, ``int2_noise``
     - rms a sample of the front end (OTA, switches, bias and CMFB terms), and the sampled kT/C of integrator 1 and integrator 2
     - ``fe_noise`` at the corner's temperature, and kT/C of integrator 2's capacitors

The transient's coefficients already carry the OTA's finite gain and the
settling of both phases, because they are read where the circuit is read.
Integrator 1's share settled at the end of p1 (``int1_settled``) is printed
but not used, since nothing samples integrator 1 then.

Block runs
----------

``benches/model_blocks.py`` writes four kinds of deck from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs them two at a time,
each with one thread:

- The front end with integrator 1 held in reset as its load, at three pixel
  values, 12 cycles each. The output is read 30 ns before the end of p2 in
  the last two cycles. The options are fe_transfer's (``klu reltol=2e-5
  trtol=200``).
- Both integrators with the comparator as load, three reset cycles and
  sixteen more. Integrator 1's input steps by 0.1 V differential about
  ``vcm`` on side A, as the front end drives it, and the bit is forced. Both
  follow balanced eight-cycle patterns that keep the ideal loop's states
  within 0.14 V differential. Both equations are fitted by least squares from
  the third cycle after the reset, and the bench fails if a cycle misses its
  equation by more than 2% of the DAC step. The options are ``klu
  reltol=2e-5 trtol=14``. With fe_transfer's window of 200, a few cycles of
  integrator 2 came out 10 mV off their neighbours. The window of 14 leaves
  residuals of a few microvolts.
- The comparator with its output gate, on a staircase of 0.1 mV steps up
  and back down over +-2 mV. The offset and hysteresis are therefore
  resolved to 0.05 mV.
- ``model_sndr`` alone also runs ``fe_noise`` at the corner's temperature.

At ss_cold both integrators' outputs part during the reset, by 70 mV on
integrator 1 after three cycles and by 130 mV after eight, where at tt they
stay together. Integrator 1 then leaves the reset off zero, and its mean walks
integrator 2 by about 0.2 V a pattern, so the run is kept to two patterns and
integrator 2 stays within 0.44 V differential. The column uses the same
reset, so its read at ss_cold probably starts from such a state too. This was
not checked in a column run, and the cause was not looked into.

CPU seconds of each run, from the ``signoff sim`` runs of ``model_sndr`` on
commit df845a4, one corner at a time while other work shared the machine:

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss_cold
     - ff_hot
   * - front end, three runs
     - 19.2, 20.3, 20.3
     - 25.2, 26.3, 24.8
     - 17.6, 17.7, 17.0
   * - integrators
     - 85.6
     - 86.4
     - 76.0
   * - comparator
     - 9.9
     - 9.8
     - 9.4
   * - fe_noise
     - 67.7
     - 77.1
     - 85.2
   * - total
     - 223
     - 250
     - 223

The column read runs the same blocks without ``fe_noise``, beside its
gaps, on one worker: about 155 s of CPU at tt. The Icarus run of the model
takes about 2 s for the 132,000 cycles of ``model_sndr``.

SNDR
----

``model_sndr`` drives the model with a capacitance sine of -6 dBFS (16.7 fF
about 166.7 fF), with the corner's noise, and computes the SNDR with numpy
from 1024 decimated words at 4 kS/s, with the sine in bin 63 (246.1 Hz) and
every other bin up to 2 kHz as noise and distortion. It also prints the SNDR
of the same record as a bitstream in a flat 2 kHz band, with a Hann window.
The decimator's droop towards 2 kHz takes about 2.5 dB off the white noise
in the words, which is why the two differ.

.. list-table::
   :header-rows: 1

   * - corner
     - noise (aF rms in 2 kHz, estimate)
     - sndr_db (words)
     - sndr_bitstream_db
   * - tt
     - 10.17
     - 63.78
     - 61.27
   * - ss_cold
     - 9.33
     - 64.53
     - 62.03
   * - ff_hot
     - 11.19
     - 61.09
     - 59.19

The row ``sndr`` (56 dB) is met at every corner. The stretch row (62 dB) is
met at tt and ss_cold and missed at ff_hot, where the noise is highest. The
noise is the estimate of ``fe_noise`` on the schematic at each corner's own
temperature, so these figures are the model's with that estimate. They are
from the runs of commit df845a4 above. After the ota and frontend schematics
were redrawn with wires (merged in commit 3dc8993), one more run at tt gave
63.79 dB from the words and 61.34 dB from the bitstream, with the front
end's gain moved from 4.6974 to 4.6971 mV/fF. The other corners were not
rerun.

Agreement with the transistors
------------------------------

``column_read`` runs the model's block runs beside its gaps, then the model
without noise at the same five pixels with the read's own timing (reset
and settling cycles, the 255-cycle triangular window), and prints
``model_agreement_pct``: the worst difference from the transistors' density
in % of the transistors' full-scale span. The whole read was not run here.
Instead the model's densities from ``make model-linearity`` on commit df845a4
were compared with the transistor densities of the CI run of commit 89ec539,
both with the 16 settling cycles that the read then had:

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, 133.3 to 200 fF
     - model
     - agreement (% FS)
   * - tt
     - 0.356201 0.434265 0.512390 0.590454 0.668579
     - 0.356262 0.434448 0.512634 0.590881 0.669006
     - 0.137
   * - ss_cold
     - 0.265503 0.332642 0.399841 0.466980 0.534180
     - 0.265686 0.332764 0.399780 0.467041 0.534180
     - 0.068
   * - ff_hot
     - 0.467712 0.559204 0.650696 0.742126 0.832886
     - 0.467712 0.559265 0.650818 0.742004 0.833130
     - 0.067

The limit is 0.5% of full scale, and the model meets it at every corner by
this comparison. Note that the windowed density moved by up to about 1e-4
when the parameters were rounded to six digits, because a bit that moves by
one cycle changes it by the window's step of 1/16384. Differences of that
size are the window's and not the model's.

Full linearity
--------------

``make model-linearity`` runs the block runs of each corner, then the model
without noise at 201 static pixels from 133.3 to 200 fF, each held for eight
words of which the last four are averaged. It prints the INL against the
best-fit line in % of full scale and the worst code error of a 10-bit code
after the offset and gain are trimmed at the two end points, as the system
does.

.. list-table::
   :header-rows: 1

   * - corner
     - INL, best-fit line (% FS)
     - code error (LSB of 10 bits)
     - gain (words per fF)
     - fe_inl on transistors (% FS), CI run of 89ec539
   * - tt
     - 0.0137
     - 1
     - 9836
     - 0.0119
   * - ss_cold
     - 0.0045
     - 1
     - 8449
     - 0.0288
   * - ff_hot
     - 0.0751
     - 2
     - 11494
     - 0.0827

The figures are from ``make model-linearity`` on commit df845a4. The INL is
almost wholly the front end's bow, and a code error of 1 LSB is what the
rounding of two codes alone can give. At ss_cold the model's INL lies well
below the transistors' fe_inl, because a parabola through three points
misses the shape of higher order that the nine points of fe_transfer see.
The model's linearity is therefore no better than its front end's fit, and
fe_inl on the transistors remains the row that judges it.

Planted fault
-------------

``tests/faults/int2_dac_polarity.patch`` swaps ``y`` and ``yb`` on the four
gates of integrator 2's DAC, so the bit is added to integrator 2 where it
should be subtracted. The integrator run then measures ``int2_dac`` as
+0.1049 in place of -0.1049, and the model's loop runs away. In a
``signoff sim`` of ``model_sndr`` on a patched copy of commit df845a4,
``sndr_db`` fell to -11.84 dB at tt and -7.59 dB at ff_hot. The fault is a
``[[fault]]`` of ``signoff/column.toml`` with ``fails = "spec:sndr"``. It was
not run through ``signoff run`` here, nor at ss_cold.

Limits of the model
-------------------

- The integrators do not clip. A loop that runs away, as under the planted
  fault, grows without bound where the circuit would saturate.
- The front end is a parabola through three points, so any shape of higher
  order in its transfer is not modelled.
- The blocks are schematics without mismatch, so the comparator's offset is
  systematic only, and below the staircase's 0.05 mV resolution at every
  corner.
- Noise is white from sample to sample. Flicker noise left after offset
  storage and chopping is inside the ``.noise`` estimate only as far as
  ``fe_noise`` counts it.
- The model is run in Icarus. Verilator (``--lint-only --timing``) reads it
  with no error, warning only of the model's blocking assignments in its
  clocked block and of one nonblocking assignment in the testbench's
  initial block, but the model was not run in Verilator.

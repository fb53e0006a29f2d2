Decimator
=========

The decimator turns the column's 512 kHz bitstream into a 4 kS/s word. It is
a sinc-cubed (CIC, order 3) filter by 128 in ``rtl/decimator.sv``, with three
integrators at the bit rate and three combs of unit delay at the word rate.
We take the bit as an unsigned count: a 1 adds one and a 0 adds nothing, so
the word is the filter's weighted density of ones.

Design
------

The three integrators are chained within one clock cycle, so the third one
holds the triple sum up to and including the bit just sampled. When a block
of 128 bits is complete, the combs take the third integrator's value, and
the word and ``valid`` are registered on the next rising edge. The adders are
ripple chains, which is ample at a period of 1953 ns.

The filter's gain is 128^3 = 2^21, so the word runs from 0 (a window of
zeros) to 2^21 = 2097152 (a window of ones), and a density of one half reads
2^20. That range needs 22 bits, the input's one bit plus 3 log2(128) = 21
bits of growth, and every register of the datapath has that width. The
integrators wrap around modulo 2^22, which is the normal CIC practice and
harmless, because the combs take their differences in the same modulus.
Bit 21 of the word is set only by a full window of ones, so a 21-bit reader
can saturate that one code to 2^21 - 1.

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - rate
     - holds
   * - ``integrator1`` to ``integrator3``
     - 22 each
     - bit
     - the running single, double and triple sums
   * - ``delay1`` to ``delay3``
     - 22 each
     - word
     - each comb's input at the previous word
   * - ``word``
     - 22
     - word
     - the output
   * - ``phase``
     - 7
     - bit
     - the bit's place in its block of 128
   * - ``dump``, ``valid``
     - 1 each
     - bit
     - the block's end and the output strobe

The response has a zero at every multiple of 4 kHz, among them 256 kHz,
where integrator 1 is chopped. Its droop is 0.17 dB at 250 Hz and 11.8 dB at
2 kHz.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - width
     - function
   * - ``clk``
     - in
     - 1
     - 512 kHz, every register takes the rising edge
   * - ``rst``
     - in
     - 1
     - synchronous, active high, clears every register
   * - ``bs``
     - in
     - 1
     - the modulator's bit, which must be stable across the rising edge
   * - ``word``
     - out
     - 22
     - 2^21 times the weighted density of ones
   * - ``valid``
     - out
     - 1
     - high for one clock cycle when a new word is presented

Timing and latency
------------------

We count the rising edges after reset from 0, the first edge with ``rst``
low. Word k is the sinc-cubed sum of bits 128k - 254 to 128k + 127, and it
is presented after edge 128k + 128, one clock cycle after the edge that takes
its last bit, with ``valid`` high for that cycle. The filter's group delay is
190.5 bit periods (372 us).

``rst`` must be high across at least one rising edge, which clears every
register at once. The filter then counts zeros for every bit before the
reset, so words 0 and 1 are partial sums and read low. Word 2 is the first
whose window lies wholly after reset.

Verification
------------

``decimator_bench`` drives the decimator with the bitstream of the modulator
model (``model/modulator_model.sv``) at the design's nominal coefficients,
which ``python3 -m holvex.model`` prints as plusargs: the front end's gain of
Vx over C2, 0.35 and 0.125 into integrator 1, 0.3 and 0.075 into
integrator 2, ideal blocks and 0.5 mV rms of front-end noise from a fixed
seed. Its pixel is a 250 Hz sine of 52 fF about the front end's zero point,
which swings the loop's input over about half the feedback level. After 512
words from the loop, the bench holds the bit at 1 and then at 0 for four
words each, so the two full-scale codes are reached. Every word is compared
with a reference that the bench computes by direct convolution of the
recorded bits with the sinc-cubed impulse response (382 taps, built by
convolving three boxes of 128). A word that differs, comes on the wrong cycle
or is unknown counts as a failure, as does every missing or extra word, and
the bench prints ``failures``.

``decimator_reset`` runs in Icarus from an unknown state, with ``rst`` and
``bs`` both unknown for four cycles. It first makes sure that the outputs
are unknown, and stops with an error otherwise, because the test would then
prove nothing. It then asserts ``rst`` for one rising edge with ``bs`` still
unknown, runs 520 cycles with random bits from a fixed seed, and prints
``unknown_outputs``, the number of the 23 output bits (``word`` and
``valid``) that are x or z on any cycle after the reset edge.

``make decimator`` lints the RTL with Verilator (``-Wall``, clean) and runs
both benches.

The planted fault ``decimator_width`` sizes the datapath by the growth alone
(21 bits). It leaves the sine's words right and makes the two full-scale
words of ones read 0, so ``decimator_bench`` gives ``failures = 2``. This was
checked by running ``signoff sim signoff/column.toml decimator_bench --corner
tt`` on a copy of commit e9dd236 with the patch applied (``git apply --check``
passes). The reset test still gives 0 on that copy. It has not yet been
judged by ``signoff run``.

Flow
----

``flow/decimator.sh`` takes the RTL through the stock OpenROAD flow on
sky130_fd_sc_hd up to the routed and filled database, with Yosys reading the
RTL through ``read_slang`` and every tool on one thread (``NUM_CORES=1``), in ``build/flow/decimator``, which it empties first.
It then times the routed layout in an OpenROAD session of its own.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - clock
     - 1953.125 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - derate
     - 0.95 early and 1.05 late, on cells and nets
   * - inputs (``rst``, ``bs``)
     - 0 to 390.6 ns after the clock (20% of the period), driven by a buf_2
   * - outputs
     - 0 to 390.6 ns before the next clock, 10 fF each
   * - flow corners
     - slow ss at -40 C and 1.60 V, fast ff at -40 C and 1.95 V
   * - floorplan
     - 40% core utilization, placement density 0.60, hold margin 0.1 ns

In the kit's tables, ss at -40 C is slower than at 100 C and ff at -40 C
faster than at 100 C, so the cold libraries are taken for both corners.
Parasitics are extracted from the routed layout with the kit's OpenRCX rules,
the maximum set for the slow corner and the minimum set for the fast one.
The script prints the worst setup and hold slack over both corners and the
sum of the detailed router's last violation count and the nets that
``check_antennas`` reports. A failed flow step, a missing file or a report
line that cannot be read makes it exit non-zero and print no figure.

Results
-------

The figures below are from ``signoff sim signoff/column.toml BENCH --corner
tt`` for each bench on a clean copy of commit e9dd236 (``git archive``), run
while another CI run shared the machine.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - limit
     - result
     - wall
     - CPU
   * - ``decimator_bench``
     - ``failures``, 520 words
     - 0
     - 0
     - 2.0 s
     - 2.1 s
   * - ``decimator_reset``
     - ``unknown_outputs``
     - 0
     - 0
     - 0.9 s
     - 1.1 s
   * - ``decimator_flow``
     - ``setup_slack_ns``
     - at least 0
     - 1545.629 at slow, 1558.145 at fast
     - 3 min 14 s
     - 3 min 12 s
   * -
     - ``hold_slack_ns``
     - at least 0
     - 0.199 at fast, 0.626 at slow
     -
     -
   * -
     - ``violations``
     - 0
     - 0 (routing 0, antenna 0)
     -
     -

Setup slack is set by the port budgets of 20%, and the worst path itself takes
about 17 ns at the slow corner. In the same run the die is 160.6 um square and the design
area is 11395 um^2 (47% of the core), with 163 flip-flops, 36 buffers added
for timing, and 32 clock buffers and inverters. Detailed routing reached no
violation on its fourth pass. Global routing with repair (48 s) and detailed
routing (89 s) take most of the flow's time.

What is not run
---------------

- The synthesised and routed netlists are not simulated, and no equivalence
  check is made between them and the RTL.
- The GDS is written by the stock flow but is not checked by the kit's DRC
  deck, and no LVS is run. The violation count is the router's and
  ``check_antennas``'.
- The bench's stimulus is the ideal loop, not yet the modulator model.

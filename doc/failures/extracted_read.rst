The column read on the extracted front end
==========================================

What we saw
-----------

The CI run of commit 7fdc028 was the first whole column run with the drawn
front end's extraction in every bench. It ended in SIGNOFF FAIL on rows that
the schematic had met:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - schematic, CI run of 89ec539
   * - read_typical
     - 3% FS
     - 15.41%
     -
     -
     - 0.618%
   * - read_linearity
     - 1.5% FS
     - 0.072%
     - 1.577%
     - 1.873%
     - 0.0098, 0.0114, 0.146%
   * - model_agreement
     - 0.5% FS
     - 0.10%
     - 2.08%
     - 2.49%
     - not run
   * - zero_offset, 20 samples
     - 5% FS
     - mean -11.97%
     -
     -
     - 0.849% at 3 sigma

The whole read had not been run on the extraction before the merge; only
the front end's own benches had, one corner at a time.

Cause, as far as it was followed
--------------------------------

- Offset at tt. ``fe_transfer`` in the same run puts the front end's zero
  point at 172.8 fF and its gain at 4.49 mV/fF, where the schematic gave
  164.0 fF and 4.70 mV/fF. An extra 8.8 fF on the reference side of the
  subtraction is 13% of full scale, which is both the read's offset from the
  expected line at tt and the zero-scale offset. The extraction carries about
  136 fF of wiring on each summing node, which the held input common mode
  should make harmless, so the shift points to coupling from a driven net.
  The extracted netlist (``signoff sim`` of commit 7fdc028) holds 9.10 fF
  of wiring between pix and crefdrv, which steps by Vx with Cref and so adds
  to the reference: that is the 8.8 fF shift. It also holds 16.05 fF between
  pix and c2a (16.23 fF between sumb and c2b) in parallel with C2's 295 fF,
  which lowers the gain by about 5% (4.4% seen). Both are about 1.8 fF for
  each MIM unit, and most of that is an artefact of the kit's Magic deck,
  which does not let capm shield a unit's top-plate metal4 from its
  bottom-plate metal3; the failure note "MIM top plates in the kit's
  extraction" gives the cause, the fix in the layout and what stays open.
- The 200 fF point at ss_cold and ff_hot. The four points from 133 to
  183 fF agree with the model within 0.03% of full scale at every corner,
  and the 200 fF point falls below it by 0.0052 in density at ss_cold and
  0.0084 at ff_hot. The bits of that gap at ss_cold hold their mean from
  cycle 12 to the end, so it is not the shorter settling. The front end's
  residual at ff_hot bows at the same end (fe_inl 0.175%), which the note on
  front-end linearity puts on the wiring of the CMFB's sense node; the model
  follows the bow through three pixel values only.
- The row zero_offset read the signed offset, and signoff counted -10.78
  (the mean plus three sigma) as met against at most 5. The bench now prints
  the offset's magnitude, and the row stands in the pending list.

After the fix
-------------

The failure note "MIM top plates in the kit's extraction" narrows each MIM
unit's top-plate contact and evens the summing nodes again. A scratch
``signoff sim signoff/column.toml column_read`` of that layout, all three
corners:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - read_typical
     - 6.66%
     -
     -
   * - read_linearity
     - 0.0149%
     - 0.0578%
     - 0.2734%
   * - model_agreement
     - 0.079%
     - 0.347%
     - 0.154%

and ``column_offset`` over 20 samples 5.97% at 3 sigma (mean 4.85%).
read_linearity and model_agreement are met. read_typical and zero_offset
still carry the part of the top-plate coupling that the kit's deck counts
through capm; they stand in the pending list with the stand-in's figures.

The 200 fF point that bent at ss_cold and ff_hot before the fix now lies on
the line. At ss_cold its density had been 0.4961, with half of the bits in
an alternating pattern (the bitstream's component at fs/2 was 0.25, where
every other gap gave 0.04 at most). Integrator 1 is chopped at fs/2, and
the zero-offset note already records that a bit pattern locked to the
chopper state turns any error that differs between the two states into
offset. A 40-cycle copy of gaps 3 and 4 at ss_cold on the new layout
(scratch) shows the front end's output at integrator 1's sampling edge as
-47.2 and +19.1 mV, 3.98 mV/fF apart as in ``fe_transfer``, and the same for
either bit, so the front end delivers a linear output and the bend was in
the loop. The fix moved the ss_cold zero point from 200.3 to 195.1 fF, and
the 200 fF point to a density of 0.520, off the locked pattern. A pixel
within a few femtofarads of a corner's zero point can still lock; no read
has been made there. The model holds integrator 1's chopped offset as a
term that swaps sign every cycle, but no error that follows both the
chopper state and the bit; whether it shows such a lock has not been run. What bent the ff_hot point, which showed
no fs/2 component, was not found.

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
  which lowers the gain by about 5% (4.4% seen). The coupling onto pix has
  to come out of the layout (the crefdrv track shielded from node A), since
  9 fF is less than a third of a MIM unit and can't be trimmed out by units.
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

Not done
--------

No attempt has been made on these rows; they stand in the pending list
with the figures above.

MIM top plates in the kit's extraction
======================================

What we saw
-----------

The CI run of commit 7fdc028 read the column with the drawn front end's
extraction and missed read_typical (15.41% of full scale at tt) and
zero_offset (mean 11.97%). ``fe_transfer`` put the front end's zero point at
172.8 fF, where the schematic gives 164.0 fF, and its gain at 4.49 mV/fF
against 4.70. The extraction held 9.10 fF between pix and crefdrv, in
parallel with Cref's five units, and 16.05 fF between pix and c2a, in
parallel with C2a's nine: about 1.8 fF for every unit, whatever its net.

Cause
-----

The kit's Magic technology puts the MIM plane (capm, plane ``cap1``) after
metal5 in its plane order, with a comment that this is deliberate and may be
reconsidered. Magic counts a layer as a shield only between two planes in
that order, so it extracts a unit's top-plate metal4 as coupled to its
bottom-plate metal3 through the capm plate that lies between them, which
sits at the top plate's own potential. The generator's unit at full contact
coverage carries metal4 over 3.51 by 3.51 um of the plate, at 84 aF/um2 and
71 aF/um of edge in the deck. One unit extracted alone (W = L = 3.9 um,
Magic batch run, this commit's scripts):

.. list-table::
   :header-rows: 1

   * - unit
     - top to bottom plate, kit's deck (fF)
     - capm between metal3 and metal4 (fF)
   * - contact over the whole plate (the generator's default)
     - 1.666
     - 0.431
   * - contact strip of 15% at the east edge
     - 0.760
     - 0.318
   * - contact strip of 15% at the west edge
     - 0.572
     - 0.130

The second column is a copy of the kit's deck with only the plane order
changed, so that capm lies between metal3 and metal4 (and capm2 between
metal4 and metal5); the MIM model of the kit holds the plates' own
capacitance, edges included. So about three quarters of what Magic put on
each unit is not in the silicon. The whole of that artefact lies in front of
the external pixel: it adds to Cref, C2 and Ctrim alike, so the ratios
inside the array keep, but the zero point and the gain against the pixel
move.

Fix
---

- Each unit is drawn by the kit's generator with a contact coverage of 15%
  at one edge (``ccov``), the east edge on units whose top plate leaves
  upwards and the west edge on the others, away from the via on the bottom
  plate. The top-plate stubs land on that strip. This lowers the coupling in
  both extractions, so it is kept whatever the deck.
- The 13 balance units on sumb lost more of the counted coupling than the 16
  units on pix, so the balance run of the pix track in the main channel
  went from 88 um to 5 um; both summing nodes carry 108.0 fF of wiring in
  the kit's extraction (135.6 fF before).
- No unit is resized to cancel what remains. The remaining offset in the
  kit's extraction is mostly the artefact, and a unit sized against it
  would put the silicon's zero point off by as much the other way.

Runs
----

Scratch ``signoff sim signoff/column.toml fe_transfer`` on this layout,
kit's extraction:

.. list-table::
   :header-rows: 1

   * - corner
     - zero point (fF)
     - gain (mV/fF)
     - fe_inl (% FS)
     - before (CI run of 7fdc028)
   * - tt
     - 167.57
     - 4.622
     - 0.0369
     - 172.8, 4.49, 0.0439
   * - ss_cold
     - 195.12
     - 3.981
     - 0.0323
     - 200.3, 3.89, 0.0444
   * - ff_hot
     - 142.73
     - 5.377
     - 0.1205
     - 148.0, 5.20, 0.175

pix to crefdrv 3.874 fF (9.102 before), pix to c2a 6.842 fF (16.05 before).

Stand-in: ``make capm-shield`` extracts the same GDS with the kit's deck and
with the copy whose plane order puts capm between metal3 and metal4, and
scales every capacitor between two of the front end's pins in signoff's
extraction to the second (pix to crefdrv 1.583 fF, pix to c2a 2.721 fF).
``benches/capm_shield.toml`` then runs the column's benches on it. Scratch
runs of this commit, at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - kit's extraction
     - capm as a shield
     - schematic
   * - zero point (fF)
     - 167.57
     - 165.28
     - 164.0
   * - gain (mV/fF)
     - 4.622
     - 4.685
     - 4.70
   * - zero_offset, 3 sigma of 20 samples (limit 5%)
     - 5.97% (mean 4.85%)
     - 2.08% (mean 1.71%)
     - 0.849% (CI run of 89ec539)
   * - read_typical (limit 3%)
     - 6.66%
     - 2.66%
     - 0.618% (CI run of 89ec539)

On the kit's extraction the whole read of this layout (scratch, three
corners) meets read_linearity (0.0149, 0.0578 and 0.2734%) and
model_agreement (0.079, 0.347 and 0.154%); see the note on the extracted
read.

The stand-in on the final layout
-------------------------------

``make capm-shield`` on commit ed68291 (the circuit and layout of commit
2f674f0: the common-mode loop of attempt 7, its output load and 30 fF CMFB
capacitors; the MIM array of Cref, C2, Ctrim and the balance units is
unchanged), at tt, 21 min 25 s of wall time and 97 minutes of CPU. The
kit's extraction column is the CI run of 2f674f0.

.. list-table::
   :header-rows: 1

   * - figure
     - kit's extraction
     - capm as a shield
   * - zero point (fF)
     - 167.53
     - 165.25
   * - gain (mV/fF)
     - 4.608
     - 4.671
   * - fe_inl (limit 0.1%)
     - 0.0212%
     - 0.0199%
   * - zero_offset, 3 sigma of 20 samples (limit 5%)
     - 5.50% (band from 4.48%)
     - 2.93% (band from 0.44%)
   * - read_typical (limit 3%)
     - 6.70%
     - 2.70%
   * - read_linearity (limit 1.5%)
     - 0.373%
     - 0.049%
   * - model_agreement (limit 0.5%)
     - 0.338%
     - 0.039%

The pin-to-pin coupling from the Cref drive to the pixel falls from 3.874
to 1.583 fF, as on 821d815. On the stand-in the read's bend at the fourth
point that the kit's extraction shows at tt is gone (read_linearity 0.049%
against 0.373%), so that bend comes with the artefact's couplings rather
than with the common-mode loop; it was not traced further. zero_offset's
band is wider than on 821d815 (0.44 to 2.93% against 1.34 to 2.08%), with
about the same mean; the change of the CMFB pair and its capacitors is the
likely cause and was not analysed.

What stays open
---------------

read_typical and zero_offset are judged on signoff's extraction, which
holds the artefact, and stand in the pending list with reasons that start
with ``tool:`` and the stand-in's figures. On the stand-in both are met,
read_typical with little room (2.70% against 3% on the final layout): what is left of each
unit's coupling with capm as a shield (0.32 fF with the contact strip at the
east edge, nearer the kit's metal4 strip over the bottom-plate via, and
0.13 fF at the west edge, by the table above) still adds to Cref. The inner nets of the
bootstrapped switches' own MIM capacitors carry the same artefact; the
stand-in leaves them as signoff extracted them.

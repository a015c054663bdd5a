Row-cell template
=================

Every row cell of nest-twig is 4.07 um tall and a whole number of 0.48 um sites wide. Rows are
flipped so that neighbours share a rail, and any two cells must abut in any flip. We get that by
giving every layer that crosses a cell edge fixed edges in y: the rails, the n-well, the NSDM and
PSDM implants, the HVNTM tip implant and the HVI thick-oxide marker. The devices sit between these
bands, and everything inside a cell is free.

All numbers are in nesttwig/tech/template.py, each derived from the rule table of
nesttwig/tech/rules.py. The Magic deck is the DRC section of sky130A.tech, and the KLayout deck is
sky130A_mr.drc. Rules of the GDS output section of sky130A.tech, which carry no rule names, are
cited by their layer. tests/test_rules.py reads every value back out of the deck text, and the
two rules that no deck codes, licon.9 and psdm.5a, are described in doc/technology.rst.

Site, rails and tracks
----------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Site
     - ne_site, 0.48 um by 4.07 um, CLASS CORE, SYMMETRY Y (lef/ne_site.lef)
     -
   * - Rails
     - met1 VGND centred on y = 0, VPWR centred on y = 4.07, 0.48 um wide, full width
     -
   * - li1 rails
     - 0.17 um wide under each met1 rail, joined by an mcon in every site
     - li.1, mcon.1
   * - met1 tracks
     - pitch 0.37 um, offset 0.185 um; the rails leave nine free tracks, y = 0.555 to 3.515 um
     - met1.1, met1.2
   * - li1 and met2 tracks
     - pitch 0.48 um, offset 0.24 um (the site centres)
     -
   * - Pins
     - li1; each input and output covers a met1 track
     -

Bands
-----

The bands from bottom to top, in um, for a row whose VGND lies on y = 0:

.. list-table::
   :header-rows: 1

   * - Band
     - From
     - To
     - What sets it
   * - p-tap (tap cell only)
     - -0.205
     - 0.205
     - licon.1 and licon.7, centred on the rail so that flipped rows see the same tap
   * - HVI
     - -0.42
     - 4.605
     - Magic widens a small p-tap's own HVI to 0.84 um; the top is the n-well's top (nwell.9)
   * - PSDM around the p-tap (tap cell only)
     - -0.33
     - 0.33
     - 0.125 um around the tap, as Magic grows it
   * - NSDM
     - 0.33
     - 1.77
     - butts the tap's PSDM below and the PSDM band above, inside the well
   * - HVNTM
     - 0.39
     - 1.41
     - 0.185 um clear of the p-tap and 0.185 um around the n-channel region; across a shared VGND the
       bands of two rows stand 0.78 um apart (hvntm.2)
   * - n-channel diffusion
     - 0.575
     - 1.225
     - 0.37 um above the p-tap (diff/tap.15b)
   * - n-well
     - 1.565
     - 4.605
     - 0.34 um above the n-channel region (diff/tap.9), at least 1.0 um above VGND so that wells of
       two rows sharing VGND keep nwell.8 (2.0 um); the top keeps 0.33 um around the n-tap (diff/tap.19)
   * - PSDM
     - 1.77
     - 3.74
     - starts 0.125 um below the p-channel region (psdm.5a) and ends 0.125 um below the n-tap
   * - p-channel diffusion
     - 1.895
     - 3.595
     - 0.33 um inside the well (diff/tap.17), 0.27 um below the n-tap (diff/tap.3)
   * - NSDM around the n-tap (tap cell only)
     - 3.74
     - 4.40
     -
   * - n-tap (tap cell only)
     - 3.865
     - 4.275
     -

So one column holds at most 0.65 um of n-channel and 1.70 um of p-channel width, 2.35 um in all.
Wider devices take more fingers. The gap of 0.67 um between the two diffusion regions holds the
gate contacts. A contact's cut keeps 0.19 um from n-diffusion (licon.14) and 0.11 um from PSDM
(licon.9), so it lies between y = 1.415 and 1.66 um. The NSDM/PSDM boundary sits in the gap, and
not at the well edge, because licon.9 holds for PSDM itself: with PSDM from the well edge at
1.565 um, the cut of ne_inv_1 (1.415 to 1.585 um) overlapped it. Magic checks a poly contact
only against p-diffusion (0.235 um, licon.9 + psdm.5a) and the KLayout deck not at all, so the
build measures every poly contact of the streamed GDS against PSDM and stops on one closer than
0.11 um.

Horizontally, diffusion stays 0.185 um inside each cell edge. That is more than half of
diff/tap.15a, and it keeps the HVNTM and HVI that Magic grows around each device inside the cell.
li1 stays 0.085 um inside each edge (half of li.3).

Taps
----

The wells are tied only by ne_tapvpwrvgnd_1, and a row holds a tap at least every 15 um (LU.2 and
LU.3). The tap cell is two sites wide, so that its n-tap keeps 0.33 um of well on both sides where
the cell ends a row. Its p-tap and n-tap are 0.21 um wide, one site less 0.27 um, because taps of
two facing rows may stand one site apart in x and must then keep difftap.3. The tap cell has only
the VPWR and VGND pins, since its wells are tied inside; every other row cell has VPWR, VGND, VPB
(on the n-well) and VNB (on the substrate).

Stream step
-----------

Magic derives HVI, HVNTM, NSDM and PSDM from each device when it writes GDS, and stops each
0.185 um or 0.125 um past the diffusion. Cells side by side would then leave gaps under hvi.2a and
hvntm.2, which Magic's own DRC does not see because it regenerates these layers on the flat
layout. So the layout of record is build/gds/CELL.gds, which nesttwig/layout/stream.py makes from
Magic's GDS by adding the bands above as full-width rectangles. The tap cell also gets its own
implants around its taps. The n-well band is drawn in the .mag, since Magic keeps it as drawn.

Checks
------

tests/test_template.py compares every rule value with the deck text, and fails when any value is
moved by one 5 nm grid step. It also checks the bands against each other (the HVI band holds the
n-well band, the HVNTM band holds the n-channel region) and every cell's drawing, compacted or
generated, against the bands. The layouts themselves are judged by `signoff run signoff/ne.toml` (drc, abutment, lvs, pex,
lef and original).

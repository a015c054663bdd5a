Compactor
=========

The compactor (nesttwig/layout/compact.py) draws a CELL of the SKY130 part on the row-cell
template. Every component and every point of a twig becomes a node with an x and a y, and every
shape hangs off one or two nodes at fixed offsets, so each rule between two shapes is a
difference constraint between nodes. The y places are solved first and the x places after them,
each by longest paths from the origin, so every node takes the least place that the stick
diagram's constraints, the twigs and the rule table allow. The y pass needs only one run because
the template fixes the rails and the bands. The width is then rounded up to whole
sites. Where a statement ties a shape to RIGHT (``pd.X+275 = RIGHT``), RIGHT is then held on the
site edge and x solved again, so that the shape moves with it; the n-diffusion insets below are
settled in the same rounds, at most four. The build (nesttwig/layout/build.py) hands the drawing to Magic and the stream step, as for
the MACRO cells. Every cell whose stick file cells/NAME/NAME.sticks holds a CELL named NAME is
drawn this way, and a folder that also holds a generator NAME.py is refused.

.. code-block:: text

   $ .venv/bin/python -m nesttwig.layout.compact cells/ne_inv_1/ne_inv_1.sticks
   cells/ne_inv_1/ne_inv_1.sticks: ne_inv_1 1.44 um (3 sites)

Places
------

The template fixes what every cell shares, and the compactor places the rest.

.. list-table::
   :header-rows: 1

   * - Component
     - x
     - y
   * - NHV, PHV device
     - free
     - free inside its row's diffusion band (0.575 to 1.225 um n-channel, 1.895 to 3.595 um
       p-channel), so a device narrower than the band takes the lowest place that its rules
       allow; a device of the band's full width stands at its centre
   * - NDC, PDC, PC, MC, POINT
     - free
     - free
   * - input, output and inout connector
     - free
     - free, between the first and last free met1 track (0.555 to 3.515 um)
   * - VGND, VPWR
     - the rail's centre
     - the rail, 0 or 4.07 um
   * - VNB, VPB
     - 0.24 um, where the template puts the substrate and well labels
     - 0 or 4.07 um

A row cell must declare all four supply connectors with the types that the template gives them
(VPWR and VPB power, VGND and VNB ground). VGND and VPWR stand for their whole rails, so a twig
that ends on one drops straight onto the rail below its other end, and a constraint may not name
their X. No twig may join VNB or VPB, which only label the substrate and the well. Devices keep
their gates along y, so only the orientations N 1 0, N -1 0, M 0 1 and M 0 -1 are drawn.

Each signal connector gets an li1 pin bar, 0.17 um wide and 0.91 um tall, centred on it. Any bar
of that height holds two met1 tracks with an mcon on each (the tracks are 0.37 um apart and an
mcon is 0.17 um), so the pin's x and y stay free differences. The bar is the port shape of LEF.

Twigs
-----

A twig is a path of straight segments between its entries: device connectors, contacts,
connectors and the points written in the path. Each segment must be horizontal or vertical in the
suggested places, and the compactor keeps it so (an equality in one axis) and keeps its two ends
in their suggested order in the other. A segment that is neither is an error that asks for a
point at the bend. Two entries at one suggested place stay together, which is how two devices
share a contact column: a diffusion twig of length zero from one device's drain to the next
device's source.

A segment is drawn as a box of the twig's width that reaches half the width past each end, so
corners fill. The width is the one written with the twig, else the colour's least width, except
that a poly twig on gates is as wide as the shortest of them is long. A narrow poly twig between
a gate and its poly contact leaves a notch beside the gate that poly.2 forbids, as the first
drawing of ne_inv_1 showed in signoff's drc.

Rules
-----

In each pass the compactor adds, for every pair of shapes that come closer than their rule in
the other axis, an edge that keeps them the rule apart in this axis, in the order that the
current places give (the suggested places in the y pass, the y pass's places in the x pass). A
pair that overlaps in both axes is left to the x pass.

.. list-table::
   :header-rows: 1

   * - Shapes
     - Rule
   * - MV diffusion to MV diffusion
     - diff/tap.15a
   * - poly to diffusion
     - poly.4
   * - poly contact to diffusion
     - licon.14
   * - licon to licon
     - licon.2
   * - diffusion contact to a gate of another device
     - licon.11
   * - poly, li1, mcon, met1 to their own layer
     - poly.2, li.3, mcon.2, met1.2
   * - an mcon to the rails' mcons
     - mcon.2, taking the mcons of each rail as a band across the cell
   * - every layer to LEFT and RIGHT
     - half its spacing (diffusion 0.185 um, as in the template); a poly contact's cut 0.235 um,
       so that the NPC that Magic grows around it by 0.10 um keeps npc.2 from a neighbour's, since
       Magic merges NPC only inside one cell
   * - MV n-diffusion to LEFT and RIGHT
     - at most 0.53 um or at least 0.885 um after the width is rounded. Magic regrows HVNTM
       0.185 um around the diffusion and closes gaps of up to 0.69 um (grow and shrink by
       0.345 um), so two facing insets that sum to 1.065 um leave a 0.695 um gap under hvntm.2
       (0.7 um) that only the abutment check sees. An inset between the two bounds is moved out
       to 0.885 um and x is solved again.
   * - each layer in y
     - its band: diffusion in its device row; li1 and met1 clear of the rails of other nets; poly
       poly.5 clear of the taps that a tap cell of the mirrored row puts on the shared rail line
       (0.26 um from it); a poly contact's cut between 0.44 um (licon.9 + psdm.5a from the p-tap)
       and the licon.9 ceiling (1.66 um)

Shapes of one net on one layer, or diffusion that twigs join, may merge, and the rule forbids a
notch or a corner between them as it forbids a gap between two nets. So two of them must either
overlap along an edge or keep their rule apart. A pair side by side that the current places put
under half the rule apart is made to touch, a pair further apart keeps the rule, and a pair
whose gap a third shape of theirs fills is left alone, with that shape kept over the gap in both
axes. A pair that meets corner to corner or stands diagonally keeps the rule in x. A pair that overlaps now gets no edge, because most such
pairs stay together through their twigs. When a solution moves one of them into a notch, it is
made to touch and the pass is solved again, at most 20 times. Poly that lies within a gate column of its
own device is that gate, so it is free of poly.4 against the device's diffusion, and against
diffusion that the device shares if that diffusion neither reaches past it in y nor runs through
one of its gates, which would join its source and drain. Cuts of one net at one suggested place
become one cut. Everything else inside a component is the technology part's and is not
rechecked.

A signal connector is an li1 pin, so only an li1 twig may end on it, and only li1 and met1 twigs
may end on a rail. Poly, diffusion and met1 reach a pin through a contact.

Nested cells
------------

A cell that must hold two equal parts places one nested cell twice. Constraints are differences,
so they can't say that one part mirrors another, but one nested cell placed twice gives equal
geometry by construction. ne_mux2_1 builds its two data paths this way, because a schematic study
found about 3 % of skew for each femtofarad of imbalance on one input inverter's output.

The compactor compacts a nested cell once, on its own, with the template's rows and rails. Its
signal connectors are plain points there, with no pin bar, and any colour may end on them. Each
instance then becomes one block of the nested cell's shapes that hangs off a single x node, so
the outer x pass moves the block as a whole and never changes its inside. The block keeps the
template's y, so an instance stands at Y = 0, placed as N 1 0 or mirrored about a vertical axis
as M 0 1, which maps (x, y) to (-x, y) about the instance's X. The block's nets join the outer
ones through its signal connectors and rails, and its diffusion stays its own. A twig of the
outer cell that ends on an instance's connector must have the colour of a twig inside that ends
there, so that the two meet on one layer. The outer cell's rules apply between the block's
shapes and everything else, while the pairs inside the block were settled when it was compacted.

The .mag marks each instance at its X and each part of it as INSTANCE.NAME, connectors included.
The read-back takes the instance's place from its mark, moves each part back into the nested
cell's coordinates, and holds every instance to the nested cell's own constraints as well as the
outer cell to its own. The stick file is written back with the nested definition's compacted
places. tests/cases/sky130_nested_buffer.sticks is the smallest case: an inverter placed twice,
the second mirrored, the first output crossing to the second gate on met1.

Nested cells are compacted deepest first, each once for every instance at any level, and the
cell is copied cell by cell before its places are written back. Neither step recurses, so a chain
of instances as deep as the reader takes compacts. A chain of 120 (tests/test_fuzz_finds.py)
takes 1.5 s, and the time grows with the shapes that each level adds to its block.

An infeasible cell is a cycle of positive weight. The compactor reports it with every constraint
and rule on the cycle and its sum, for example for tests/cases/sky130_spacing_under_rule.sticks:

.. code-block:: text

   cell sky130_spacing_under_rule can't be compacted in X: these constraints and rules form a
   cycle of +5 nm: ma.X+273 = mb.X (statement at 24:1); diff/tap.15a (300 nm) from ma diffusion
   to mb diffusion

The cycle is found as in the checker (doc/sticks.rst), in time that grows about linearly with it.

A cell is at most 62 sites (29.76 um) wide, which is twice LU.2 rounded down to whole sites, so
that taps abutting both ends reach all of its diffusion. A wider cell is refused after the x pass,
before anything is drawn, with the stick file's statements on the longest path to RIGHT, as for
tests/cases/sky130_huge_width.sticks:

.. code-block:: text

   cell sky130_huge_width would be 5000000000000000000000000000640 nm wide, more than the 29760 nm
   (62 sites) that a cell may have, so that taps at its ends reach all of its diffusion within
   LU.2; its width is set by Y.X = 999999999999999999999999999999 (statement at 24:1)

Outputs
-------

The build writes three things for a compacted cell.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - build/mag/CELL.mag
     - Magic's sky130A types, the ports, and a sticky label on comment at the origin of every device,
       contact and POINT, which names it and stays out of the extraction and the GDS
   * - build/gds/CELL.gds, build/lef/CELL.lef
     - as for every cell (doc/template.rst)
   * - build/sticks/CELL.sticks
     - the stick file written back with the compacted places as its suggested places

The build then reads the .mag back with nesttwig/layout/magread.py and tests every constraint of
the source stick file on the places it finds. A transistor is found by its gates and takes the
centre of their span, a contact by its cut, a connector by the centre of its port label and a
POINT by its label. The labels only say which object is which. A constraint that the layout
breaks stops the build, so `make cells` runs this check on every compacted cell in CI.

Cases
-----

The first four cases were written with the compactor. The others come from three probes. Each
wrote cells, built them with Magic and let signoff judge them against hand-written CDL. The first
two hunted cells that the compactor accepted and drew wrong. The first built 18 cells, of which
eight failed drc or lvs or their own read-back, and the second built 17 cells, of which seven
failed drc, abutment or their read-back and one stopped the compactor with a Python error. The
third drew the cells that the library needs next (a multiplexer, a three-state inverter and
buffers of drive 4) and found two drawable buffers refused, because a twig that filled a notch
was not kept over it. Each finding was mended: the rule for shapes that may merge above (notches
and corners of diffusion, met1, li1 and poly, and the twigs that fill them), diffusion through a
gate, the rails' mcons, the taps and NPC of neighbouring cells, twigs of other colours on a pin,
a short between VGND and VPWR, contacts made one cut in the read-back, the height of an NDC's
diffusion (doc/technology.rst) and a sticky pin label, which Magic would otherwise shrink where
it covers an mcon. The mended compactor refuses nine of the probes' cells with a message that
names the rule, and draws the others so that signoff passes them.

.. list-table::
   :header-rows: 1

   * - tests/cases
     - What it holds
   * - sky130_two_inverters.sticks
     - two inverters, the first turned half a turn, sharing one source column to each rail
   * - sky130_inverter_gate.sticks
     - the input path of a multiplexer: an inverter sharing its drains' diffusion with a
       transmission gate, whose p-channel gate comes down into the gap and across the output column
   * - sky130_three_fingers.sticks
     - an open-drain pull-down of three fingers of 0.42 um, its first gate brought out to a contact
   * - sky130_spacing_under_rule.sticks
     - two pull-downs tied one grid step closer than diff/tap.15a allows, which can't be compacted
   * - sky130_diff_strip_gap.sticks, sky130_diff_strip_near.sticks
     - two devices joined by a diffusion twig, suggested 0.43 and 0.23 um apart
   * - sky130_met1_bridge.sticks, sky130_stacked_pc_mc.sticks
     - MC contacts and met1 twigs, one MC stacked on a PC
   * - sky130_ndc_pdc_extension.sticks
     - drains carried on diffusion to an NDC and a PDC
   * - sky130_two_fingers.sticks, sky130_long_stack.sticks, sky130_odd_twigs.sticks
     - two-finger devices turned M 0 -1, ten devices in series, and branches, a POINT and a twig
       that comes back to its contact
   * - sky130_mux2_tg.sticks
     - two transmission gates sharing their output column with crossed gates, the pattern of
       ne_mux2_1, their select contacts joined on met1
   * - sky130_pc_edge.sticks, sky130_four_fingers.sticks, sky130_turn_inv.sticks,
       sky130_turn_nor2.sticks, sky130_contact_between.sticks, sky130_nand3_pcs.sticks,
       sky130_pin_far.sticks, sky130_wide_twigs.sticks, sky130_poly_top.sticks,
       sky130_tied_pcs.sticks, sky130_corner_drift.sticks
     - a contact at the cell's edge, four fingers, turned devices, contacts between devices,
       three contacts side by side, a pin far from its twig, wide twigs, poly over the p-channel
       row, two contacts made one cut, and li1 of one net meeting corner to corner
   * - sky130_mux2.sticks, sky130_tinv.sticks
     - a full 2-input multiplexer with input inverters and a three-state inverter, both
       with 1.00 um p-channel devices where a gate's poly must come down into the gap
   * - sky130_buf4_f2.sticks, sky130_buf4_f3.sticks, sky130_buf4_shared.sticks,
       sky130_buf4_f4.sticks, sky130_buf4_x4.sticks
     - buffers whose output inverter has two, three or four fingers, the last of full columns with
       li1 twigs that fill the notches between its source straps and the rails
   * - sky130_nested_buffer.sticks
     - an inverter of a nested cell placed twice, the second mirrored
   * - sky130_mux2_w170_path.sticks
     - ne_mux2_1 drawn flat, with path 1 mirrored by hand, whose drawing must equal the nested one
   * - sky130_width_step.sticks, sky130_mux2_shared_out.sticks
     - width steps: ne_mux2_1 with narrower transmission gates, and a multiplexer whose select and
       output inverters of two widths share a source column (15 sites)
   * - sky130_diff_across_gate.sticks, sky130_narrow_poly.sticks, sky130_mc_on_vgnd.sticks,
       sky130_poly_to_pin.sticks, sky130_short_rails.sticks, sky130_corner_li1.sticks,
       sky130_poly_top3.sticks, sky130_mux2_w170.sticks
     - cells that the compactor refuses, each comment saying why

Compaction time (doc/compactor_benchmark.rst) gives each case's width and compaction time, with ne_inv_1 beside the width that
its generator drew. studies/compactor_cases.sh builds the 34 cases that can be compacted, with
their hand-written CDL in tests/cases, and runs signoff's drc, abutment, lvs, pex and lef on them
beside the tap cell. On the tree of commit 2c040b1 all five passed for every case, the two width
steps (sky130_width_step and sky130_mux2_shared_out) among them. The same study failed abutment on hvntm.2 when sky130_nested_buffer first joined
it, before the n-diffusion insets were kept out of their window (Rules above).
tests/test_compact.py holds the compactor's tests and tests/test_magread.py the reader's.

Fuzz
----

studies/fuzz_compact.py compacts mutants of every CELL under cells/ and tests/cases that
compacts as drawn (37 on commit 99c7054, leaving out 3 MACROs and 14 cells that the compactor
refuses). Each input applies one to three mutations to the cell's model: a moved place, a device
renamed to another width inside the part's bins, an added or removed constraint, two swapped
places, a renamed net, a dropped twig or, rarely, a chain of up to 120 cells that each place the
one before. The mutant is written and read back first, and one that the reader refuses counts as
unread. The compactor must then give a cell or its own error, and a compacted cell must write
back to a stick file that reads back equal, holds the compacted places and breaks none of its
constraints with RIGHT at the cell's width. Any other exception is a fault. With ``--build N``
the first N compacted inputs whose mutations keep the circuit (moved and swapped places, added
and removed constraints) are built with Magic, held to their constraints in the .mag, and judged
by signoff's drc and lvs against the source's CDL. Mutants with renamed widths are not built,
since their CDL would need the same edit.

tests/test_fuzz_compact.py runs the first 2,000 inputs of seed 21 and fails on any fault. The
long run was ``.venv/bin/python studies/fuzz_compact.py --seed 21 --count 10000 --workers 3
--build 300`` on commit 99c7054.

.. list-table::
   :header-rows: 1

   * - Outcome
     - Inputs
   * - compacted
     - 4,106
   * - refused (CompactError or SticksError)
     - 5,883
   * - unread
     - 11
   * - fault
     - 0

All 300 built inputs, from 36 source cells, passed the read-back, drc and lvs. Their mutations
were 121 moved places, 186 removed and 71 added constraints and 21 swaps of two places.

The same study on the tree of commit 8978dc7, with 2,000 inputs, found four kinds of fault:
RecursionError in the copy of a chain of instances (42 inputs), OverflowError (10) and
MemoryError (5) in the template's track list for a huge width, and a statement ``pd.X+275 =
RIGHT`` that the rounding of the width to whole sites broke (2). The first three are rows 35 and
36 of the design review. The last was new, and the compactor now holds RIGHT on the site edge
where a statement ties it (Places, above).

The compactor changed after that run: devices move within their bands, columns may step, and
straightness is judged in the file's places. The same 10,000 inputs on commit 6ef34b4 found 2
whose twig box came out upside down (design review row 44), and the build of 300 inputs on
6873781 one whose lvs failed, a column shared at two heights that drew a third n-channel device
(tests/cases/sky130_shared_level.sticks). Both are mended. On commit 708086c the 10,000 inputs
gave 4,414 compacted, 5,574 refused, 12 unread and no fault, and all 300 built inputs passed the
read-back, drc and lvs.

The benchmark's run on commit e34a70f took 2.2 times as long per compaction as its run on
01246ca, in the median over the same 34 stick files (1.8 to 3.3 times), on the same machine with
no other load. ne_inv_1 took 5.0 ms against 2.5 ms and ne_mux2_1 118 ms against 44 ms, and no
compaction took more than 0.25 s. Since then the x pass runs again for the n-diffusion insets until none
moves, where it stopped after two runs, and devices move in y within their bands.

The width box study (doc/width_box.rst) compacts every compacted cell at the named points and 40
seeded points of its size file's box and builds each point that compacts. Most points whose
groups move apart from each other are still refused, and ne_mux2_1 with every group at 0.42 um
fails abutment on hvntm.1. signoff/pending lists both for each cell.

Limits
------

- An instance is placed only as N 1 0 or M 0 1 and at Y = 0, and the parent's twigs reach it only
  through its connectors. Its diffusion can't be shared with the parent's devices.
- Two devices share a column only through a diffusion twig between their end columns, drawn
  level in the file, where the diffusion may step from one width to the other
  (doc/technology.rst). Columns that the suggested places put on each other without such a twig
  are tied as one cut and must be of one width, and a twig between two devices drawn at two
  heights keeps their columns licon.2 apart (tests/cases/sky130_shared_level.sticks).
- A device of several fingers has a source strap, and a strap that stands closer than li.3 to
  its li1 rail is a notch. A device narrower than its band moves away from the rail, so in
  sky130_buf4_f2.sticks two-finger devices compact up to 0.61 um (n-channel) and 1.50 um
  (p-channel, turned M 0 -1) a finger, and one hundredth more is refused by li.3 between the
  n-channel source strap and the VGND rail. Wider fingers need an li1 twig between the strap and
  the rail that fills the notch, as in sky130_buf4_x4.sticks. Without one, 0.65 um fingers
  (NHV_W195_F3) leave the strap 0.13 um above the rail. The twig must cover the whole gap at the
  suggested places, so ne_buf_4's power points sit lower for its 1.50 um fingers than
  sky130_buf4_x4's do for 1.70 um, and the refusal names the rule and the strap but not the twig.
- The gate contacts of a transmission gate need room in the gap between the rows, so a gate whose
  p-channel device is 1.70 um wide can't have its contacts there (sky130_mux2_w170.sticks). The
  starting widths of ne_mux2_1 can't be drawn this way, and sky130_mux2.sticks uses 1.00 um.
- met1 of another net may cross a pin's li1 bar and leave it fewer than two free met1 tracks, as
  TE does over A in sky130_tinv.sticks. The compactor does not keep the tracks clear.
- Compacting a written-back cell again can move a pin or a contact that a touch raised in y to a
  lower place; the width stays. tests/test_compact.py lists the seven cases.
- Pairs are ordered by the suggested places, and the choice between touching and keeping the rule
  for shapes that may merge is made on them too. A suggestion that puts a contact above a
  device's li1 where it should stand beside it can make a feasible cell infeasible, so
  suggestions must show the intended topology.
- For the same reason a stick file does not compact at every width of its size file's box.
  With each group alone at every hundredth a finger and the others as drawn, ne_buf_4's p2 is
  refused from 1.31 to 1.47 um, where the drain straps of the two rows no longer merge in the
  gap, and above 1.60 um; ne_mux2_1's transmission gate is refused at n-channel widths under
  0.65 um and at p-channel widths from 1.39 to 1.49 um; and ne_ebufn_2's p-channel groups at
  1.70 um. Every other group compacts over its whole box (doc/size_files.rst).
- The choice between touching and keeping the rule is made once for each pair. A pair that a
  poly jog brings beside one gate and diagonally near another can be refused although another
  drawing of it might be legal; the second probe met one such cell and did not build it.
- The compactor does not judge its own output beyond the stick diagram's constraints. signoff's
  drc, abutment and lvs do.

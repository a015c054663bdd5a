Size files
==========

Every compacted cell has a size file, cells/NAME/NAME.size.toml, that puts each of its devices in
exactly one width group. All devices of a group share one finger width and one gate length, so a
point of the sizing space gives each group a finger width and a length step. The size file names
each group's stick components and the CDL devices that they are, and bounds the group's finger
width and length. nesttwig/size/box.py reads it and turns a point into the compactor's width map
(doc/compactor.rst), an edited stick text or an edited CDL.

The drawn finger width and length are not written in the size file. They are read from the stick
file's component names, and the CDL must agree with them, so a point written back into the cell
leaves its size file valid.

Format
------

.. code-block:: toml

   cell = "ne_buf_4"

   [group.p2]
   channel = "p"
   components = ["ne_buf_4.mp2"]
   devices = ["MP1", "MP2", "MP3", "MP4"]
   fingers = 4
   least = 42
   greatest = 160
   ceiling_rule = "poly.2"
   steps = [0, 10]

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - cell
     - the cell, whose stick file and CDL stand beside the size file
   * - group.NAME
     - one width group
   * - channel
     - n or p, which every component and device of the group must have
   * - components
     - stick components as CELL.COMPONENT, where CELL is the nested cell's name for a component of
       a nested cell
   * - devices
     - the CDL devices that the components are
   * - fingers
     - the finger count of each component
   * - least, greatest
     - finger width bounds in hundredths of a micron
   * - ceiling_rule
     - the rule that holds greatest under the row's column, given only when greatest is under it
   * - steps
     - least and greatest length step, where a step is 0.05 um and step 0 is 0.50 um (default: the
       drawn step only)

A nested cell's components stand for every placement of that cell, so ne_mux2_1's group in_n,
``ne_mux2_1_path.mn``, is MN0 and MN1 of the CDL, and both data paths move together. The fingers
that the components draw, counted over every placement, must equal the CDL devices' fingers, nf
times m for each device line. Our CDLs write one line a finger with m=1, and a line's w= is the
whole width of its nf fingers.

Loading refuses, with the size file and the group in the message:

- a missing or garbled size file, stick file or CDL, and an unknown or missing key
- a component that the stick file does not have or that is no device, and a device that the CDL
  does not have
- least under 42 (0.42 um a finger, the narrowest model bin) or greatest over the row's column
  (0.65 um n-channel, 1.70 um p-channel), a drawn width outside the bounds, and a ceiling_rule
  that is missing, unknown or given at the column
- a length under 0.50 um (poly.13) or off the 0.05 um steps, and a step outside 0 to 10
- components or devices of a group that differ in channel, finger count, width or length from the
  group or from each other
- a component or device in two groups, and a device of the stick file or the CDL in none.

The CDL reader takes comments, the cell's own .SUBCKT and .ENDS, and device lines of the two
thick-oxide models with w, l, m and nf. Any other line or parameter is refused, since ad, as, pd
and ps would be stale once the width moves.

Points
------

A point is a map of every group to its finger width in hundredths and its length step, for
example ``{"n1": (60, 0), "p1": (170, 0), "n2": (65, 0), "p2": (140, 2)}``. ``Size.drawn()`` gives
the drawn point.

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``load(NAME)``, ``load_file(PATH)``
     - the size file of cells/NAME, or of any path with the stick file and CDL beside it
   * - ``types(size, point)``
     - the compactor's width map, ``{("ne_buf_4", "mp2"): "PHV_W560_L60_F4", ...}``
   * - ``sticks(size, point, text)``
     - the stick text with the components renamed
   * - ``cdl(size, point, text)``
     - the CDL text with each device line at w = finger width x nf and the point's l
   * - ``write_cdl(size, point, folder)``
     - FOLDER/NAME.cdl
   * - ``write_back(size, point)``
     - the cell's own stick file and CDL, changed in place

Each function holds the point to the group's box. A study that edits the stick text moves the
ceilings with it, so it passes ``bounded=False`` and the point is held only to the part's limits
(studies/widths.py does this for its full-column candidates of ne_buf_4).

The stick text is edited token by token, so comments and layout stay as they are and only the
type names change. A statement whose components take different types is split into one
statement for each type, on lines of the statement's indent. ne_mux2_1_path's
``NHV_W065: mn 144,180, tn 300,180;`` is such a statement, since mn is the input inverter and tn
the transmission gate. A statement with a comment between its components can't be split and is
refused. The edited text is read back, and every component must keep its place and take its new
type. write_back makes both texts before it writes either file.

Groups
------

Every group has least 0.42 um and steps 0 to 10 (0.50 to 1.00 um). Widths are in um a finger.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Components
     - CDL devices
     - Fingers
     - Drawn
     - Greatest
     - Ceiling rule
   * - ne_inv_1
     - n, p
     - mn, mp
     - MN0, MP0
     - 1
     - 0.65, 1.70
     - 0.65, 1.70
     -
   * - ne_mux2_1
     - in_n, in_p
     - ne_mux2_1_path.mn, .mp
     - MN0 and MN1, MP0 and MP1
     - 1
     - 0.65, 1.70
     - 0.65, 1.70
     -
   * -
     - tg_n, tg_p
     - ne_mux2_1_path.tn, .tp
     - MT0N and MT1N, MT0P and MT1P
     - 1
     - 0.65, 1.70
     - 0.65, 1.70
     -
   * -
     - sel_n, sel_p
     - msn, msp
     - MSN, MSP
     - 1
     - 0.65, 1.70
     - 0.65, 1.70
     -
   * -
     - out_n, out_p
     - mxn, mxp
     - MXN, MXP
     - 1
     - 0.65, 1.58
     - 0.65, 1.70
     -
   * - ne_buf_4
     - n1, p1
     - mn1, mp1
     - MN0, MP0
     - 1
     - 0.65, 1.70
     - 0.65, 1.70
     -
   * -
     - n2
     - mn2
     - MN1 to MN4
     - 4
     - 0.65
     - 0.65
     -
   * -
     - p2
     - mp2
     - MP1 to MP4
     - 4
     - 1.50
     - 1.60
     - poly.2
   * - ne_ebufn_2
     - ni
     - mna, mnt
     - MNA, MNT
     - 1
     - 0.59
     - 0.65
     -
   * -
     - pi
     - mpa, mpt
     - MPA, MPT
     - 1
     - 1.68
     - 1.69
     - poly.4
   * -
     - ns
     - ne1, nd1, nd2, ne2
     - MNE1, MND1, MND2, MNE2
     - 1
     - 0.62
     - 0.65
     -
   * -
     - ps
     - pe1, pd1, pd2, pe2
     - MPE1, MPD1, MPD2, MPE2
     - 1
     - 1.68
     - 1.69
     - poly.4

ne_buf_4 and ne_ebufn_2 keep the groups of the width study (doc/cells.rst). Each stack of
ne_ebufn_2 is one group, enable and data devices together, as are its two input inverters in each
row.

Ceilings
--------

Greatest is the widest finger at which the cell compacts with every other group drawn, at least
the drawn width. We found it by compacting each group alone at every hundredth from 0.42 um to its
column. ne_buf_4's p2 is refused from 1.61 um on, where the gate poly of its two output devices,
one net, comes closer than poly.2 in y (studies/widths.py carries edits of the stick text for
wider fingers). ne_ebufn_2's p-channel groups are refused at 1.70 um, where the enable gates' poly
over the top of the row comes closer than poly.4 to the diffusion. Work on the compactor can move
these ceilings. tests/test_size_files.py compacts every group at its
greatest and holds one hundredth more to a refusal that names the ceiling rule, so a ceiling that
moves fails that test until the size file follows it.

The box is wider than what compacts today. In the same scan, on the compactor with width steps,
ne_buf_4's p2 is refused from 1.31 to 1.47 um under li.3, poly.4 and poly.2, ne_mux2_1's
transmission gate at n-channel widths under 0.65 um (li.3 between the select inverter's source
and the S twig) and at p-channel widths from 1.39 to 1.49 um, and every other group compacts over
its whole width range. Many groups are refused at a length step of their own, because a longer
gate moves the device's columns off the line that its twigs share with a device of another
group. ne_inv_1 compacts with both of its groups at step 4, while the other three cells with
every group at step 4 do not. The sizing loop must therefore take a refusal of the compactor as a
point outside the cell.

Tests
-----

tests/test_size_files.py holds each refusal above to its message, loads the four size files, and
checks the width maps, the CDL lines that a point changes and a write-back on a copy of the cell
folders. For each cell it also compacts and builds one point with one group 0.05 um narrower than
drawn, writes the point's CDL and runs ``signoff extract``, which must write the netlist with the
narrower devices. The same layout against the drawn CDL must be refused as a mismatch. Each build
takes under 1 s and each extraction about 1.5 to 2 s.

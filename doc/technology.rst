SKY130 technology part
======================

Our stick diagrams use the components and twig colours of nesttwig/tech/sky130.py. Each
component stands for a piece of layout in Magic's sky130A types, drawn around the component's
place, and each connector is a point of that piece where twigs of certain colours may join.
Every width, spacing, enclosure and extension that the part, the template and the compactor use
comes from one rule table, nesttwig/tech/rules.py.

Our cells use the scale ``1 2``, so one unit of a stick file is 5 nm, the grid of SKY130. Widths
and lengths in component names stay in hundredths of a micron.

Components
----------

.. list-table::
   :header-rows: 1

   * - Component
     - Layout
     - Connectors
   * - NHV_Wnnn
     - nfet_g5v0d10v5, W = nnn hundredths of a micron, L = 0.50 um
     - source, drain, gate
   * - PHV_Wnnn
     - pfet_g5v0d10v5, likewise
     - source, drain, gate
   * - _Lnn, _Fk after the width
     - another gate length, and k fingers of W/k each (NHV_W120_L60_F2)
     - source, drain, gate
   * - NDC, PDC
     - MV diffusion contact with its li1 cover, on a pad of 0.33 um (NDC, the least n-diffusion
       below) or 0.29 um (PDC)
     - none, joined at the centre
   * - PC
     - poly contact with its poly pad and li1 cover
     - none
   * - MC
     - mcon with its li1 and met1 covers
     - none

A transistor name is an error, with the component's place in the file, when a finger is under
0.42 um (the narrowest model bin of both devices) or wider than one column of the template
(0.65 um n-channel, 1.70 um p-channel), when W does not divide into whole hundredths per finger,
when L is under 0.50 um (poly.13), and when the name has any other form. NHV_W131_F2 is refused,
NHV_W130_F2 is two fingers of 0.65 um. Each device has one name, with W in at least three digits
and no _L50 or _F1, so NHV_W42 and NHV_W042_F1 are errors that give NHV_W042. A component takes
no parameters, since its size is in its name.

A transistor carries its own diffusion contacts. In the normal orientation its gates run along y,
L wide, and stand one contacted pitch apart (L + 2 x licon.11 + licon.1, 0.78 um at L = 0.50 um).
A contacted column of licon.1 lies at each end and between each pair of gates, the diffusion
reaches licon.5c past the end columns, and each cut has an li1 cover li.5 past it in y. Columns
alternate source and drain from the left. A device of two or more fingers also joins its gates
with a poly bar above the diffusion, its source columns with an li1 strap below, and its drain
columns with an li1 strap above, each strap li.3 clear of the other terminal's covers.

The component's origin is the centre of the device. Connector places in nm, for L = 0.50 um
(each count follows the pattern of the first columns and gates, and ne_buf_4 uses four):

.. list-table::
   :header-rows: 1

   * - Fingers
     - Columns (S = source, D = drain)
     - source
     - drain
     - gate
   * - 1
     - S D
     - (-390, 0), diffusion or li1
     - (390, 0), diffusion or li1
     - (0, 0), poly
   * - 2
     - S D S
     - (-780, 0), diffusion or li1
     - (0, 0), li1 only
     - (-390, 0), poly
   * - 3
     - S D S D
     - (-1170, 0), diffusion or li1
     - (1170, 0), diffusion or li1
     - (-780, 0), poly
   * - 4
     - S D S D S
     - (-1560, 0), diffusion or li1
     - (-780, 0), li1 only
     - (-1170, 0), poly

So with an even count both ends of the diffusion carry the source, and the drain can only be
reached in li1. The source connector stands at the left end, and ``every_place`` gives the right
end as a second place of the same terminal, where a neighbour on that side may share the
diffusion. Such a device can't share its diffusion with two different nets.
tests/cases/sky130_shared_even.sticks is a multiplexer-like row where it tries to, and the
checker's ``reach`` refuses the diffusion twig to the middle device's drain. The contacts are
reached by the colours of the layers they join: NDC by ndiff and li1, PDC by pdiff and li1, PC
by poly and li1, MC by li1 and met1.

Shared columns and width steps
------------------------------

Two devices share a contact column when a diffusion twig joins the end column of one to the end
column of the other (``ndiff: = mn.drain tn.source;`` in ne_mux2_1's data path) and the file
draws the two devices level. At equal finger
widths the two columns stand on each other and their cuts are one. When the widths differ, the
wider device's column takes the narrower device's cut, at the narrower device's y, so that the
column's cuts fit the narrower device, and the diffusion steps from one width to the other inside
the column. The x pass then moves the two columns apart by what the rules ask:

.. code-block:: text

          wide gate           narrow gate
          :   :               :   :
      ====:===:=========+     :   :
          :   :  +----+ |     :   :
          :   :  | cc | |=====:===:=====
          :   :  | cc | |     :   :
          :   :  +----+ |=====:===:=====
      ====:===:=========+     :   :
              |<-- a -->|< b >|

      ==== diffusion edges; cc the cuts of both columns, one contact area as long as the
      narrower device's cuts
      a: at least poly.7 from the wider gate to the end of the wider diffusion
      b: at least poly.4 from that end to the narrower gate's poly

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Where it holds
   * - licon.11
     - 0.055 um
     - each cut to the gate of its own device and to the other device's gate
   * - poly.7
     - 0.25 um
     - the wider diffusion past the wider device's gate, as in any column
   * - poly.4
     - 0.075 um
     - the wider diffusion's end to the narrower device's gate poly, which reaches past the
       narrower diffusion by poly.8
   * - licon.5c, licon.5a
     - 0.06 um, 0.04 um
     - the narrower diffusion around both cuts

At L = 0.50 um poly.4 sets the step: the two column centres stand 0.08 um apart, the gates
0.36 um rather than 0.28 um, and the two cuts overlap into one contact area, in which Magic places
its cuts. tests/cases/sky130_width_step.sticks is ne_mux2_1 with 1.20 um p-channel transmission
gates beside 1.70 um input inverters, and tests/cases/sky130_mux2_shared_out.sticks shares a
source column between the 1.70 um select inverter and the 1.58 um output inverter.

Orientations
------------

The Standard gives an orientation as a mirror key, N or M, and a rotation key, the direction to
which the +x axis is turned. We read M as a mirror about the (1, 1) vector, (x, y) to (y, x),
applied first, and the rotation key as the turn that would take +x onto that direction, applied
after it. So ``M 1 0`` swaps x and y, and ``M 0 -1`` flips y, which is how a p-channel device
puts its source strap towards VPWR. Only quarter turns are drawn, so one of the two numbers must
be 0, and a longer key such as ``N 0 5`` is the same turn as ``N 0 1``. The reader refuses any
other key, with the component's place.

Twig colours
------------

.. list-table::
   :header-rows: 1

   * - Colour
     - Magic type
     - Least width
   * - ndiff
     - mvndiff
     - 0.33 um, hvntm.1 (0.70 um) less 0.185 um on each side, the HVNTM that Magic grows around
       MV n-diffusion when it writes GDS and checks on its own
   * - pdiff
     - mvpdiff
     - 0.29 um (diff/tap.14)
   * - poly
     - poly
     - 0.15 um (poly.1a); a gate has its device's L
   * - li1
     - locali
     - 0.17 um (li.1)
   * - met1
     - metal1
     - 0.14 um (met1.1)

A twig may give one width in the cell's units. It must be at least the least width and a whole
number of 10 nm, so that a path centred on the grid keeps both edges on it.

Connectors of a cell take one of the types input, output, tristate, inout, power and ground, which
become the pin's direction and use in LEF. A tristate connector is a three-state output, written
as DIRECTION OUTPUT TRISTATE.

MACRO files
-----------

The tap, tie and fill cells are MACROs: a generator beside the stick file draws their layout, and
the stick file gives only their interface. ``LEFT = 0``, ``RIGHT``, ``BOTTOM = 0`` and ``TOP``
are tied to numbers and give the size. Each pin is a connector at the centre of its pin shape,
moved down and left onto the 5 nm grid, and a twig on the connector gives the pin's layer.
nesttwig/layout/macro.py reads both sides, and tests/test_cell_sticks.py holds every MACRO equal to
its generator's drawing, while a MACRO one site wider must differ.

ne_inv_1 is a CELL, which the compactor draws from cells/ne_inv_1/ne_inv_1.sticks
(doc/compactor.rst), so signoff's drc and lvs judge the shapes of one-finger devices and of PC in
the library. ne_buf_4's output inverter (NHV_W260_F4 and a flipped PHV_W600_F4) is the first
library device of several fingers, and it passed drc, abutment and lvs in `signoff run
signoff/ne.toml` on the commit that added the cell.

Rule table
----------

Each rule names its rule as the kit's decks print it, and tests/test_rules.py reads every value
back out of the Magic and KLayout decks with the reader of nesttwig/tech/deck.py, and checks
that a change of one grid step is reported. Values of Magic's GDS output section carry no rule
name and are cited by their layer and operation.

Two rules of the rule manual that the template needs are coded in no deck, and are marked manual:

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
     - Use
     - Test
   * - licon.9
     - 0.11 um, poly licon to PSDM
     - the gate contacts between the device regions stay under PSDM's lower edge
     - tests/test_manual_rules.py on every built cell, and the build itself
   * - psdm.5a
     - 0.125 um, PSDM around p-diffusion
     - the NSDM/PSDM boundary of the template
     - the template's band tests

Magic's own rule "(licon.9 + psdm.5a)" of 0.235 um, a poly contact's distance to p-diffusion, is
their sum, and the deck test holds the two to it. The build measures every poly contact of the
streamed GDS against PSDM (nesttwig/layout/manual.py) and stops on one closer than licon.9.

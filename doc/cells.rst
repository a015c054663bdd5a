Cells
=====

nest-twig's row cells share the template of doc/template.rst and the supply pins VPWR, VGND, VPB
and VNB (the tap cell has VPWR and VGND only). Devices are nfet_g5v0d10v5 and pfet_g5v0d10v5 with
L = 0.50 um. Each cell has a stick file, a hand-written CDL and a Verilog model in cells/NAME.
The compactor draws a CELL from its stick file (doc/compactor.rst), and a generator beside the
stick file draws a MACRO.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Devices (W in um)
     - State
   * - ne_inv_1
     - Y = !A
     - 3
     - n 0.65, p 1.70
     - compacted from cells/ne_inv_1/ne_inv_1.sticks
   * - ne_conb_1
     - HI = 1, LO = 0
     - 5
     - three devices of 0.42
     - a MACRO, drawn by cells/ne_conb_1/ne_conb_1.py
   * - ne_tapvpwrvgnd_1
     - ties the n-well to VPWR and the substrate to VGND
     - 2
     - none
     - a MACRO, drawn by cells/ne_tapvpwrvgnd_1/ne_tapvpwrvgnd_1.py
   * - ne_fill_1
     - fill
     - 1
     - none
     - a MACRO, drawn by cells/ne_fill_1/ne_fill_1.py
   * - ne_mux2_1
     - X = S ? A1 : A0
     - 16
     - n 0.65 throughout, p 1.70, the output inverter's p 1.58
     - compacted from cells/ne_mux2_1/ne_mux2_1.sticks, with two instances of one nested data path
   * - ne_ebufn_2, ne_buf_4, ne_inv_4, ne_einvp_1, ne_mux2i_1, ne_mux4_1
     -
     -
     -
     - not drawn yet (signoff/pending)

ne_conb_1 ties no gate straight to a rail. A diode-connected n-channel device holds an inner node
at VGND, and that node turns on the p-channel device that drives HI. HI in turn drives the gate of
the n-channel device that pulls LO down.

ne_mux2_1
---------

The multiplexer has an inverter on each of A0, A1 and S, a transmission gate for each data input
and an output inverter, every device in one template column at the starting widths of the plan.
A data pin drives only the gates of its inverter, and the inverter's drains share their
diffusion with the sources of its transmission gate in both rows. Z, the gates' common output,
drives the output inverter.

The input inverter and its gate are one nested cell, ne_mux2_1_path, placed twice: p0 as drawn
and p1 mirrored (M 0 1). The two data paths therefore have the same geometry by construction,
which matters because a schematic study found about 3 % of skew for each femtofarad of
imbalance on one inverter's output. The outer cell holds the select inverter between the two
paths and the output inverter at the right end, and wires S and SB to the gates crosswise, so
that p0's gate conducts while S is low and p1's while S is high.

At 1.70 um the p-channel diffusion fills its row, so a gate's p-channel poly can't come down
beside the n-channel gate's contact in the gap. The path therefore takes its p-channel gate down
into the gap and right, above the n-channel gate, to a contact beyond the Z column, and its
n-channel gate down under the n-channel row and right to a contact beside the diffusion, where
an mcon takes it up to met1. S reaches p0's p-channel gate and SB reaches p1's on li1 through the
gap, while SB to p0's n-channel gate and S to p1's run on met1 near VGND. Z crosses on met1 at
y = 2.745 um. No met1 of another net crosses a pin's bar, and tests/test_pin_access.py holds two
met1 tracks free on every pin in the LEF.

The cell is 16 sites (7.68 um), against the footprint goal of 10 sites. A poly contact needs
0.19 um from any other n-channel diffusion (licon.14), which puts 0.55 um between each path's
gate side and the next device, and the select and output inverters can't share a contact
column because their p-channel devices differ in width. Drawing the cell found a floor of
7.61 um for this arrangement. tests/cases/sky130_mux2_w170_path.sticks is the same cell drawn
flat, with path 1 mirrored by hand, and tests/test_compact.py holds the two drawings equal.

The specification rows as `signoff run signoff/ne.toml` printed them on commit 01246ca, from
benches/mux2_1.sp at 200 ps on its own extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - 5 fF
     - 15 fF
     - 45 fF
     - Limit
   * - mux2_1_mismatch (%)
     - tt_025C_3v30
     - 1.48
     - 2.94
     - 4.30
     - 5
   * - mux2_1_mismatch (%)
     - ss_100C_3v00
     - 3.49
     - 1.84
     - 4.25
     - 5
   * - mux2_1_skew (%)
     - tt_025C_3v30
     - 1.29
     - 1.02
     - 0.69
     - 2
   * - mux2_1_skew (%)
     - ss_100C_3v00
     - 1.65
     - 1.30
     - 0.87
     - 2

The skew left between paths of equal geometry comes from the outer wiring, which reaches the
two paths' gates on different layers and lengths.

Drivers on the data pins
------------------------

studies/mux2_1_drivers.py runs the extracted ne_mux2_1 at tt_025C_3v30 with 15 fF on X and
200 ps ramps, and tests/test_mux2_1_drivers.py runs it in CI. In the select run A0 and A1 are
each driven through 5 kOhm from ideal sources, A0 = 0 and A1 = 1, while S rises. S to X must stay
within 2 % of the figure with ideal sources, and neither data pin may move by more than 5 % of
VDD. In the RC run A0 is driven through 5 kOhm by the reference ramp, and the A0-to-X delay must
grow by R times C(A0) from the Liberty, within 30 %. That run checks only the Liberty's C(A0),
because a slow ramp through an RC is late by about RC whichever way A0 is wired. The select run
is the one that tells the topologies apart: tests/cases/ne_mux2_direct_schematic.spice, with the
data pins on the transmission gates, shifts S to X by 7.1 % and moves A1 by 17.9 % of VDD in
the study's select run on commit 01246ca (the run that tests/test_mux2_1_drivers.py makes), and
the study fails it.

The run of `.venv/bin/python studies/mux2_1_drivers.py` on commit 01246ca printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - S to X, ideal sources
     - 341.56 ps
     -
   * - S to X shift with 5 kOhm on A0 and A1
     - -0.02 %
     - within 2 %
   * - A0 move
     - 0.33 % of VDD
     - at most 5 %
   * - A1 move
     - 0.65 % of VDD
     - at most 5 %
   * - A0-to-X growth against R C(A0) = 22.63 ps
     - 22.42 ps (A0 rising), 23.24 ps (A0 falling), either side state
     - 15.84 to 29.41 ps

Rules for cells not built yet
-----------------------------

These follow from cases found by reading the plan, and hold for the multiplexers still to come and
for the routed block when they are built.

- A multiplexer's data pins never feed a transmission gate directly, as in ne_mux2_1. Each data pin drives an
  inverter, and the output stages restore the polarity of the function. Otherwise the driver of
  a data pin charges the mux's inner node through the gate, which the benches and the
  characteriser do not model, and both gates conduct while the select inverter switches, which
  joins the nets of two data pins. The input inverters form a width group of their own in the
  sizing loop.
- The block is mapped without abc. The library has no two-input AND, OR, NAND or NOR cell, so abc
  finds no match for its AND nodes. The block's Yosys script maps $_MUX_, $_NOT_, $_AND_ and
  $_OR_ onto the multiplexers and inverters by techmap, with constants on spare multiplexer inputs,
  and runs hilomap after it so that ne_conb_1 drives those constants.

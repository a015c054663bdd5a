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
   * - ne_buf_4
     - X = A
     - 13
     - input inverter n 0.65, p 1.70; output inverter four fingers of n 0.65 and p 1.50
     - compacted from cells/ne_buf_4/ne_buf_4.sticks
   * - ne_ebufn_2
     - Z = A while TE_B is low, else high impedance
     - 14
     - input inverters n 0.59, p 1.68; stack of two fingers a device, n 0.62, p 1.68
     - compacted from cells/ne_ebufn_2/ne_ebufn_2.sticks
   * - ne_inv_4, ne_einvp_1, ne_mux2i_1, ne_mux4_1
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

ne_buf_4
--------

The buffer is the platform's buffer for the router's repair steps. An input inverter of one
column drives AB, and AB drives an output inverter of four fingers, NHV_W260_F4 and PHV_W600_F4.
Four fingers give the n-channel width of drive 4 (4 times 0.65 um) inside the n-channel column,
since three fingers would need 0.87 um each. The p-channel device is flipped (M 0 -1) so that its
source strap faces VPWR, and its gates join the n-channel gates through the first gate column to
the contact g2 left of the devices. Both source straps stand closer than li.3 to their rails, so
li1 twigs through the ground and power points fill the two notches. X is the drain strap, and no
met1 other than the rails is drawn, so tests/test_pin_access.py finds A and X free on their
tracks.

The widths come from the width study below. The p-channel fingers are 1.50 um, narrower than the
column, because at 1.70 um the output's falling edge comes late against its rising edge. The
specification row as `signoff run signoff/ne.toml` printed it on the tree of commit f16fd86, from
benches/buf_4.sp at 200 ps on its own extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - 20 fF
     - 60 fF
     - 180 fF
     - Limit
   * - buf_4_mismatch (%)
     - tt_025C_3v30
     - 0.30
     - 0.42
     - 0.34
     - 5
   * - buf_4_mismatch (%)
     - ss_100C_3v00
     - 1.85
     - 1.34
     - 0.09
     - 5

Width study
~~~~~~~~~~~

studies/widths.py writes each candidate's widths into a copy of the stick file and the CDL,
compacts, streams and extracts it in its own folder, and runs benches/buf_4.sp at the three loads
and both corners. The table gives the signed mismatch, so a positive figure is a late rising
edge. Each candidate moves one group from the drawn widths: n1 and p1 are the input inverter, n2
and p2 the output fingers. The drawn stick file's suggested places fit 1.50 um p-channel
fingers, and two candidates carry the edits that wider fingers need (those of
tests/cases/sky130_buf4_x4.sticks), while 0.55 and 0.57 um n-channel fingers drop the twig that
fills the ground notch. p-channel fingers of 1.40 and 1.30 um do not compact with these places,
because the drain straps of the two rows no longer merge in the gap and stand closer than li.3.

.. include:: widths_ne_buf_4.rst

Each width moves the mismatch one way at every load, so widths alone balance this cell well: the
drawn widths stay within 1.9 % at all six points. The input inverter sets the edge balance as
much as the output stage does, since a rising X follows a falling AB.

ne_ebufn_2
----------

The three-state driver has an inverter on A (output AN), an inverter on TE_B (output TE) and a
three-state inverter of drive 2 on Z. In the stack the enable devices sit at the rails (gate TE_B
in the p-channel row, TE in the n-channel row) and the data devices, both gated by AN, on Z.
Drive 2 means two series stacks in parallel, so each stack device is two fingers. Each row holds
one strip, rail, enable, inner node, data, Z, data, inner node, enable, rail, and the two inner
nodes of a row are separate nets, as the CDL has them (NM1, NM2, PM1 and PM2). The two input
inverters share a source column, so their widths are one group.

The data gates cross the gap straight and are joined there at AN's contact. The enable gates
leave the strip at its ends, because a gate contact in the gap under a p-channel gate of 1.68 um
would stand closer than poly.2 to the gate's end. The n-channel enable gates go down under the
row to TE's contacts, and the p-channel ones go over the top of the row. Over a p-channel row
wider than 1.68 um that poly can't keep both poly.4 from the diffusion and poly.5 from the taps
of the row above, which is why the p-channel devices stop 0.02 um short of the column. TE crosses
on met1 over the n-channel row, TE_B at the height of the gate contacts and AN above the gap. Z
is a tristate connector, so its LEF pin says DIRECTION OUTPUT TRISTATE, and the Verilog model is
``bufif0 (Z, A, TE_B)``.

The cell is 14 sites (6.72 um) against the 9-site footprint goal. A schematic estimate found 13
sites possible only with stack p-channel devices of 1.48 um or less.

The specification row as `signoff run signoff/ne.toml` printed it on the tree of commit
f16fd86, from benches/ebufn_2.sp at 200 ps on its own extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - 10 fF
     - 30 fF
     - 90 fF
     - Limit
   * - ebufn_2_mismatch (%)
     - tt_025C_3v30
     - 1.24
     - 0.15
     - 2.41
     - 5
   * - ebufn_2_mismatch (%)
     - ss_100C_3v00
     - 0.69
     - 1.72
     - 2.14
     - 5

Three-state views
~~~~~~~~~~~~~~~~~

The Liberty's Z is a three-state pin (``three_state : "TE_B"``) with A to Z, and TE_B to Z
enable and disable arcs. The enable arcs have a grid of their own with more points at light loads
and slow edges (doc/characterisation.rst), on which every table holds signoff's bound halfway
between points. signoff's liberty and arcs checks passed the TE_B arcs at both corners. Its arcs
check does not simulate disable arcs, so tests/test_disable_arcs.py runs two plain decks
(tests/cases/ebufn_2_disable_rise.sp and _fall.sp) that release Z against a 50 kOhm resistor,
step at most 1 ps and read Z's level at TE_B's half swing with ngspice's own interpolating
measure. The test holds the Liberty's disable tables to them within 2 % at the reference point
at both corners, and within 5 % or 2 ps at the grid's first point (20 ps and 2 fF) at
tt_025C_3v30, where coupling from the TE_B edge still moves Z by about 13 mV/ps at the half
swing. On the tree of commit 10ec749 they gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Point
     - Disable from low, Liberty / deck (ps)
     - Disable from high, Liberty / deck (ps)
   * - tt_025C_3v30
     - 200 ps, 30 fF
     - 351.9 / 351.8
     - 296.2 / 296.1
   * - tt_025C_3v30
     - 20 ps, 2 fF
     - 154.6 / 154.6
     - 102.7 / 102.6
   * - ss_100C_3v00
     - 200 ps, 30 fF
     - 398.0 / 398.0
     - 304.4 / 304.4

Z's capacitance with the driver off is the mean over the two disabled states. With A low the
n-channel data devices conduct and join Z to the n-channel inner nodes, and with A high the
p-channel ones do. nesttwig/char/zcap.py calculates it by hand from the extracted netlist and the
kit's model cards: the junctions of the devices on Z, averaged over the swing, their gate
overlaps, the wiring that pex reports on Z, and the channel (Cox W L) and inner node of the data
devices that conduct. A device whose gate sits at a rail conducts only while Z is more than a
threshold from that rail, so those last two terms count over (VDD - abs(vth0)) / VDD of the swing.
tests/test_zcap.py holds each state to the characteriser's measurement within 30 %, and requires
the calculation without the conducting devices' terms to miss by more than that. At tt_025C_3v30
on the tree of commit f16fd86:

.. list-table::
   :header-rows: 1

   * - State
     - Measured, rise / fall (fF)
     - Calculated (fF)
     - Junctions
     - Overlaps
     - Channel
     - Inner nodes
     - Wiring
   * - A low
     - 4.39 / 4.56
     - 4.63
     - 0.82
     - 0.99
     - 1.40
     - 0.94
     - 0.47
   * - A high
     - 7.43 / 7.14
     - 8.46
     - 0.82
     - 0.99
     - 3.84
     - 2.37
     - 0.42

The data devices conduct over 0.76 (n-channel) and 0.78 (p-channel) of the swing. Without
them Z would read 2.3 fF, about half of the lower state. The Liberty gives
5.9 fF at tt_025C_3v30, and tests/test_disable_arcs.py holds it within 30 % of the mean of the
two calculated states.

Width study
~~~~~~~~~~~

studies/widths.py, described under ne_buf_4, also ran on this cell, with four groups: the input
inverters' n-channel (ni) and p-channel (pi) devices, and the stack's n-channel (ns) and p-channel
(ps) devices. The first drawing had every n-channel device at 0.65 um and reached 4.5 % at tt and
90 fF. The stack's n-channel width sets the balance at heavy loads and the inverters' n-channel
width shifts it at light loads, so the two move together. The drawn widths, 0.59 um in the
inverters and 0.62 um in the stack, hold 2.4 %. A narrower p-channel stack moves every point
towards a late rising edge.

.. include:: widths_ne_ebufn_2.rst

Rules for cells not built yet
-----------------------------

This follows from a case found by reading the plan, and holds for the multiplexers still to come.
The mapping rules of the routed block are in doc/block.rst.

- A multiplexer's data pins never feed a transmission gate directly, as in ne_mux2_1. Each data pin drives an
  inverter, and the output stages restore the polarity of the function. Otherwise the driver of
  a data pin charges the mux's inner node through the gate, which the benches and the
  characteriser do not model, and both gates conduct while the select inverter switches, which
  joins the nets of two data pins. The input inverters form a width group of their own in the
  sizing loop.

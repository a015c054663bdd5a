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
   * - ne_mux2_1, ne_ebufn_2, ne_buf_4, ne_inv_4, ne_einvp_1, ne_mux2i_1, ne_mux4_1
     -
     -
     -
     - not drawn yet (signoff/pending)

ne_conb_1 ties no gate straight to a rail. A diode-connected n-channel device holds an inner node
at VGND, and that node turns on the p-channel device that drives HI. HI in turn drives the gate of
the n-channel device that pulls LO down.

Rules for cells not built yet
-----------------------------

These follow from cases found by reading the plan, and hold for every multiplexer and for the
routed block when they are built.

- A multiplexer's data pins never feed a transmission gate directly. Each data pin drives an
  inverter, and the output stages restore the polarity of the function. Otherwise the driver of
  a data pin charges the mux's inner node through the gate, which the benches and the
  characteriser do not model, and both gates conduct while the select inverter switches, which
  joins the nets of two data pins. The input inverters form a width group of their own in the
  sizing loop.
- The block is mapped without abc. The library has no two-input AND, OR, NAND or NOR cell, so abc
  finds no match for its AND nodes. The block's Yosys script maps $_MUX_, $_NOT_, $_AND_ and
  $_OR_ onto the multiplexers and inverters by techmap, with constants on spare multiplexer inputs,
  and runs hilomap after it so that ne_conb_1 drives those constants.

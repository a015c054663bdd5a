Routed block
============

The bus selector (block/bus_selector.v) puts one of four 4-bit sources on a three-state bus. Two
ne_mux2_1 per bit choose between a and b and between c and d, and two ne_ebufn_2 per bit drive
the chosen pair onto the bus. A third ne_ebufn_2 per bit parks the bus low while oe_n is high, so
the bus never floats. The block uses every row cell of the library: the multiplexers, drivers and
inverters from synthesis, ne_conb_1 for the constants, ne_buf_4 on the input ports, and the tap
and fill cells from the flow. `make block` builds it after the cells are characterised, and
signoff's routed check judges it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - a, b, c, d [3:0]
     - input
     - sources
   * - sel [1:0]
     - input
     - source on the bus: 0 for a, 1 for b, 2 for c, 3 for d
   * - oe_n
     - input
     - the bus is driven from the chosen source while low and parked low while high
   * - bus [3:0]
     - output, three-state
     - three ne_ebufn_2 on every bit
   * - VPWR, VGND
     - supply
     - met5 pins of the power grid

Synthesis
---------

OpenROAD-flow-scripts' own synthesis can't take this block. It has no ``tribuf`` pass and ends
with ``check -assert``, which stops on a net with several drivers, and abc finds no cell for an
AND or OR node, because the library has none. Our script block/synth.tcl runs in Yosys's Tcl mode
and maps with techmap alone. Its netlist enters the flow through SYNTH_NETLIST_FILES.

.. list-table::
   :header-rows: 1

   * - Yosys cell
     - Mapped onto
   * - $_NOT_
     - ne_inv_1
   * - $_MUX_
     - ne_mux2_1
   * - $_AND_ (A, B)
     - ne_mux2_1 with S = B, A1 = A and A0 tied low
   * - $_OR_ (A, B)
     - ne_mux2_1 with S = B, A0 = A and A1 tied high
   * - $_TBUF_ (A, E)
     - ne_ebufn_2 with TE_B = !E, the inverter a $_NOT_ that ``opt`` removes where E is itself
       inverted
   * - constants
     - ne_conb_1 by ``hilomap``, one for each constant bit

The script reads the design, runs ``proc``, ``flatten`` and ``tribuf``, and then checks the
drivers of every net before ``opt`` can resolve a conflict. A net may have several drivers only
when every one is a three-state output. An input port counts as an ordinary driver, and a constant
beside a three-state driver fails too, since ``opt`` would keep the constant and drop the drivers
without a word. After mapping, every cell must be a cell of the Liberty file, so a flip-flop or
an XOR left unmapped stops the script. Each failure names the net or the cell.

The settings are environment variables, as in the flow: DESIGN_NAME, VERILOG_FILES, LIB_FILES
(read as black boxes and as the list of cells) and SYNTH_NETLIST.

Platform
--------

nesttwig.block.platform writes the platform into build/platform at run time from block/platform,
our views and the parts of the sky130hd platform that serve unchanged. Nothing under $FLOW_HOME
is changed.

.. list-table::
   :header-rows: 1

   * - Item
     - Ours
   * - Technology LEF
     - sky130hd's, with our site ne_site (0.48 by 4.07 um) and the li1, met1 and met2 pitches of
       our tracks
   * - Cells
     - one merged LEF, the Liberty of tt_025C_3v30 and ss_100C_3v00 (CORNERS tt ss), the GDS
   * - Tracks
     - met1 on 0.37 um from 0.185 um, li1 and met2 on 0.48 um from 0.24 um; met3 to met5 as in
       sky130hd
   * - Power grid
     - met1 rails of 0.48 um on the cells' own rails, met4 and met5 straps, pins on met5; VPB
       joins VPWR and VNB joins VGND
   * - Taps
     - ne_tapvpwrvgnd_1 at both ends of every row and in a checkerboard of 14 um between them
   * - Fill, tie, buffer
     - ne_fill_1, ne_conb_1, ne_buf_4
   * - RC, KLayout technology
     - sky130hd's setRC.tcl, rcx_patterns.rules, .lyt and .lyp

Three things differ from what a sky130hd block needs.

- A row cell keeps its diffusion 0.185 um from its edges and leans on the next cell's n-well for
  diff/tap.17 (0.33 um). The last cell of a row has no neighbour, so the tap cell, two sites wide
  for this reason, also ends every row.
- The flow's floorplan step runs ``eliminate_dead_logic``, which keeps one driver of a net. On
  the first run it removed 16 of the 32 instances: two of the three ne_ebufn_2 of every bus bit
  with their multiplexers and tie cells. signoff's routed LVS compares the layout with that
  database, so it can't see instances that the flow removed. A hook before the floorplan marks
  every instance of a three-state cell dont_touch, and a hook after it clears the mark, since
  ``global_connect`` skips dont_touch instances and left their supply pins open. The platform
  writer takes the three-state cells (THREE_STATE_CELLS) from the Liberty.
- Magic's LEF of a cell carries no mcon, and the router dropped its own mcon beside a cell's on
  pin S of ne_mux2_1, where met1 lies over the pin's li1 (mcon.2, and ct.1_b where the two cuts
  touched). Every cell's LEF now holds its mcon cuts, in the PORT of the pin whose metal holds
  them or in OBS (nesttwig/layout/lefcuts.py).

The flow runs in build/block/flow with ``make -f $FLOW_HOME/Makefile`` and block/config.mk, and
``make block`` copies 6_final.odb, 6_final.gds and 6_final.v to build/block. The flow's own
``make lvs`` is not used. The block's DRC and LVS are signoff's routed check.

Results
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - From
     - Count
   * - ne_mux2_1
     - synthesis
     - 10
   * - ne_ebufn_2
     - synthesis
     - 12
   * - ne_inv_1
     - synthesis
     - 4
   * - ne_conb_1
     - synthesis and repair_tie_fanout
     - 6
   * - ne_buf_4
     - buffer_ports, one on each input
     - 19
   * - ne_tapvpwrvgnd_1
     - tapcell, endcaps and taps
     - 45
   * - ne_fill_1
     - filler placement
     - 505

The core holds 12 rows of 101 sites in a die of 57.085 by 57.085 um, 58 % of it taken by cells
after the input buffers, and the detailed router ended with no violation. signoff's routed check
passed every item: each of the seven row cells used as now drawn, Magic's and KLayout's DRC with
no violation, and LVS on 480 devices. These figures come from ``make block`` and
``signoff run signoff/ne.toml`` on commit 34d0f1f. The wall time is in doc/budgets.rst.

Tests
-----

tests/test_block.py runs block/bus_selector_tb.v in Icarus Verilog on the RTL, on our synthesis
netlist and on the routed netlist, each with the cells' Verilog models: 512 checks over every
select and enable state with random sources from a fixed seed. The same testbench must find a
routed netlist with one ne_ebufn_2 removed. The test also holds every instance of the synthesis
netlist, tie cells aside, to the routed netlist, which is how a driver dropped by the flow would
show. tests/test_block_synth.py runs the script on the cases of tests/cases (block_*.v),
tests/test_block_platform.py the platform writer and tests/test_lefcuts.py the LEF cuts.

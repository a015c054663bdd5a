Design review
=============

This table holds the findings of the design reviews of nest-twig. Each row gives the case that
fails, its severity, the fix or the reason there is none yet, and the test or run that covers it.
Later work that changes the design gets the same review, and its findings are added as new rows.

.. list-table::
   :header-rows: 1
   :widths: 3 14 30 7 26 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Magic's HVNTM, derived cell by cell, leaves gaps where cells meet.
     - In a row of ne_inv_1, ne_fill_1 and ne_inv_1 with n-diffusion 0.15 um from the facing
       edges, the HVNTM shapes are 0.41 um apart, under hvntm.2 (0.7 um). Direct abutment fails
       whenever the two insets add up to between 0.37 and 1.07 um. Magic's own DRC regenerates
       HVNTM on the flat layout and passes the row, but the KLayout deck flags it.
     - High
     - HVNTM is a template band across the full width of every row cell, from y = 0.39 um to
       1.41 um. Its lower edge is 0.185 um above the p-tap (top at 0.205 um) in every cell,
       including the tap cell, so the band needs no notch over the tap.
     - The drc and abutment items of ``signoff run signoff/ne.toml``, which abut every pair of
       the four cells in every flip, with no hvntm.2 item. The band tests in
       tests/test_template.py.
   * - 2
     - The HVI rectangle covered only the cell box.
     - ne_fill_1 has no MV diffusion, so its only HVI was the 0.48 by 4.07 um box, while its
       n-well band runs above y = 4.07 um. That strip of n-well lies outside every HVI and breaks
       nwell.9 in a single row and in an outer row of the routed block.
     - High
     - HVI is one rectangle across the full width, from y = -0.42 um to 4.605 um, which is the
       top edge of the n-well band. Every row cell has it, including tap and fill.
     - The drc and abutment items, with no nwell.9 or hvi.2a item. tests/test_template.py.
   * - 3
     - There was no buffer cell for the first routing of the block.
     - OpenROAD-flow-scripts runs repair_design, buffer_ports and insbuf by default. With only
       ne_inv_1, ne_mux2_1, ne_ebufn_2 and ne_conb_1 in the Liberty, the resizer finds no buffer
       and the flow stops.
     - High
     - ne_buf_4 is built with the central cells, ahead of the block, and is the buffer of our
       platform.
     - ``make block`` in CI: the bus selector's flow reaches 6_final with no RSZ error, and
       buffer_ports puts an ne_buf_4 on each of its 19 inputs. signoff's routed check finds
       ne_buf_4 among the cells used as now drawn (doc/block.rst).
   * - 4
     - The synthesis step of OpenROAD-flow-scripts rejects the three-state bus.
     - synth.tcl has no ``tribuf`` pass and ends with ``check -assert``. Two drivers written as
       ``assign y = s ? a : 4'bz`` stop Yosys 0.69 with "multiple conflicting drivers".
     - High
     - Our own Yosys script (``tribuf``, a techmap of $_TBUF_ onto ne_ebufn_2 and ne_einvp_1,
       ``hilomap``) writes the netlist, which enters the flow through SYNTH_NETLIST_FILES. The
       script fails on a net where an ordinary driver shares the net with three-state drivers.
       Row 17 replaces the ``abc`` step that the script had at first.
     - tests/test_block_synth.py: a bus bit that also has an ordinary driver fails with the net
       named, whichever comes first in the source, and so do an input port and a constant
       beside a three-state driver. The bus selector, with three drivers on every bit, reaches
       6_final in ``make block`` and passes signoff's routed check.
   * - 5
     - A swap of rise and fall in the cost could not be caught.
     - Every planned term of the cost was symmetric in rise and fall. The planted swap then
       changed no cost and no test, and the faults check of signoff would fail.
     - High
     - Delays are kept by output edge from the measurement on, and the cost breakdown logs the
       signed (t_rise - t_fall)/mean of every arc. The swap is planted where the cost reads the
       edges, and the skew fault flips the sign of the weighted term.
     - Not built yet. The sizing loop comes with step 9. The signed values must match
       cell_rise and cell_fall on ne_inv_1 with equal widths, and the faults check must catch
       both planted patches.
   * - 6
     - A disable arc can't be measured from 50 % to 50 % into a capacitor.
     - ne_ebufn_2 drives Z high into 30 fF when TE_B rises. Both devices turn off and Z holds
       3.3 V for tens of microseconds, so the measure never fires. The arc is then missing and
       the liberty and arcs items fail.
     - High
     - Enable arcs start with the output at the other rail, as in signoff's arc decks. Disable
       arcs use a stated pull of 50 kOhm to the other rail and a threshold of 10 % of the swing
       (doc/characterisation.rst). signoff's arcs check does not simulate disable arcs, so there
       is no deck of its own to match.
     - tests/test_char_sim.py: a disable run with no pull fails, and enable and disable delays
       of an ideal-switch buffer match hand calculations. On ne_ebufn_2, `signoff run
       signoff/ne.toml` passed the liberty and arcs items with the TE_B arcs at both corners
       (commit f16fd86), and tests/test_disable_arcs.py holds its disable tables within 2 %
       of plain decks that release Z against a 50 kOhm resistor.
   * - 7
     - The characterisation budget did not close on two cores.
     - 85 side-state arcs at 49 grid points make 4,165 transients a corner, and parsing the
       models costs 9 to 12 s per ngspice process. One deck per arc and corner takes 73 min on
       two cores at a 5 ps step. One deck holding every grid point of ne_mux4_1 needs about
       40 GB. The two-core budget summed to 62 min before any install time.
     - High
     - One ngspice process per cell and corner steps through the grid with ``alter``. The time
       step is capped at 20 ps (5 ps since row 18), and the full grid is swept only for the
       slowest side state. The budget has an install line, and every CI step prints its wall
       time.
     - tests/test_char_sim.py compares the capped step with a 1 ps run at the reference point.
       The CI step times on two cores (taskset -c 0,1) are kept in Budgets, and the
       characterisation time at 1 and 2 workers, before and after each deck took the corner's
       own model section, in Characterisation time.
   * - 8
     - One bad candidate stalled a whole generation.
     - Differential evolution proposes a width of 0.38 um. Every g5v0d10v5 model bin starts at
       0.42 um, so ngspice stops at setup and the shared generation deck gives no cost for any
       candidate.
     - Medium
     - Widths are bounded below by 0.42 um. A failed candidate gets a penalty and is logged,
       and a failed deck is split in halves until the failing candidate stands alone.
     - Not built yet. The sizing loop comes with step 9. A generation holding a 0.40 um
       candidate and a planted extraction mismatch must finish with both logged as failed and
       the other costs within 0.5 ps of a clean deck.
   * - 9
     - The sizing loop took days on ne_mux4_1.
     - 12 free widths need 9,000 to 14,000 evaluations. With 64 side states a candidate takes
       13 to 44 s a corner, which is 51 to 174 h in all.
     - Medium
     - Widths are tied by symmetry into about 6 groups, the population and iteration counts are
       set explicitly, and the loop measures one side state per arc at the reference point. The
       plan gives a time budget for each cell.
     - Not built yet. The sizing loop comes with step 9. A timed two-generation run on
       ne_mux2_1 logs the wall time of each generation.
   * - 10
     - The area term made differential evolution stop early.
     - scipy stops when the spread of the costs falls under atol + tol times their mean. A
       large and nearly constant area term stopped a surrogate cost after 2 generations at 5 %
       above its optimum.
     - Medium
     - Every term is normalised at the starting point, and area counts the sites above the
       smallest width of the topology. The optimiser runs with tol = 0 and an absolute atol, and
       its bounds come from the template bands.
     - Not built yet. The sizing loop comes with step 9. Adding a constant to every cost must
       leave the chosen widths unchanged for a fixed seed.
   * - 11
     - Taps in facing rows one site apart were too close.
     - Taps are centred on the shared rail line so that flipped rows see the same shape. Two
       tap cells in facing rows, offset by one site (0.48 um), put their taps 0.18 um apart,
       under difftap.3 (0.27 um). This was found when the first abutment run failed.
     - High
     - The tap diffusion is 0.21 um wide, which is one site less 0.27 um, so taps one site
       apart keep 0.27 um.
     - The abutment item of ``signoff run signoff/ne.toml``.
   * - 12
     - The HVI that Magic derives around a small p-tap reached below the HVI band.
     - Magic widens the HVI of a small p-tap to 0.84 um (grow-min 840 on small_ptap_mv in the
       GDS output section of the tech file). It reached 0.03 um below the first HVI band, whose
       bottom was at -0.39 um. At the outer edge of a row array, neighbouring tap cells left
       30 nm notches under hvi.2a (0.7 um).
     - High
     - The bottom of the HVI band is at -0.42 um.
     - The abutment item.
   * - 13
     - HVNTM and HVI derived by Magic crossed the cell edge.
     - With diffusion 0.15 um from the cell edge (half of diff/tap.15a), the HVNTM and HVI that
       Magic grows by 0.185 um around it crossed the cell edge by 0.035 um.
     - Medium
     - Diffusion keeps at least 0.185 um from each cell edge.
     - tests/test_template.py, whose drawing tests hold every diffusion box at least 0.185 um
       from both cell edges.
   * - 14
     - A tap cell one site wide can't end a row.
     - At the end of a row, a tap cell one site wide cannot keep 0.33 um of n-well around its
       n-tap (diff/tap.19).
     - High
     - ne_tapvpwrvgnd_1 is two sites wide.
     - The drc item.
   * - 15
     - The tap cell can't have well pins.
     - The tap cell ties its wells inside, as the kit's tap cells do. A VPB or VNB pin would be
       shorted to a rail in the layout and left open in the schematic.
     - High
     - ne_tapvpwrvgnd_1 has only the VPWR and VGND pins. Every other row cell has all four
       supply pins.
     - The lvs item.
   * - 16
     - The data pins of the multiplexers feed transmission gates directly.
     - An ne_inv_1 drives A1 of ne_mux2_1 and S rises. The driver of A1 charges the internal
       node through the gate, and 5 kOhm with 10 fF, for example, adds about 35 ps to S to X.
       While the select inverter switches, both gates conduct and join the A0 and A1 nets.
       Benches and the characteriser drive the pins from ideal ramps, so the Liberty is
       optimistic.
     - High
     - An inverter sits between each data pin and its transmission gate, and the output stage
       is chosen to restore the polarity. The input inverters form a width group of their own.
     - The driver study of ne_mux2_1 (studies/mux2_1_drivers.py, run by
       tests/test_mux2_1_drivers.py on the extracted cell): with 5 kOhm on A0 and A1 while S
       rises, S to X moved by -0.02 % and the pins by 0.33 and 0.65 % of VDD on commit 01246ca,
       and the same run fails a schematic with the data pins on the gates. ne_mux4_1 and
       ne_mux2i_1 are still to come, and the rule stands in Cells, under the rules for cells not
       built yet.
   * - 17
     - ``abc`` can't map the block.
     - No cell has a two-input AND, OR, NAND or NOR function. The four-source selector needs
       S1 AND NOT S0 as the enable of one driver. ``abc`` finds no cell to match its AND nodes,
       and mapping fails.
     - High
     - A techmap maps $_MUX_, $_NOT_, $_AND_ and $_OR_ onto the multiplexers and inverters,
       with constants on spare multiplexer inputs. ``hilomap`` runs after it, so that ne_conb_1
       drives those constants. ``abc`` is not used.
     - tests/test_block_synth.py: AND and OR become ne_mux2_1 with ne_conb_1 on the spare
       input, a flip-flop stops the script as a cell outside the library, and the bus
       selector's netlist holds no abc cell and no cell outside the Liberty.
   * - 18
     - A 20 ps cap on the time step cuts fast edges short.
     - An ideal-switch inverter with 5 kOhm into 15 fF (an RC of 75 ps) gives a 20-80 % time
       of 102.3 ps at a 20 ps cap, against 104.0 ps by hand and from a 1 ps run. Across the
       ne_inv_1 tables the 20 ps cap lies up to 1.5 % (2.2 ps) from 1 ps runs, at the light
       loads, which spends a third of the arcs check's bound.
     - Medium
     - The cap is 5 ps. The tables then lie within 0.9 % (0.4 ps) of 1 ps runs, and a session
       of ne_inv_1 takes 10 s instead of 6 s.
     - tests/test_char_sim.py: the hand calculation on the switch inverter, and the cap against
       a 1 ps run at the reference point.
   * - 19
     - The leakage states saw a pull left on by the last transient.
     - A three-state inverter drawn as a schematic, in the state A = 0, TE = 1. The runs for
       the output's capacitance leave a stiff pull on Z, which then holds Z and carries the
       leakage of the off stack instead of VPWR. The library gave 0.19 pW where a plain
       operating point gives 9.44 pW, and signoff's arcs check failed the state.
     - High
     - Every pull is switched off before each operating point, and leakage is taken at a gmin
       of 1e-15 S, where the default 1e-12 S alone adds gmin V^2 (10.9 pW at 3.3 V) to every
       state.
     - tests/test_char_sim.py: a switch buffer with 1 MOhm from Z to VGND leaks V^2 / R only
       in the state that drives Z high.
   * - 20
     - Enable arcs bend between the grid's light-load points.
     - The same three-state inverter at tt_025C_3v30: between 1 and 3 fF the enabled output
       first shares charge with the node inside the stack and then pulls up, so its 20-80 %
       time falls and rises again with load. Halfway between grid points the tables miss
       signoff's bound (5 % or 2 ps) by up to 3.8 times (5.3 times at ss_100C_3v00), and an
       extra point at 2 fF still leaves misses of 3.3 times.
     - Medium
     - Enable arcs have a grid of their own, with more points at light loads and slow edges, on
       which ne_ebufn_2's tables hold. A miss that stays is listed in signoff/pending under its
       table's key, which ``make char`` reports without failing, while it still fails on an
       unlisted miss and on a listed row that now holds.
     - ``make char`` in CI on ne_ebufn_2 (worst share 80 % on commit f16fd86), and
       tests/test_char_logic.py for the listed, unlisted and stale rows. tests/test_char_sim.py
       holds this inverter as a listed miss, 2.7 times the bound at tt_025C_3v30 on the enable
       grid, and signoff/pending lists it as library:char:enable_between_points.
   * - 21
     - Gate contacts sat inside PSDM (licon.9).
     - ne_inv_1 as built: the poly contact's cut lies at y = 1.415 to 1.585 um, and the
       full-width PSDM band started at the well edge, 1.565 um. The cut overlapped PSDM by
       0.02 um where licon.9 asks 0.11 um of space. Magic checks a poly contact only against
       p-diffusion (0.235 um) and the KLayout deck does not code licon.9, so signoff passed it.
     - High
     - NSDM and PSDM meet at y = 1.77 um, psdm.5a below the p-channel region, which leaves a
       cut 0.11 um clear of PSDM up to y = 1.66 um. licon.9 and psdm.5a are manual rules of the
       rule table, held to Magic's sum of the two, and the build stops on a poly contact closer
       than licon.9 to PSDM.
     - tests/test_manual_rules.py on the GDS of every built cell, where ne_inv_1 with its cut
       raised to 1.66 um passes and one grid step higher fails. The drc and abutment items with
       the band moved.
   * - 22
     - Folding made fingers under the model bins.
     - A sizing step moves an n-channel group from 0.65 to 0.70 um, and folding gives two
       fingers of 0.35 um. The total passes a 0.42 um check, Magic extracts two 0.35 um devices
       and ngspice finds no model bin. Equal fingers also leave the 5 nm grid for many widths
       (1.40 um in three fingers).
     - High
     - The finger count is part of the component name (NHV_W120_F2) and fixed in the stick
       diagram. Each finger must be a whole number of hundredths from 0.42 um to one template
       column.
     - tests/test_tech_sky130.py: NHV_W041, NHV_W066, NHV_W082_F2, NHV_W132_F2 and
       NHV_W131_F2 are errors, with the component's place in the file. tests/test_fingers.py:
       every device that Magic extracts from the compacted cells, ne_buf_4's NHV_W260_F4 and
       PHV_W600_F4 among them, lies between 0.42 um and one column, and the fingers match the
       stick files' names in count and width. signoff's lvs and pex passed ne_buf_4 (commit
       f16fd86).
   * - 23
     - An even finger count broke shared diffusion.
     - ne_mux2_1's n-row shares diffusion inverter, gate, gate, inverter. With the gate group in
       two fingers the same terminal lies at both ends of its diffusion, so the node it shares
       is closed in by its gates and the twig to the next device crosses another net.
     - High
     - The technology part gives the connector places for each finger count, with the colours
       that reach them. The drain of an even-count device lies between its gates and only li1
       reaches it, and the checker's ``reach`` refuses a diffusion twig there.
     - tests/cases/sky130_shared_even.sticks, refused at the twig's place by
       tests/test_tech_sky130.py. ne_mux2_1 shares diffusion between each input inverter and its
       gate with devices of one finger, and passes signoff's drc and lvs. ne_buf_4's devices of
       four fingers share diffusion with no other device, and ne_ebufn_2 draws each of its
       two-finger stack devices as two one-finger devices in two series stacks, so no even count
       meets shared diffusion. Both pass signoff's drc and lvs (commit f16fd86).
   * - 24
     - Pins on column crossings could not be expressed as longest paths.
     - Gate k of ne_mux2_1 sits at 0.72 + 0.78 (k - 1) um, so only the first gate lies near a site
       centre, and x = 0.24 um modulo 0.48 um is no difference constraint.
     - Medium
     - A signal pin is an li1 bar 0.91 um tall, which holds two met1 tracks with an mcon on each
       wherever it stands, so its x is free. met1 of another net may still cross a bar, which
       the compactor does not prevent (signoff/pending, library:compactor:pin_access).
     - tests/test_compact.py on every case and cell: each pin bar holds two tracks.
       tests/test_pin_access.py on the committed LEF of ne_inv_1 and ne_mux2_1: every signal pin
       keeps two tracks that no obstruction met1 comes within met1.2 of. In the bus selector the
       router reached every pin that the netlist connects, which signoff's routed LVS shows (a
       tie cell's unused output stays open by design).
   * - 25
     - Magic's regrown HVNTM leaves a gap under hvntm.2 between two cells.
     - sky130_pc_edge (n-diffusion 0.515 um from its left edge) beside sky130_three_fingers
       mirrored (0.55 um from its right edge). Magic regrows HVNTM 0.185 um around each
       diffusion and closes gaps of up to 0.69 um, so the 0.695 um gap stays and hvntm.2
       (0.7 um) fires in signoff's abutment check. Only facing insets that sum to exactly
       1.065 um fail, so the check's sample of 500 junctions had missed the pair until a new case
       changed the sample.
     - High
     - The compactor keeps every n-diffusion inset at most 0.53 um or at least 0.885 um from the
       cell edges, so no two insets sum to 1.065 um. Magic's closing of HVNTM joined the rule
       table, read from the deck.
     - tests/test_compact.py: the insets of every case and cell, an inset at 0.53 um kept and one
       at 0.535 um moved out. studies/compactor_cases.sh passed abutment on 33 cells on commit
       01246ca.
   * - 26
     - The hand calculation of a disabled output counted the conducting data device over the
       whole swing.
     - The drive-2 schematic of tests/cases with A high: the p-channel data devices join Z to
       their inner nodes, and Cox W L with those nodes over the whole swing gave 9.97 fF against
       7.27 and 7.03 fF from ngspice, 37 to 42 % over. With the data devices held off the other
       terms lay within 3 %.
     - Medium
     - A device whose gate sits at a rail conducts only while Z is more than a threshold from
       that rail, so its channel and the nets behind it count over (VDD - abs(vth0)) / VDD of
       the swing, taken from the device's model card.
     - tests/test_zcap.py: both disabled states of the schematic and of the extracted ne_ebufn_2
       within 30 %, the calculation without the conducting devices outside 30 %, and the share
       against the kit's vth0 by hand.
   * - 27
     - A stick file compacts only over a range of widths.
     - ne_buf_4 as drawn, with its p-channel fingers moved from 1.50 to 1.40 um: the drain straps
       of the two rows no longer merge in the gap and stand 0.07 um closer than li.3, a cycle
       that the compactor reports. At 1.60 and 1.70 um the poly that joins the rows' gates
       leaves a notch under poly.2, and the drawing of sky130_buf4_x4.sticks is needed.
       ne_ebufn_2 is refused from 1.16 to 1.22 um and above 1.68 um in the p-channel row.
     - Medium
     - None yet in the compactor, which chooses touching or spacing from the suggested places.
       The width study carries edits of the stick text for the candidates that need them and
       reports the others as refused, and the sizing loop's bounds must keep to the ranges.
     - tests/test_widths_study.py and the width tables of doc/cells.rst; signoff/pending lists
       library:compactor:width_range.
   * - 28
     - The pin access test did not count another pin's met1.
     - ne_ebufn_2: TE_B's met1 crosses Z's li1 bar, and the test, which took only OBS met1 as an
       obstruction, credited Z with seven free tracks where five are.
     - Low
     - Each pin's obstructions are the OBS met1 and the met1 of every other pin.
     - tests/test_pin_access.py, with a case where another pin's met1 takes one of two tracks.
   * - 29
     - The flow's floorplan step removed the bus drivers.
     - The bus selector's first run: ``eliminate_dead_logic`` of OpenROAD 26Q2 keeps one driver of
       a net and removed 16 of the 32 instances, two of the three ne_ebufn_2 of every bus bit
       with their multiplexers and tie cells. The routed LVS compares the layout with the
       database that lost them, so it can't see the loss.
     - High
     - The platform marks every instance of a three-state cell dont_touch before the floorplan
       step (PRE_FLOORPLAN_TCL) and clears the mark after it (row 30).
     - tests/test_block.py: every instance of the synthesis netlist, tie cells aside, stands in
       the routed netlist, a routed netlist with one driver removed is found, and the testbench
       passes on the routed netlist and fails on that one.
   * - 30
     - ``global_connect`` skipped the kept drivers.
     - With the mark of row 29 left on, the power-grid step gave the 12 ne_ebufn_2 no VPWR,
       VGND, VPB or VNB (ODB-0383), and the routed LVS failed on their open supply pins.
     - High
     - The mark is cleared after the floorplan step (POST_FLOORPLAN_TCL), before the power grid.
     - The lvs item of signoff's routed check.
   * - 31
     - The last cell of a row broke diff/tap.17.
     - A row cell keeps its diffusion 0.185 um from its edges and leans on the next cell's n-well
       for 0.33 um. At the ends of the bus selector's rows Magic's DRC found 87 diff/tap.17
       items, with taps placed only in the checkerboard.
     - High
     - ne_tapvpwrvgnd_1, two sites wide since row 14, also ends every row (tapcell
       -endcap_master).
     - The drc items of signoff's routed check.
   * - 32
     - The router placed its mcon beside a cell's.
     - Magic's LEF carries no cuts. On pin S of ne_mux2_1, where met1 lies over the pin's li1,
       the router dropped an mcon 0.035 um from the cell's own (mcon.2, 0.19 um), and where two
       cuts touched KLayout reported ct.1_b.
     - High
     - Each cell's LEF holds its mcon cuts, in the PORT of the pin whose li1 or met1 holds them
       or in OBS.
     - tests/test_lefcuts.py on every built cell, and the drc items of signoff's routed check.

Rows 1 to 10 come from the review of the architecture, before any part was built, and rows 11
to 15 from building the template and its first four cells. Rows 16 and 17 come from a second
reading of the plan. Their cases were worked by hand from the plan and not simulated, because
the multiplexers and the block do not exist yet. Rows 18 to 20 come from building the
characteriser: row 18 from its hand-calculation tests, rows 19 and 20 from
studies/schematic_cells.sh, which runs ``signoff run --only logic,liberty,arcs`` of kind models
on the schematic cells of tests/cases with the Liberty that the characteriser wrote. Rows 21 to
23 come from a reading of the template as built and of the plan for the technology part. The
case of row 21 was measured with nesttwig/layout/manual.py on ne_inv_1 built before the fix, which
gave one poly contact overlapping PSDM. Row 24 is the pin finding of the second reading, which
had no row here until ne_mux2_1 was built, and row 25 comes from the compactor's case study
while the nested cells were added. Rows 26 to 28 come from building ne_buf_4 and ne_ebufn_2 and
their width studies, and rows 29 to 32 from the first routing of the bus selector.
   * - 33
     - A stick file that is not UTF-8 stopped the reader with Python's own error.
     - One Latin-1 byte, even inside a comment, raised UnicodeDecodeError out of the reader, and
       neither the Sticks command, the compactor's command nor the build caught it.
     - Medium
     - The reader decodes the bytes itself and refuses the first byte that is not UTF-8 with a
       SticksError at its line and column.
     - tests/test_fuzz_finds.py, through both commands and the build.
   * - 34
     - The reader refused its writer's output.
     - ``p.X - 999...`` with 30 digits was read, written as ``p.X-999...``, and the minus sign made
       the number token 31 characters, past the 30-digit limit.
     - Low
     - The limit counts digits and not the sign.
     - tests/test_fuzz_finds.py with tests/cases/sky130_long_displacement.sticks, and the round
       trip of every case in tests/test_sticks_write.py.
   * - 35
     - A long chain of instances overflowed Python's recursion.
     - A chain of 98 or more nested instance cells, which the reader takes up to 1,500, raised
       RecursionError in the compactor's copy.deepcopy.
     - Medium
     - The cell is copied cell by cell, and nested cells are compacted deepest first.
     - tests/test_fuzz_finds.py, a chain of 120.
   * - 36
     - A huge number that set the width reached the drawing.
     - ``Y.X = 999...`` (30 digits) in ne_inv_1 gave OverflowError in the template's track list,
       and 20 digits a MemoryError.
     - Medium
     - A cell is at most 62 sites wide (twice LU.2 in whole sites), and a wider one is refused after the x pass
       with the statements that set its width.
     - tests/test_fuzz_finds.py with tests/cases/sky130_huge_width.sticks, at the limit and just
       past it.
   * - 37
     - The report of a circular constraint grew with the square of its length.
     - A cycle of 10,000 terms was reported correctly in 94 s (the Sticks benchmark's cycle on
       the checker of commit 8978dc7), because the cycle was found by plain Bellman-Ford passes.
     - Low
     - The cycle is found among the edges that last raised each node, searched once a path is as
       long as the node count and after every further sweep, in time that grows about linearly.
     - tests/test_fuzz_finds.py counts the passes over the edges, and the Sticks benchmark
       (doc/sticks.rst) gives the times.
   * - 38
     - The rounding of the width to whole sites broke a statement that ties RIGHT.
     - ``pd.X+275 = RIGHT`` in a mutant of sky130_wide_twigs was solved with RIGHT at 573 units and
       drawn 576 wide, 3 units off its statement, which the build's read-back of the .mag would
       have refused.
     - Medium
     - Where a statement leaves RIGHT for a shape, RIGHT is held on the site edge and x solved
       again, in at most four rounds shared with the n-diffusion insets.
     - tests/test_fuzz_finds.py with tests/cases/sky130_right_tied.sticks, and the compactor's
       fuzz (doc/compactor.rst).
   * - 39
     - A candidate off the drawn widths had no CDL of its own.
     - A worker's layout of ne_inv_1 with Wp 1.20 um beside a CDL that keeps 1.70 um is refused by
       ``signoff extract``, so every candidate but the drawn one would fail. Stick names are not
       CDL names either: ne_mux2_1's nested mn is MN0 and MN1.
     - High
     - Each size file's group names its stick components and its CDL devices, and one writer puts
       a point's widths into a CDL in any folder (doc/size_files.rst).
     - tests/test_size_files.py builds one point away from the drawn widths of every cell and runs
       ``signoff extract`` with its own CDL, which writes the netlist, and with the drawn CDL,
       which is refused.
   * - 40
     - One box for every cell would hold stick files to widths that their topology refuses.
     - tests/cases/sky130_mux2.sticks compacts with 1.10 um p-channel transmission gates and is
       refused above them, and ne_buf_4's output fingers are refused above 1.60 um.
     - Medium
     - Each cell has its own size file and bounds, least 0.42 um a finger, and a ceiling under the
       row's widest names the rule that refuses wider devices.
     - tests/test_size_files.py compacts each ceiling group at its greatest width and holds one
       hundredth more to a refusal that names the ceiling rule.
   * - 41
     - A device stood at its row's centre whatever its width.
     - ne_buf_4's output p-channel fingers at 1.30 um and ne_ebufn_2's p-channel devices at 1.16
       to 1.22 um were refused, because a narrower device could not move towards the shape that it
       must touch or clear.
     - High
     - A device stays inside its row's diffusion band and takes the lowest place that its rules
       allow. The drawn cells keep their width in sites; ne_mux2_1 and ne_ebufn_2 moved some
       devices by 10 to 60 nm and passed signoff's drc, lvs, pex and abutment again.
     - ``signoff run signoff/ne.toml`` on the rebuilt cells, tests/test_compact.py (two-finger
       limits of sky130_buf4_f2), and the scan in doc/size_files.rst.
   * - 42
     - A longer gate made straight twigs bent.
     - The straightness of a segment was judged after a device's y had become its row's centre
       and with the device's connectors at the candidate's length, so ne_inv_1 with mn at
       L = 0.80 um was refused as bent, and the refusal named only the first segment.
     - Medium
     - Each segment is judged once, in the file's places at the drawn widths and lengths, and a
       cell with bent segments is refused with all of them.
     - tests/test_compact_widths.py.
   * - 43
     - Two devices of different widths could not share a contact column.
     - ne_mux2_1 with its input inverter and transmission gate at two widths was refused under
       licon.2 between the two cuts of their shared drain column.
     - High
     - The wider device's column takes the narrower device's cut, and the two columns move apart
       by poly.4, 0.08 um at L = 0.50 um (doc/technology.rst).
     - tests/test_compact.py and tests/test_compact_widths.py, and studies/compactor_cases.sh with
       sky130_width_step and sky130_mux2_shared_out through signoff's drc, abutment and lvs.
   * - 44
     - A twig's box could come out upside down.
     - Once straightness and order were judged in the file's places, a twig from a nested cell's
       port to a pin kept the file's order in its edges but took its box's order from the places
       before the solve, where the port stands at its compacted place. A mutant of
       sky130_nested_buffer with X moved 5 units down drew an li1 box of -25 nm, which Magic
       refused (2 of 10,000 inputs of the compactor's fuzz on commit 6ef34b4).
     - Medium
     - The box takes the order that its edges keep.
     - tests/test_fuzz_finds.py with tests/cases/sky130_nested_port_below.sticks, and the fuzz on
       commit 6873781 with no fault in 10,000 inputs.
   * - 45
     - A column shared at two heights drew a third device.
     - A mutant of sky130_buf4_shared with its first n-channel device drawn 18 units lower than the
       output stage compacted with the two source columns' cuts at two heights, and its lvs found
       three n-channel devices against two (1 of 300 inputs built by the compactor's fuzz on commit
       6873781).
     - High
     - A column is shared, and may step, only where the file draws its two devices level; two
       columns drawn at two heights keep licon.2 apart and the cell is refused.
     - tests/test_fuzz_finds.py with tests/cases/sky130_shared_level.sticks, and 300 of 300 built
       inputs passing on commit 708086c.
   * - 46
     - The disable measure read Z before TE_B's half swing.
     - ne_ebufn_2's disable fall at tt_025C_3v30, 20 ps and 2 fF: 108.2 ps against 102.6 ps.
     - Low
     - The level is interpolated at the half swing.
     - tests/test_disable_arcs.py and tests/test_char_measure.py.

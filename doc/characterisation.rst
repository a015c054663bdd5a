Characterisation
================

nesttwig.char writes our Liberty from ngspice runs on the netlist that ``signoff extract`` writes
for each cell (build/extracted/CELL.spice), with the kit's combined models
(libs.tech/combined/sky130.lib.spice). signoff's arcs check simulates that same netlist with the
same models, so the two should agree to well under its 5 % bound. The cell's function comes from
its hand-written Verilog in cells/NAME, and the arcs and their side states are enumerated from it.

``make char`` runs it after ``make extract``, and ``make views`` copies the results into the tree:

.. list-table::
   :header-rows: 1

   * - View
     - Built
     - Committed
   * - Liberty, one library for each corner
     - build/lib/ne_CORNER.lib
     - lib/
   * - Verilog with a specify block
     - build/verilog/NAME.v
     - verilog/
   * - Datasheet
     - build/datasheets/NAME.md
     - doc/datasheets/

signoff's rebuilt check holds each committed view equal to the one just built.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Definition
   * - Delay
     - 50 % of the input swing to 50 % of the output swing
   * - Transition
     - 20 % to 80 %, slew derate 1.0
   * - Input waveform
     - a straight ramp, so a 20-80 % transition of t lasts t / 0.6 from rail to rail
   * - Internal energy
     - charge from VPWR and VPB times VDD, less their standing current, less the load's C V^2
       where the output rises; written as rise_power and fall_power of the output
   * - Pin capacitance
     - charge from the input's source over the swing, for a rising and a falling edge at 200 ps
       and the lightest load, averaged over up to eight side states; an output that the edge
       enables starts at the other rail, and one that it disables keeps its charge
   * - Three-state output capacitance
     - the output disabled and driven rail to rail through 100 Ohm, charge over swing
   * - Leakage
     - the power of every source at the DC operating point, for each input state, with every
       pull off and gmin at 1e-15 S (the default 1e-12 S alone would add 10.9 pW at 3.3 V)
   * - Enable arc
     - the output is held at the other rail through 1 kOhm until 100 ps before the input edge,
       then released, so that it starts from the far rail
   * - Disable arc
     - the output is pulled towards the other rail through 50 kOhm for the whole run, and the
       delay ends where it has moved 10 % of the swing from its level at the input's half swing

A disable arc has delay tables only. Its transitions are a scalar zero, as in the kit's
libraries, because the edge of a released net belongs to the driver that takes it over.

The disable measure needs its pull. With no pull the output holds its charge for tens of
microseconds and the measure never fires, which the characteriser reports as an error rather
than a number. signoff's arcs check simulates enable arcs from the other rail, as we do, but it
does not simulate disable arcs, so the pull and threshold above are ours alone. The disable
measure is held to a hand calculation on an ideal-switch buffer in tests/test_char_sim.py, and
ne_ebufn_2's disable tables to plain decks with a 50 kOhm resistor in tests/test_disable_arcs.py.

Side states and the grid
------------------------

A table entry is the delay of the slowest side state. Every side state of an arc and edge is
simulated at the reference point and at the four corners of the grid, and the states that were
slowest at any of those five points are swept over the whole grid. Each entry then takes the
slowest of them at that point, and the transition and energy of that same state.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - Input transition (ns)
     - 0.02, 0.05, 0.1, 0.2, 0.35, 0.6, 1.0, 1.5
   * - Load per unit of drive (fF)
     - 1, 3, 5, 10, 15, 25, 45, 80

The reference point, 200 ps and 15 fF per unit of drive, lies on the grid, so the datasheets
and the specify blocks read simulated values there. The characteriser also simulates the point
halfway between each pair of neighbours on both axes and judges the tables' interpolation there
as signoff judges a table: the delay against the slowest of the swept states, and the
transition against the range of their transitions, each to within 5 % or 2 ps. It reports the
worst miss as a share of that bound, and ``make char`` fails where a share passes 100 %.

Enable arcs have a grid of their own, with 1.25 ns among the input transitions and 1.5, 2 and
2.5 fF per unit of drive among the loads. At light loads an enabled output shares charge with the
stack's inner nodes, and under slow enable edges it starts to move before the edge's midpoint, so
its delay bends between the common grid's points. For the first drawing of ne_ebufn_2, with
every n-channel device at 0.65 um, the common grid left the enable rise delay 1.28 times over
the bound at tt_025C_3v30 (1.25 ns and 3.5 fF), and the extra loads alone 2.0 times. Liberty lets each table carry its own index, so only the enable arcs pay
for the extra points, about 20 % more runs for ne_ebufn_2.

A miss that stays is listed in signoff/pending as
``library:char:between:CELL/CORNER/ARC/EDGE/QUANTITY`` with its figures, for example
``library:char:between:ne_ebufn_2/tt_025C_3v30/TE_B-Z/enable/rise/delay``. ``make char`` prints
a listed miss as such and goes on, fails on a miss that the list does not hold, and fails on a
row whose table now holds, so that the list stays true. No row is listed today. In the run of
``make views`` on commit f16fd86 the worst share was 80 % (ne_ebufn_2's enable rise delay at
tt_025C_3v30).

A study of schematic cells
--------------------------

No three-state cell or multiplexer has a layout yet, so studies/schematic_cells.sh
characterises the schematic three-state inverter and multiplexer of tests/cases at both corners
and has signoff judge them with ``signoff run --only logic,liberty,arcs`` in a configuration of
kind models that the script writes. The multiplexer has an inverter on each input, as the
library's multiplexers will, and its arcs have two side states each, so the study also tries
the choice of the slowest state. The first runs found two faults, which are mended: the
disable arcs lacked the transition groups that OpenSTA asks for, and the leakage of the enabled
states read a pull left on by an earlier run (design review row 19). In the script's run on
the commit that added the multiplexer, logic, liberty and arcs pass for both cells (120 arcs
items), including the enable arcs timed from the other rail and the select arcs, whose tables
match the slowest of their states.

The study also shows that the enable arcs bend between the grid's light-load points (design
review row 20). Halfway between points the inverter's enable tables miss signoff's bound in
four places, by up to 5.3 times (3.8 at tt_025C_3v30) on the common grid. The multiplexer's
tables stay within the bound everywhere. The enable grid holds ne_ebufn_2, whose enable devices
sit at the rails, but this inverter, whose enable devices sit on the output, still misses on it
by up to 2.7 times at tt_025C_3v30 and 3.9 times at ss_100C_3v00, the worst in its rising
transition near 1.75 fF. The case stands in tests/test_char_sim.py as a listed miss and in
signoff/pending, because ne_einvp_1 may have the same stack.

Sessions and time step
----------------------

Each cell and corner gets one ngspice session in pipe mode, in its own folder under
build/char/NAME/CORNER. The session parses the models once and then takes each run as
``alter`` lines, a ``tran`` and a ``wrdata``; the measurements are made in Python on the
written waveforms. A pool of workers, two by default (``make char WORKERS=8``), shares the
sessions. Every session runs ngspice on one thread.

The deck does not load the models with ``.lib FILE tt``, because ngspice then reads every section
of the kit's combined library and not only the one named. ``model_lines`` in nesttwig.char.spice
copies the corner's own section into the deck when the deck is written: its ``.param`` lines as
they stand, each ``.include`` with the library's folder put in front of its path, and any nested
``.lib FILE SECTION`` expanded the same way. For tt the deck then holds five ``.param`` lines and
13 includes, each an absolute path under libs.tech/combined. A missing library, a missing
section, a section without ``.endl``, an include line that can't be read and a nested section
that reaches itself all stop the run with the file and section named.

The benchmark run in Characterisation time (``python -m nesttwig.char.benchmark --load ne_inv_1``
on 86c66e2, with the section's lines in the working tree) started a session on ne_inv_1 and ran one operating point in 6.5 s
with the ``.lib`` line and in 0.20 s with the section's lines at tt_025C_3v30. Both ways gave
equal currents, and equal figures at the reference point on the extracted netlist. Over both corners the sessions of
ne_inv_1 took 17.0 s with one worker, against 26.7 s in the earlier run on 33935eb.
tests/test_char_models.py holds the two ways' figures at the reference point equal within a
relative 1e-9, on the devices of ne_inv_1's CDL so that it needs no build.

The time step is capped at 5 ps. The plan's 20 ps cap gave a 20-80 % time 1.6 % short on an RC
of 75 ps, and up to 1.5 % (2.2 ps) across the ne_inv_1 tables at their light loads, against
runs capped at 1 ps. At 5 ps the tables lie within 0.9 % (0.4 ps) of the 1 ps runs, and a
session of ne_inv_1 took 10 s instead of 6 s, both with the ``.lib`` line of that time.
tests/test_char_sim.py compares the cap with a 1 ps run at the reference point. Characterisation
time gives the time of each cell at one and two workers, and the earlier run with the ``.lib``
line at 1, 2 and 8 workers.

Checks of our own
-----------------

signoff's liberty and arcs checks judge the libraries against fresh ngspice runs. Our tests
cover what they do not: each measurement against a hand calculation on synthetic waveforms
(tests/test_char_measure.py) and on cells of ideal switches in ngspice, the disable arc, the
slowest-state choice with the slow state first and last, the specify blocks against Liberty at
the reference point, and netlists, models and runs that must fail (tests/test_char_logic.py,
tests/test_char_sim.py).

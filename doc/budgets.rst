Budgets
=======

CI must end within 60 minutes on a machine of two cores. .ci/run prints the wall time of each
step, and this table holds the figures of one run on two cores. The run was `bash .ci/run` on a
clean clone of commit 34d0f1f, under `taskset -c 0,1` with an empty HOME, on 2026-12-20 (AMD
EPYC, two of its cores).

.. list-table::
   :header-rows: 1

   * - Step
     - Measured on 2 cores
     - Planned for 2 cores
   * - install Python packages (make setup)
     - 33 s
     - 2 min
   * - build 7 cells (compactor or generator, Magic, the stream step and the layout check)
     - 6 s
     - 2 min for 11 cells
   * - extract 7 cells (signoff extract)
     - 5 s
     - 2 min for 11 cells
   * - characterise 7 cells at 2 corners, 2 workers
     - 353 s
     - 10 min
   * - synthesise, place and route the block (make block)
     - 59 s
     - 6 min
   * - pytest, after the build and the block
     - 146 s
     - 2 min
   * - signoff run
     - 46 s
     - 25 min
   * - total
     - 648 s
     - about 50 min

ne_mux2_1 is the first cell whose characterisation is long. The run of
`taskset -c 0,1 make cells extract char CELLS=ne_mux2_1 WORKERS=N` on commit 01246ca, two cores
of an AMD EPYC, gave:

.. list-table::
   :header-rows: 1

   * - Workers
     - Build (s)
     - Extract (s)
     - Characterise at 2 corners (s)
   * - 1
     - 1
     - 1
     - 145
   * - 2
     - 0
     - 1
     - 76

Each corner is one ngspice session over the arcs of A0, A1 and S to X with their side states,
so two workers run the two corners at once.

In the CI run above the sessions took, for each corner (tt_025C_3v30, ss_100C_3v00):

.. list-table::
   :header-rows: 1

   * - Cell
     - Runs
     - Seconds
   * - ne_inv_1
     - 228, 228
     - 11.3, 11.6
   * - ne_mux2_1
     - 1164, 948
     - 175.8, 153.8
   * - ne_buf_4
     - 228, 228
     - 26.5, 27.4
   * - ne_ebufn_2
     - 822, 822
     - 132.5, 137.0

ne_ebufn_2's runs include its enable arcs on their own grid of 9 by 11 points, against 8 by 8 for
the other arcs (Characterisation, Side states and the grid).

The rows that are not built yet keep the plan's estimates. Each ngspice session loads only its
corner's section of the kit's models, and Characterisation time gives the start of a session
both ways (about 6.5 s and 0.2 s) and the time of each cell at 1 and 2 workers. In the run on
commit 1b4738e the same sessions, with the same counts of runs, took 0.49 to 0.70 times as long
(189 s for the step), although neither the characteriser nor the cells changed between the two
commits. The block's flow reports 15 s for its steps in its own elapsed-time table, and the rest
of the 59 s was not broken down. signoff run is short because its benches are four and the block
holds 601 instances.

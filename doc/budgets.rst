Budgets
=======

CI must end within 60 minutes on a machine of two cores. .ci/run prints the wall time of each
step, and this table holds the figures of one run on two cores. The run was `bash .ci/run` on a
clean clone of commit 628a507, under `taskset -c 0,1` with an empty HOME, on 2026-12-20 (Intel
Xeon at 2.00 GHz, two of its cores).

.. list-table::
   :header-rows: 1

   * - Step
     - Measured on 2 cores
     - Planned for 2 cores
   * - install Python packages (make setup)
     - 31 s
     - 2 min
   * - pytest, without flows
     - 149 s
     - 2 min
   * - build 4 cells (compactor or generator, Magic, the stream step and the layout check)
     - 3 s
     - 2 min for 11 cells
   * - extract 4 cells (signoff extract)
     - 3 s
     - 2 min for 11 cells
   * - characterise 4 cells at 2 corners, 2 workers
     - 29 s
     - 10 min
   * - synthesise, place and route the block
     - not built yet
     - 6 min
   * - signoff run
     - 22 s
     - 25 min
   * - total
     - 237 s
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

The rows that are not built yet keep the plan's estimates. pytest holds eleven ngspice sessions
of the characteriser's tests, each of which parses the kit's models once. signoff run is short
because it has no benches and no block to judge yet. Characterisation time gives the
time of each cell at 1 and 2 workers.

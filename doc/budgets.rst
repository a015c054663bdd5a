Budgets
=======

CI must end within 60 minutes on a machine of two cores. .ci/run prints the wall time of each
step, and this table holds the figures of one run on two cores. The run was `bash .ci/run` on a
clean clone of commit 0e0b8d9, under `taskset -c 0,1` with an empty HOME, on 2026-12-20 (AMD
EPYC, two of its cores).

.. list-table::
   :header-rows: 1

   * - Step
     - Measured on 2 cores
     - Planned for 2 cores
   * - install Python packages (make setup)
     - 14 s
     - 2 min
   * - build 5 cells (compactor or generator, Magic, the stream step and the layout check)
     - 1 s
     - 2 min for 11 cells
   * - extract 5 cells (signoff extract)
     - 2 s
     - 2 min for 11 cells
   * - characterise 5 cells at 2 corners, 2 workers
     - 80 s
     - 10 min
   * - pytest, after the build
     - 43 s
     - 2 min
   * - synthesise, place and route the block
     - not built yet
     - 6 min
   * - signoff run
     - 14 s
     - 25 min
   * - total
     - 154 s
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

The rows that are not built yet keep the plan's estimates. Each ngspice session loads only its
corner's section of the kit's models, and Characterisation time gives the start of a session
both ways (about 6.5 s and 0.2 s) and the time of each cell at 1 and 2 workers. signoff run is
short because its benches are two and no block is routed yet.

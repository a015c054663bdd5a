Budgets
=======

CI must end within 60 minutes on a machine of two cores. .ci/run prints the wall time of each
step, and this table holds the figures of one run on two cores. The run was `bash .ci/run` on a
clean clone of commit 1d21f70, under `taskset -c 0,1` with an empty HOME, on 2026-12-19 (Intel
Xeon at 2.0 GHz).

.. list-table::
   :header-rows: 1

   * - Step
     - Measured on 2 cores
     - Planned for 2 cores
   * - install Python packages (make setup)
     - 35 s
     - 2 min
   * - pytest, without flows
     - 3 s
     - 2 min
   * - build 4 cells (Magic and the stream step)
     - 4 s
     - 2 min for 11 cells
   * - extract 4 cells
     - inside signoff run
     - 2 min for 11 cells
   * - characterise
     - not built yet
     - 10 min
   * - synthesise, place and route the block
     - not built yet
     - 6 min
   * - signoff run
     - 16 s
     - 25 min
   * - total
     - 58 s
     - about 50 min

The rows that are not built yet keep the plan's estimates. signoff run is short now because it has
no Liberty, no arcs, no benches and no block to judge.

Stick diagrams
==============

Every cell of the library is described once as a stick diagram in the text form of the Sticks
Standard Proposal. A stick file holds cells, and each cell has a header with its name and scale,
its components with suggested places, its twigs (coloured paths between components) and its
constraints on the final places. The places are only suggestions for the compactor, while the
constraints must hold in every layout drawn from the cell. nesttwig.sticks reads, checks and
writes these files, and nesttwig.tech holds the technology parts that name the components and
twig colours.

Here is a cut-down cell in the Standard's NMOS part:

.. code-block:: text

   CELL stage 200 1 [ one unit is 2 um ]
   COMPONENTS
     CONNECTOR (input): in 0,5;
     NTRN (4 2): pd 5,5;
     NCON: gc 5,0;
   TWIGS
     Poly: IN = in pd.gate;
     Diffusion: = gc pd.source;
   CONSTRAINTS
     LEFT = in.X < pd.X = gc.X;
     gc.Y < pd.Y;
   END

The Standard's own shift-register cell is in tests/cases/nmos_shift_register.sticks, and
tests/cases/nmos_shift_register.md lists how each garbled part of its scan was read.

Reading
-------

The scanner takes the longest token at each point, so ``TOPS`` is a name while ``TOP`` is a
keyword, and ``-3`` is one number. ``X`` and ``Y`` are field names only after a period, so an
output pin may be called X or Y as in the kit's libraries (``Y.X < A.X``). Bracketed comments nest and count as space, and
every character that is neither part of a name nor one of ``( ) . : ; < > = - +`` separates
tokens, which is why the Standard's ``0,5`` is two numbers. A stick file is UTF-8 text, and a
byte that is not UTF-8 is refused at its line and column, even inside a comment. A number has at
most 30 digits, not counting its minus sign, so that the writer's ``p.X-999...`` (a minus sign and
30 digits) reads back. Cells, twig branches and parenthesised groups nest at most 100 deep. The
parser keeps every number as written. ``Cell.hundredths`` applies the header's scale a*number/b, which belongs to the cell's
own numbers only: the place of an instance is in the scale of the cell that holds it, and a
nested cell has its own header.

Names are resolved when the whole file has been read. A component type is the nearest cell of
that name, looking first among the cell's own nested definitions and then outwards, or else a
component of the technology. A twig must join a component that has connectors at one of them by
name (``pd.gate``), and a component without connectors at its centre. Every error is a
``SticksError`` that gives the line and column, and a file cut off inside a cell names that cell.
The scan of the Standard's grammar is garbled in places; nesttwig/sticks/readings.md gives each
reading that we chose and what the reader does where the Standard is silent.

Checking constraints
--------------------

Each statement is a chain such as ``a.X < (b.X = c.X) < d.X + 2``. It expands into relations
between neighbouring terms, and a parenthesised group stands for each term inside it. The checker
turns the relations of one axis into a difference graph. ``u + du < v + dv`` is an edge u to v of
weight du - dv + 1, so ``<`` asks for at least one unit of the cell's own numbers, and ``=`` gives
an edge each way. LEFT, RIGHT, BOTTOM and TOP are nodes, with every component between them or on
them, and a bare number is measured from the cell's origin.

``solve`` finds the least places by longest paths. A cycle of positive weight can't be met, and
``CircularConstraint`` lists every relation on it with the place of its statement, including the
relations that the cell's edges imply. A cycle of equalities alone has weight zero and is legal.
The longest paths are relaxed from a queue, and each node keeps the edge that last raised it. Once
a path has as many edges as there are nodes, we look for a cycle among those edges, and again
after every further sweep's worth of relaxations. Any such cycle is a positive one, so the report
takes time that grows about linearly with the cycle. A cycle of 10,000 terms is reported in a
fraction of a second (Benchmark, below). The plain Bellman-Ford passes that found the cycle before
took 1.1 s for the benchmark's cycle of 1,000 terms and 94 s for 10,000, timed on the checker of
commit 8978dc7 on the same machine.
``violations`` tests any set of places against the relations and lists each broken one with its
two values. By default it takes the suggested places of the file. Each low edge then stands at
the greatest and each high edge at the least place that its relations to those places and to
numbers allow, which is the bounding box of the places unless a statement says more
(``LEFT < p.X``, ``RIGHT = 480``). The layout check of the build hands it the places that it reads
from a compacted cell's .mag and the cell box (doc/compactor.rst).

``reach`` reports the first twig that names a connector which its colour can't join, with the
twig reference's place. The technology part says which colours reach each connector. In the
SKY130 part a poly twig can't join a source, and no diffusion twig can join the drain of a
two-finger device, because that drain lies between the device's own gates (doc/technology.rst).
The NMOS part gives no colours, so every colour may join there.

.. code-block:: text

   $ python -m nesttwig.sticks --technology nmos tests/cases/nmos_shift_register.sticks
   tests/cases/nmos_shift_register.sticks: cell SRcell: 6 constraints, met by the suggested places

The command exits with 1 when a file can't be read, a twig can't reach its connector, a
constraint is circular or a suggested place breaks a constraint. ``--technology sky130`` reads our
own cells. ``--write`` prints each file as the writer prints it.

Writing
-------

``write`` prints cells in one layout, with nested cells indented and each component group, twig
and statement on its own line. Comments are not kept. Reading the output gives a cell equal to the
one written, and the tests hold this for every stick file under tests/cases.

Technology parts
----------------

A technology part tells the reader which component types exist, what their parameters must be
and which connectors they have, which connector types it knows, and which twig colours it allows
with what parameters. The NMOS part (nesttwig.tech.nmos) is the one the Standard gives with its
example.

.. list-table::
   :header-rows: 1

   * - Component
     - Parameters
     - Connectors
   * - NENH
     - width, source x y, drain x y, gate path through 0 0
     - source, drain, gate
   * - NDEP
     - width, channel path
     - source, drain, gate
   * - NTRN, NDTR
     - width, length
     - source, drain, gate
   * - NRES
     - width, length
     - in, out
   * - NCON, NBUT, NBUR
     - none
     - none

Its connectors are typed input, output or both, and its twig colours are Diffusion, Poly and
Metal, each with an optional width. Our own cells use the SKY130 part (doc/technology.rst).

Fuzz
----

studies/fuzz_sticks.py mutates every stick file under cells/ and tests/cases. Each input applies
one to three mutations: bit flips, deleted, duplicated and swapped tokens, numbers made zero,
negative, huge or fractional, unbalanced brackets, truncation, a splice of two files, long names,
and deep nesting of cells, twig branches, parenthesised groups, chains of instances and circular
chains. An input is generated from the seed and its index alone, and one with flipped bits is read
from a file, so that the decoding is judged too. The reader must give cells or a SticksError, and
cells that it gives must write, read back equal and write the same text again; reach, solve and
violations then run on them. Any other exception or round-trip difference is a fault, and the
study keeps the smallest input of each kind of fault. tests/test_fuzz_sticks.py runs the first
2,000 inputs of seed 21 and fails on any fault.

The long run was ``.venv/bin/python studies/fuzz_sticks.py --seed 21 --count 1000000 --workers 5``
on commit 99c7054.

.. list-table::
   :header-rows: 1

   * - Outcome
     - Inputs
   * - read
     - 192,550
   * - refused
     - 788,416
   * - circular
     - 19,034
   * - fault
     - 0

The slowest input took 7.3 s, a truncated chain of instances with a long name. The same study
on the tree of commit 8978dc7, with 20,000 inputs, found 776 inputs whose bytes were not UTF-8
and 10 whose written form the reader refused (rows 33 and 34 of the design review), and its five
slowest inputs were circular chains of 1,000 terms at 1.8 to 2.0 s each (row 37).

Tests and the planted fault
---------------------------

tests/test_sticks_read.py, tests/test_sticks_check.py and tests/test_sticks_write.py hold the
cases, including a fuzz of 3,000 mutated and random inputs with a fixed seed, for which the
reader must give cells or its own error. tests/test_fuzz_finds.py holds the inputs that the
studies found. tests/faults/checker_drops_constraint.patch is a
deliberate test bug that makes the checker drop the last relation of every statement. On a copy
with the patch, tests/test_sticks_check.py fails on the example's scanned place of ``tored``, and
signoff's faults check plants the same patch through signoff/ne.toml.

Benchmark
---------

The times below come from nesttwig/sticks/benchmark.py, which writes doc/sticks_benchmark.rst.
The cycles are the worst case of the checker's report, a chain ``p0.X < p1.X < ... < p0.X`` of
one statement whose every relation is on the cycle.

.. include:: sticks_benchmark.rst

Study graph
===========

``zoma study`` runs its parts as one graph of steps on one pool of ngspice
workers (``zoma.graph``). Each step is a command of its own (``zoma cells``,
``zoma vt`` and so on) on its own copy of the arguments, in a thread of its own;
it starts when the steps whose data it takes have finished, and sends its decks
to the pool, so that the decks of every step that can run share the workers
and no step waits for another's batch to end. ``--jobs`` sets the workers, one
ngspice thread each. ``sim.run_all`` sends its decks to the pool while one is
active and runs its own joblib pool otherwise, so each command still runs alone.

Steps
-----

.. list-table:: Steps of ``zoma study --all``
   :header-rows: 1

   * - step
     - waits for
     - takes
     - writes
     - CPU-s budget
   * - cells
     - nothing
     - the kit's netlists, copied again
     - ``build/lib/tt/``, the constraint report
     - 1,500
   * - vt
     - nothing
     - the sweeps
     - ``build/tables/vt_table.csv``
     - 100
   * - mc
     - nothing
     - the kit's Monte Carlo
     - ``build/tables/mismatch.csv``, ``mismatch_geometries.csv``
     - 2,000
   * - gain
     - mc
     - this run's Monte Carlo sigma for the step check
     - ``build/tables/vt_gain.csv``
     - 100
   * - lut
     - nothing
     - the sweeps of the five study devices
     - ``build/lut/``
     - 2,500
   * - variance
     - mc
     - this run's geometry table for the family-wise gate
     - ``build/tables/variance.csv``
     - 2,000
   * - sigma
     - cells, vt, mc, gain
     - this run's fits, dL and dW, measured sigma and gains; the five cells
       side by side
     - ``build/tables/cell_sigma.csv``, ``build/lib/tt/`` again
     - 5,500
   * - paths
     - cells
     - the netlists that cells copied and the committed ``lib/tt/``
     - the path report
     - 1,300

The budgets sum to 15,000 CPU-s, 40 minutes on 8 cores at 80% packing
(*ZOMA architecture*, "Commands and budgets"). No step reads ``reports/``: the
tables go to ``build/tables/`` and are copied to ``reports/`` with
``reports/study.txt`` once, after every step has finished and passed; a step
that fails or misses leaves ``reports/`` as it stands. The default job (no
``--all``) runs dfrtp_2 and nfet_01v8 the same way, its sigma on the committed
tables, since it runs the Monte Carlo of one device. ``zoma study --sample`` is
CI's graph: the samples of every step, each against its committed table, with
no step waiting for another but for the netlists of cells.

Pool
----

A deck whose text, outputs and reads equal those of one already sent waits for
that one and runs once; each caller gets the result under its own deck name.
The workers start from a fresh interpreter (``spawn``), since a thread may hold
a lock when another forks. A step that raises (a failed deck names itself and
its run folder) is marked failed, the steps after it are listed as not run with
the step they waited for, and the others finish. A step may read only the
values of the steps it names, and a graph whose steps name an unknown step or
wait for each other fails before anything runs.

At the end the command prints one line a step: its status, its span in the
run, the decks it sent and simulated, their ngspice CPU-s and model loads, and
its budget, marked where it is passed. The cost of a model load comes from a
deck that loads each kit section alone; where that deck came from the cache,
the loads are counted and not costed. The lines are kept in
``build/report/steps.txt``; ``reports/benchmark.txt`` gives the figures of a run
from an empty cache.

Figures
-------

From ``zoma study --all --jobs 8`` at commit 0fc4f61 from an empty cache
(``reports/benchmark.txt``):

.. list-table:: Steps against their budgets
   :header-rows: 1

   * - step
     - span (s)
     - ngspice CPU-s
     - model loads (CPU-s)
     - budget CPU-s
   * - cells
     - 0 to 929
     - 1,669
     - 52 (384)
     - 1,500
   * - vt
     - 0 to 32
     - 104
     - 12 (89)
     - 100
   * - mc
     - 0 to 1,280
     - 2,844
     - 352 (2,483)
     - 2,000
   * - gain
     - 1,280 to 1,533
     - 56
     - 6 (44)
     - 100
   * - lut
     - 0 to 660
     - 3,995
     - 49 (361)
     - 2,500
   * - variance
     - 1,280 to 2,361
     - 2,540
     - 201 (1,418)
     - 2,000
   * - sigma
     - 1,533 to 3,973
     - 15,965
     - 396 (2,831)
     - 5,500
   * - paths
     - 929 to 1,544
     - 2,827
     - 101 (713)
     - 1,300
   * - all
     - 3,981 wall
     - 30,014
     - 1,169 (8,323)
     - 15,000

The run took 66.4 minutes at 94% packing with a peak of 3.90 GB, against the
40-minute budget (``study:budget:tt``). A model load costs 7.4 CPU-s in the tt
section and 7.1 in tt_mm. The pool takes decks in the order they are sent, so
mc's decks, sent with those of lut and cells, began about 700 s in and every
step after mc waited for them. Every table the run wrote equals the committed
one apart from its generator line.

Tests
-----

``tests/test_graph.py`` runs small graphs on decks that load no kit: steps in
the order they wait for, a step that reads a value it does not wait for,
two decks of equal text run once, a failed deck that stops its dependants and
names itself while an unrelated step finishes, a missing and a circular
dependency, equal deck texts and tables at 1 and 3 workers, threads of a step
counted to that step, and a garbled ``reports/mismatch.csv`` before a graph
whose sigma step takes its fits from the Monte Carlo step's folder, which
leaves every transistor's sigma of dfrtp_2 as it was.

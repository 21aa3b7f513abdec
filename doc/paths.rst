Timed paths
===========

The written Liberty files are checked as a library engineer's customer uses
them: a small design is mapped onto them by Yosys, timed by OpenSTA, and run
again at transistor level in ngspice with the kit's own cells. ``zoma paths``
does all three at one corner and gates every register output's path delay at
10%. It is an accuracy gate of CI (``make test`` runs it on the committed files
of tt) and never stands in ``signoff/pending``.

Design
------

``designs/shift_register.v`` is a chain of five registers, one of each cell, fed
from the port ``d``. Every register output is also an output port.

.. list-table:: Stages
   :header-rows: 1

   * - output
     - cell
     - D from
     - clocked by
     - how it enters the netlist
   * - ``q1``
     - dfrtp_2
     - ``d``
     - ``clk``
     - inferred from ``always @(posedge clk or negedge rst_n)``, mapped by ``dfflibmap``
   * - ``q2``
     - edfxtp_1
     - ``q1``
     - ``clk``
     - inferred from ``always @(posedge clk) if (de)``, mapped by ``dfflibmap``
   * - ``q3``
     - sdfxtp_1
     - ``q2``
     - ``clk``
     - instantiated: ``dfflibmap`` cannot infer a scan flip-flop
   * - ``q4``
     - dlxtp_1
     - ``q3``
     - ``gate``
     - inferred from ``always_latch if (gate)``, mapped by ``dfflibmap``
   * - ``q5``
     - dfbbp_1
     - ``q4``
     - ``clk``
     - instantiated with SET_B and RESET_B from the ports ``set_n`` and ``clr_n``:
       inferring it adds set and clear priority logic that no written library maps

``designs/shift_register.ys`` reads the five Liberty files of the corner as
cell libraries, runs ``proc``, ``opt`` and ``techmap``, and maps the registers
with ``dfflibmap`` on dfrtp_2, edfxtp_1 and dlxtp_1. ``zoma paths`` runs it with
``yosys -q`` and writes ``build/paths/shift_register.v``. The one line that
Yosys prints is its note that a latch was inferred for ``r4``; any other line,
a non-zero exit or a netlist that does not hold one of each cell wired as in
the table fails the run.

Timing
------

``sta/shift_register.tcl`` reads every Liberty file, the mapped netlist and
these constraints, then prints one line an output and edge: its arrival and the
clock that launched it.

.. list-table:: Constraints (``zoma/cell/paths.py``)
   :header-rows: 1

   * - item
     - value
   * - ``clk``
     - period 2 ns, rising at 0
   * - ``gate``
     - a clock of the same period and opposite phase, rising at 1 ns, so that
       the latch's D settles before GATE opens and GATE to Q fires
   * - clock slew
     - ``set_clock_transition 0.05`` (ns, 20 to 80%), the ngspice ramp's time;
       ``set_input_transition`` on an ideal clock's port would be ignored
   * - other inputs
     - ``set_input_delay 0`` on ``clk``, ``set_input_transition 0.05``
   * - outputs
     - ``set_output_delay 0`` on ``clk``, ``set_load 0.005`` (pF) each

Two ``sta`` runs are made. The gated arrivals come from a run with POCV off
(``scalar``). The path sigma comes from a second run that sets
``sta::set_pocv_mode normal`` before anything is read, because OpenSTA 3.1.0
crashed when POCV was switched on after a timing query. Every line of ``sta``'s
output must be a ``pocv`` or an ``arrival`` line; a warning from a Liberty
file, any other line, a missing or repeated arrival, a number that does not
parse, a launching clock other than the stated one or a non-zero exit fails
the run. A missing Liberty file fails before any tool runs, with its path.

Transistor-level run
--------------------

``zoma/decks/paths_chain.sp`` places the five cells from the characteriser's
own netlist copies (``build/netlists/CELL.spice``) and wires them as the mapped
netlist does, with the same loads on the output ports and straight ramps of
0.05 / 0.6 ns on every input. ``d`` is 0 at clock edges 0 to 3, 1 at 4 to 6 and
0 from 7, and ``rst_n`` clears dfrtp_2 in the first 0.5 ns; the other inputs
are held (``de`` 1, ``sce`` and ``scd`` 0, ``set_n`` and ``clr_n`` 1). Every
output rises and falls once after the chain is flushed:

.. list-table:: Measured edges (clock edges counted from 0)
   :header-rows: 1

   * - output
     - rise
     - fall
   * - ``q1``
     - 4
     - 7
   * - ``q2``
     - 5
     - 8
   * - ``q3``
     - 6
     - 9
   * - ``q4``
     - 6 (gate)
     - 9 (gate)
   * - ``q5``
     - 7
     - 10

A path delay runs from the 50% crossing of its launching clock edge to the
output's 50% crossing; for the latch the launching edge is ``gate``'s. OpenSTA's
arrival is taken less its launching edge (0, or 1 ns for the latch). The
latch must switch on its GATE to Q arc: its D must cross before ``gate`` does,
and its Q after, in each of the two cycles, or the run fails.

Gate
----

Each of the ten path delays must lie within 10% of ngspice:
\|OpenSTA / ngspice - 1\| <= 0.10. The worst is reported, and ``zoma paths``
exits 1 on any miss, on a latch that did not switch at its gate, and on a
``study:paths`` row that still stands in ``signoff/pending`` while every path
passes.

Path sigma
----------

As a figure beyond the gate, the POCV run's arrival less the scalar one, over
the quantile (3), is OpenSTA's path sigma. Where a cell has no sigma tables
(dfrtp_2 at tt) the two agree, and the report says that no figure was made for
that output. ``zoma paths --mc`` (and ``zoma study --all``) runs the chain in
the mismatch twin, several copies a deck with a fixed seed a deck, N from the
replicate formula on a first batch of 50 (tolerance 0.25 ps at z = 2, 50 to 200
samples), and gives each output's sample sigma beside OpenSTA's.

Results
-------

``zoma study --all`` at commit 74c13ce (``reports/study.txt``, section "Timed
paths at tt"): every path passes, the worst at -1.01%, and the latch switched
on its gate edge in both cycles. The chain's kit Monte Carlo drew 200 samples
(N from the replicate formula, capped at 200) in 100 decks of 2 copies.

.. list-table:: Path delays and sigma at tt
   :header-rows: 1

   * - output
     - cell
     - edge
     - OpenSTA (ns)
     - ngspice (ns)
     - error (%)
     - POCV sigma (ps)
     - Monte Carlo sigma (ps)
   * - ``q1``
     - dfrtp_2
     - rise
     - 0.2280
     - 0.2303
     - -1.01
     - none
     - 8.044
   * - ``q1``
     - dfrtp_2
     - fall
     - 0.2584
     - 0.2601
     - -0.62
     - none
     - 6.641
   * - ``q2``
     - edfxtp_1
     - rise
     - 0.2076
     - 0.2070
     - +0.30
     - 4.726
     - 4.764
   * - ``q2``
     - edfxtp_1
     - fall
     - 0.2874
     - 0.2876
     - -0.07
     - 9.152
     - 8.722
   * - ``q3``
     - sdfxtp_1
     - rise
     - 0.2286
     - 0.2283
     - +0.17
     - 5.330
     - 5.820
   * - ``q3``
     - sdfxtp_1
     - fall
     - 0.1915
     - 0.1913
     - +0.11
     - 4.340
     - 4.437
   * - ``q4``
     - dlxtp_1
     - rise
     - 0.2443
     - 0.2435
     - +0.34
     - 5.792
     - 5.777
   * - ``q4``
     - dlxtp_1
     - fall
     - 0.1866
     - 0.1872
     - -0.32
     - 4.018
     - 3.952
   * - ``q5``
     - dfbbp_1
     - rise
     - 0.3446
     - 0.3453
     - -0.18
     - 9.388
     - 10.057
   * - ``q5``
     - dfbbp_1
     - fall
     - 0.2993
     - 0.3001
     - -0.27
     - 6.808
     - 6.563

dfrtp_2 has no sigma tables at tt (``study:sigma:sky130_fd_sc_hd__dfrtp_2``), so
OpenSTA gives ``q1`` no sigma. Where it does, its sigma lies within 0.916 to
1.049 of the Monte Carlo's; this is a figure, not a gate.

Tests
-----

``tests/cell/test_paths.py``: paths just inside and just past 10% on both
sides; the worst of two unequal errors in both orders; an unparsed, repeated or
garbled ``sta`` line, a missing arrival and a missing ``pocv`` line; a missing
Liberty file, with the name ``nokit`` for a corner that does not exist; a tool
that exits non-zero or is not on the path; a Yosys line other than the latch
note; a miswired stage and a netlist without the latch; the measured edges of
the data pattern; the latch rule in both orders; the real chain run, whose
latch switches at its gate edge in both cycles and whose deck includes the
characteriser's netlist copies; and OpenSTA's POCV sigma of ``q5`` (dfbbp_1 with
the port's load alone) against the Liberty file's late ``ocv_sigma_cell_rise``
and ``ocv_sigma_cell_fall`` interpolated by hand at 0.05 ns and 5 fF, within 1%
for each edge, the two edges apart by more than 5%.

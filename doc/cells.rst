Cell characterisation
=====================

ZOMA characterises each cell from the kit's own transistor netlist, copied from
``sky130_fd_sc_hd.spice`` into ``build/netlists/CELL.spice``, with the models of
``libs.tech/combined/sky130.lib.spice`` at the corner's section. That netlist
is the plain schematic one, with no wiring or junction capacitance, so the
delays are shorter than those of the laid-out cell, and dfrtp_2's written hold,
removal and CLK high pulse width fail on its laid-out cell. The files serve the
study and are not for timing a chip. signoff's medians against the kit's
tables, which come from the laid-out cells, stand under "Results at tt" below,
for the constraint tables and for the delay and slew tables. The decks
include that working copy, so a change to it shows up as a disagreement with
signoff, which simulates the kit's netlist. An existing working copy is used as
it stands, and ``--fresh-netlist`` copies it again.

One deck is written for each arc and toggling side state. It loads the model
library once and steps over every point of the slew by load grid with
``alterparam`` and ``reset`` inside ``.control``, one ``tran`` a point with a
2 ps step. A 10 ps step put the 20 to 80% time of a 14 ps output edge 13% high
(dfbbp_1, CLK to Q fall at 87.8 ps and 0.91 fF, 15.54 ps against 13.76 ps at
0.2 ps), which signoff's check between grid points found; 2 ps gives 13.80 ps.
A further deck measures every input capacitance in one transient. The decks of
all cells asked for run on one pool of ``--jobs`` workers, one ngspice thread
each, and the writer puts ``build/lib/CORNER/CELL.lib`` together from the
results.

Stimulus
--------

Inputs are straight ramps. The ramp of the measured edge lasts the table slew
times the ratio read from the header's ``normalized_driver_waveform``, which is
1/0.6 for the hd headers, so its 20 to 80% time equals the index slew. The
characteriser refuses a waveform that is not a straight ramp, one whose length
does not scale with slew, one that disagrees with the slew thresholds, and a
``slew_derate_from_library`` other than 1.

.. list-table:: Flip-flop arc deck
   :header-rows: 1

   * - time (ns)
     - event
   * - 0
     - inputs at the load vector: clock low, and data that makes ``next_state``
       the prior state whatever the cell held, with clear and preset released
   * - 0.5 to 1.5
     - clock pulse with 50 ps edges, which stores the prior state
   * - 2.0
     - side inputs move to the levels of the state
   * - 3.5 to 7.0
     - measured clock edge, 3.5 ns plus 3.5 ns times the point's load over the
       arc's largest load (deck parameter ``tedge``)
   * - edge plus ramp plus 1.5 to 6.0
     - end, 1.5 ns plus 4.5 ns times the same share after the ramp

The output settles after the loading clock edge as slowly as it switches at
that load. dfrtp_2 at 322 fF took 6 ns from the loading edge to come within
0.3% of VDD, and a small load settles in a fraction of that, so the measured
edge moves with the load and each transient ends its own time after its own
ramp. Every deck checks that the
output moved less than 1% of VDD in the nanosecond before the edge. The
sensitivity and Monte Carlo decks of the sigma use the same edge and check, with
a 10 ps step.

A latch deck opens the latch with the data at the prior state, closes it at
1.5 ns and then moves the side inputs. A combinational arc starts with the side
inputs at their levels and the related pin at its first level.

Only the side states in which the edge moves the output are simulated. They are
derived from each cell's ``next_state``, ``clear``, ``preset`` or latch group in
``zoma/cells.toml`` (``zoma.cell.cells.toggling_states``). A table entry is the
slowest of the states that give that output edge.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - figure
     - measurement
   * - delay
     - input at ``input_threshold_pct`` to output at ``output_threshold_pct`` of
       VDD (50% and 50% at tt), both after the measured edge starts
   * - transition
     - output between ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``
       (20% and 80%), in the direction of the output edge
   * - start and final level
     - the output at the measured edge must be within 10% of VDD of the prior rail,
       and at the end within 10% of VDD of the other rail
   * - settled
     - the output must move less than 1% of VDD in the 1 ns before the measured
       edge
   * - pin capacitance
     - charge into the pin over a rise and a fall (50 ps slew, 1.5 ns windows),
       divided by VDD, with the other inputs and the stored state chosen so that
       no output moves; ``capacitance`` is the mean of the two

A missing measurement, an error line, a NaN or a level outside its band stops
the run with the path of its run folder. Nothing is defaulted.

Index
-----

Each arc takes the slew and load axes of its delay tables from the shipped
Liberty file of the corner (``zoma.kit.arc_index``), and only the axes are read.
The load axis ends at the output's ``max_capacitance``, which follows the drive
strength, so every cell has its own. Both axes are geometric with 7 points, and
the slew axis is 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743 and
1.5 ns for every arc at tt.

.. list-table:: Load axes at tt (``total_output_net_capacitance``, pF)
   :header-rows: 1

   * - cell
     - output
     - index_2
   * - dfrtp_2
     - Q
     - 0.0005, 0.00146953, 0.00431906, 0.012694, 0.0373085, 0.109652, 0.322276
   * - sdfxtp_1
     - Q
     - 0.0005, 0.00131168, 0.00344101, 0.00902701, 0.0236811, 0.0621241, 0.162974
   * - edfxtp_1
     - Q
     - 0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214
   * - dlxtp_1
     - Q
     - 0.0005, 0.00130797, 0.00342157, 0.00895062, 0.0234143, 0.0612504, 0.160227
   * - dfbbp_1
     - Q
     - 0.0005, 0.00131895, 0.00347924, 0.00917788, 0.0242103, 0.0638642, 0.168467
   * - dfbbp_1
     - Q_N
     - 0.0005, 0.0012991, 0.00337533, 0.00876979, 0.0227857, 0.0592019, 0.153819

Each output pin has its own ``lu_table_template`` (``delay_Q_7x7``,
``delay_Q_N_7x7``), and two arcs of one output must share their axes. signoff's
check between grid points passes on these axes at tt, so no points were added.

Cells and arcs
--------------

.. list-table:: Arcs and the side states simulated
   :header-rows: 1

   * - cell
     - arc
     - timing_type, timing_sense
     - output rises
     - output falls
   * - dfrtp_2
     - CLK to Q
     - ``rising_edge``, ``non_unate``
     - D = 1, RESET_B = 1
     - D = 0, RESET_B = 1
   * - sdfxtp_1
     - CLK to Q
     - ``rising_edge``, ``non_unate``
     - SCE = 0 with D = 1 (SCD either level), or SCE = 1 with SCD = 1 (D either
       level)
     - SCE = 0 with D = 0, or SCE = 1 with SCD = 0
   * - edfxtp_1
     - CLK to Q
     - ``rising_edge``, ``non_unate``
     - D = 1, DE = 1
     - D = 0, DE = 1
   * - dlxtp_1
     - GATE to Q
     - ``rising_edge``, ``non_unate``
     - D = 1
     - D = 0
   * - dlxtp_1
     - D to Q
     - ``combinational``, ``positive_unate``
     - GATE = 1, D rising
     - GATE = 1, D falling
   * - dfbbp_1
     - CLK to Q
     - ``rising_edge``, ``non_unate``
     - D = 1, SET_B = 1, RESET_B = 1
     - D = 0, SET_B = 1, RESET_B = 1
   * - dfbbp_1
     - CLK to Q_N
     - ``rising_edge``, ``non_unate``
     - D = 0, SET_B = 1, RESET_B = 1
     - D = 1, SET_B = 1, RESET_B = 1

In every clocked state the stored value before the edge is the opposite of the
one the edge stores. sdfxtp_1 has four states for each output edge, and its
table entry is the slowest of them. The states in which the edge leaves the
output alone (DE = 0, SCE = 1 with SCD equal to Q, GATE low on the D arc, SET_B or
RESET_B low, D equal to Q) are never simulated (``tests/cell/test_nldm.py``). The
``when`` of each arc is left empty, because every entry is the slowest state
that the arc allows.

The constraint arcs and the asynchronous arcs are built for dfrtp_2 at tt
(next section). Those of the other four cells are not characterised yet, and
each stands in ``signoff/pending`` as ``study:arcs:CELL``; dfrtp_2's arcs at ff
stand as ``study:arcs_corner:ff``.

Constraint and asynchronous arcs
--------------------------------

dfrtp_2's file at tt holds every arc that the kit's shipped file holds for it.
``zoma/cells.toml`` lists them: the clear arc among the ``arcs`` and the checks
under ``constraints``, each a constrained pin, its related pin and a Liberty
timing type (``zoma.cell.constraints``, decks ``zoma/decks/cell_constraint.sp``).

.. list-table:: Arcs of dfrtp_2 at tt
   :header-rows: 1

   * - pin
     - related pin
     - timing type
     - tables
     - index
     - starting states
   * - Q
     - RESET_B
     - ``clear``, ``positive_unate``
     - ``cell_fall``, ``fall_transition``
     - the shipped 7 by 7 slew by load index
     - CLK = 0 with D = 0 and D = 1, Q = 1
   * - D
     - CLK
     - ``setup_rising``
     - ``rise_constraint``, ``fall_constraint``
     - 3 by 3, related by constrained pin transition, 10 ps, 0.5 and 1.5 ns
     - one a table
   * - D
     - CLK
     - ``hold_rising``
     - ``rise_constraint``, ``fall_constraint``
     - as setup
     - two a table
   * - RESET_B
     - CLK
     - ``recovery_rising``
     - ``rise_constraint``
     - as setup
     - one
   * - RESET_B
     - CLK
     - ``removal_rising``
     - ``rise_constraint``
     - as setup
     - one
   * - CLK
     - CLK
     - ``min_pulse_width`` (``related_output_pin`` Q)
     - ``rise_constraint`` (high pulse), ``fall_constraint`` (low pulse)
     - 3 points of CLK's own transition
     - two a table
   * - RESET_B
     - RESET_B
     - ``min_pulse_width`` (``related_output_pin`` Q)
     - ``fall_constraint`` (low pulse)
     - 3 points of RESET_B's transition
     - four

The clear arc is a delay arc on the clock-to-Q method and index, measured from
RESET_B's 50% crossing with the clock held low, and signoff judges it like any
delay arc. Its timing type follows the level the output goes to: an arc typed
``preset`` whose states drive the output low fails in ``cells.toml``'s reader.
A test loads each committed file in OpenSTA and checks with ``report_edges``
that every asynchronous arc has the edge pair of its states in ``cells.toml``:
RESET_B to Q is ``v -> v``, and the same file with the arc typed ``preset``
reports no falling pair (``tests/cell/test_liberty.py``). The clear arc has no
sigma tables (``study:sigma_arc:sky130_fd_sc_hd__dfrtp_2:RESET_B``).

Starting states
~~~~~~~~~~~~~~~

Each table is run from every starting state in which the cell's functions give
the old and the new level of the constrained pin different stored values at
the clock edge (``constraints.settings``), and the written value is the
largest over those states, point by point:

.. list-table:: Verdicts
   :header-rows: 1

   * - check
     - starting value
     - a point passes when the output
   * - setup, recovery
     - the old input's
     - settles at the new input's value, with a clock-to-Q delay at most 10%
       above that at a long offset
   * - hold, removal
     - the old input's
     - settles at the old input's value and never strays more than 10% of VDD
       from it
   * - hold, removal
     - the new input's
     - settles at the old input's value, with a clock-to-Q delay at most 10%
       above that at a long offset
   * - pulse width
     - the other one
     - switches and settles at the value the pulse stores or forces

Where the new input leaves the stored value as it is in every state, the table
has no state and the plan fails with the pin's name; edfxtp_1's setup of DE
falling is such a table, and its row says so. A pin with no state at all is an
error that names it (``tests/cell/test_constraints.py``, on the four
flip-flops of ``tests/cases/constraint_cells.toml``). Where the starting levels
force the stored value (RESET_B low in recovery and removal) they stand from
the operating point on; otherwise a clock pulse at 0.5 ns stores the value and
the inputs move to their starting levels at 2 ns, as in the arc decks.

Two rules go beyond *ZOMA architecture* ("Constraint and asynchronous arcs"),
which takes one starting state, the one whose stored value differs from the new
input's. On that rule signoff's ``arcs`` check failed five of dfrtp_2's items
at tt (``signoff run signoff/zoma.toml --only liberty,arcs`` on the file of the
first version of the decks, uncommitted code on commit 1260197):
it still found the cell failing at 5% above the written value in a state the
rule leaves out. Hold of D at 10 ps and 0.5 ns: -108.8 ps rising and -278.4 ps
falling written, failing at -102.3 and -264.5 ps from the new input's value;
the CLK high pulse at 10 ps: 56.4 ps written, failing at 62.9 ps with Q
rising; the RESET_B pulse: 162.6 ps written, failing at 170.7 ps with CLK
high. Hold and removal are therefore also run from the new input's value, the
pulses from every side state, and the largest value is written; these items
then pass. The fifth was removal at 10 ps and 0.5 ns: 275.7 ps written after a
clock load, failing at 289.5 ps from RESET_B held low since the operating
point. With the same input levels the two histories differ (in the operating
point's history removal needs 326.7 ps), so a state whose levels force the
stored value now starts from the operating point, as signoff's does.

Bracket and bisection
~~~~~~~~~~~~~~~~~~~~~

The offset is the time from the related pin's 50% crossing to the constrained
pin's, positive when the constrained edge comes first for setup and recovery
and when it comes after for hold and removal, so a larger offset is always the
safer one; for a pulse it is the width between the two 50% crossings. The
bracket starts at plus and minus (1 ns plus the full ramp of the slower input)
and is doubled, at most four times, until its ends give different verdicts.
Ends that still agree are an error naming the arc and point, and a pass below a
fail is an error too. The bracket is then halved until it is under 0.5 ps wide,
and the written value is its passing end. A pulse width's bracket starts at one
full ramp of its pin, the shortest pulse that reaches both rails; a pulse that
passes there is written as that ramp (0.833 ns and 2.5 ns at 0.5 and 1.5 ns on
dfrtp_2, as in the kit's file). A capture's reference delay is taken at twice
the bracket's half width, again after each doubling.

All points of a table share one deck: the search runs in ngspice's control
language, keeps its state in the ``const`` plot between transients and prints
each point's bracket, verdicts, doublings, transient count and reference once.
The measurements of each transient are redirected to ``/dev/null`` so that the
log holds one value a name. The output carries the smallest load of the
clock-to-Q index (0.5 fF). The step is 10 ps: over the 63 points of the first
version's nine tables the values moved by at most 2.2 ps from a 2 ps step, at
305 CPU-s against 1,036 (trial decks, not committed).

Second simulation
~~~~~~~~~~~~~~~~~

At one point of each table, the smallest related transition with the largest
constrained one (so that a table written with its axes exchanged fails where
the two differ), the value is read back from the written file and the deck of
the state that set it is run again at that value plus and minus 1 ps. The
verdicts must be pass and then fail, which also fails a rise table written
under the fall name where the two differ by more than 1 ps. A pulse written at
one full ramp cannot be run 1 ps shorter, so its table's rerun point must lie
above the ramp, and does (10 ps). ``zoma cells`` exits 1 on a miss. The
synthetic cases of ``tests/cell/test_constraints.py`` run the deck's own
verdict and search on behavioural outputs: a capture 1 ps inside and past the
10% push-out, a disturbance of 9.9% and 10.1% of VDD, for both edges of D and
for RESET_B, unequal rise and fall setups in both orders, and a bracket whose
ends agree.

Results at tt
~~~~~~~~~~~~~

From ``zoma cells --nominal --cell sky130_fd_sc_hd__dfrtp_2 --corner tt`` at
commit 6b594f5 (``lib/tt/sky130_fd_sc_hd__dfrtp_2.lib``), ps, at a related
transition of 10 ps:

.. list-table:: dfrtp_2 constraints at tt, related transition 10 ps
   :header-rows: 1

   * - check
     - table
     - constrained 10 ps
     - 0.5 ns
     - 1.5 ns
     - rerun at 1.5 ns
   * - setup of D
     - rise
     - 40.7
     - 127.1
     - 156.8
     - pass at +1 ps, fail at -1 ps
   * - setup of D
     - fall
     - 82.9
     - 289.1
     - 552.9
     - pass, fail
   * - hold of D
     - rise
     - -21.8
     - -93.1
     - -98.3
     - pass, fail
   * - hold of D
     - fall
     - -36.2
     - -223.8
     - -438.8
     - pass, fail
   * - recovery of RESET_B
     - rise
     - -96.3
     - 75.2
     - 487.9
     - pass, fail
   * - removal of RESET_B
     - rise
     - 171.3
     - 326.7
     - 580.2
     - pass, fail

The pulse widths at a transition of 10 ps are 85.7 ps (CLK high), 117.4 ps
(CLK low) and 186.4 ps (RESET_B low), each rerun pass then fail, and one full
ramp at 0.5 and 1.5 ns. The whole tables are in ``reports/study.txt``
("Constraint arcs"). In CI at 6b594f5 and at 3367d14, whose decks are the same, signoff's
``arcs`` check passed every constraint item of dfrtp_2 at tt (at one grid point
each, the cell works a little past the written value and is disturbed short of
it: setup of D rising at 10 ps and 0.5 ns, 127.1 ps written, works at 133.6 ps
and is disturbed at 85.45 ps)
and the clear arc's four items (RESET_B to Q fall delay and slew, on and between
grid points). Its ``reference`` check puts the constraint tables 33.7% from the
kit's at the median (``kit_median_error_tt_constraints_pct``, a figure it does
not judge), and the delay and slew tables of tt, now with the clear arc,
21.4% (``kit_median_error_tt_plain_pct``, bound 25%). ``zoma signoff-report``
draws the constraint points as own minus kit in ps, since the kit's hold values
cross zero.

Pins
----

Each file holds the cell's area (from the kit's LEF), its four power pins
(VPWR ``primary_power``, VPB ``nwell``, VGND ``primary_ground``, VNB ``pwell``),
the ``ff`` or ``latch`` group of ``zoma/cells.toml``, every input's rise and
fall capacitance and each output's ``function`` and ``max_capacitance`` (the
last point of its load axis).

.. list-table:: Inputs at tt, rise and fall capacitance in fF (``lib/tt``)
   :header-rows: 1

   * - cell
     - area (um2)
     - storage
     - inputs
   * - dfrtp_2
     - 26.2752
     - ``ff``, ``clear : "!RESET_B"``
     - CLK 1.309 and 1.327, D 1.094 and 1.079, RESET_B 1.867 and 1.854
   * - sdfxtp_1
     - 26.2752
     - ``ff``, ``next_state : "(D&!SCE) | (SCD&SCE)"``
     - CLK 1.309 and 1.327, D 1.320 and 1.320, SCD 1.161 and 1.130, SCE 2.223
       and 2.283
   * - edfxtp_1
     - 30.0288
     - ``ff``, ``next_state : "(D&DE) | (IQ&!DE)"``
     - CLK 1.309 and 1.327, D 0.880 and 0.923, DE 2.483 and 2.467
   * - dlxtp_1
     - 15.0144
     - ``latch``, ``enable : "GATE"``, ``data_in : "D"``
     - D 1.324 and 1.318, GATE 1.309 and 1.331
   * - dfbbp_1
     - 32.5312
     - ``ff``, ``clear : "!RESET_B"``, ``preset : "!SET_B"``, both low gives
       Q high and Q_N low
     - CLK 1.309 and 1.327, D 1.094 and 1.079, RESET_B 1.320 and 1.319, SET_B
       1.993 and 1.994

The four flip-flops share one clock input stage, so their CLK capacitances are
equal. dfrtp_2's capacitances lie within 11% of the intrinsic gate capacitance
of the transistors on each pin (Cox W L from the models' ``toxe``), which
``tests/cell/test_capacitance_hand.py`` checks against a band of 0.7 to 1.4.

Each input is measured in one state that moves no output, the first with clear
and preset released, the stored value 0 and the other inputs low, in that
order of preference (``nldm._quiet_state``). edfxtp_1's D is therefore measured
with DE low and sdfxtp_1's SCD with SCE low, where neither pin is selected.
Both load more when selected, and the files do not hold that.

Corners
-------

The corners are the ``[[corner]]`` rows of the locked limits,
``signoff/zoma.limits.toml`` (``zoma.cell.corners``): tt at 1.80 V and 25 C, ss
at 1.60 V and 100 C, and ff at 1.95 V and -40 C. Each takes the kit section of
its process and the header of the shipped hd file of the same name, whose
operating conditions must name the row's supply and temperature, and each arc
takes its index from that file. The written tables must lie on the corner's own
index, and an index that ends past the output's ``max_capacitance`` fails
(``nldm.check_index``), as sdfxtp_1 on dfrtp_2's index at tt would (322 fF
against 163 fF). The kit's own ss file runs its index past ``max_capacitance``
(dfrtp_2 to 686 fF against 203 fF, the _1 cells to 336 to 362 fF against 99 to
107 fF), so at ss the index must be the cell's own, and the written
``max_capacitance`` is the kit's limit where its index runs past it. In the
flow the fresh tables take their axes from the same shipped file, so the check
there guards only a change of how the index is chosen; the unit tests also read
every committed file under ``lib/`` back and check it against its corner's
shipped index (``nldm.check_file_index``), which fails, for instance, on the tt
file of dfrtp_2 checked as ff. The tt
method is otherwise unchanged, except that each transient's window is three times
as long at ss (``WINDOW_SCALE``), because the largest ss load switches in up to
4.9 ns: dfrtp_2's rise transition at 5 ns and 686 fF failed its measurement in the
tt window.

.. list-table:: Corners (``zoma cells --nominal --corner CORNER`` on the five cells)
   :header-rows: 1

   * - corner
     - slew axis (ns)
     - last load (pF)
     - kit median (signoff)
     - written library
   * - tt
     - 0.01 to 1.5
     - 0.153819 to 0.322276
     - 22.46%
     - ``lib/tt/``
   * - ss
     - 0.01 to 5.0
     - 0.335703 to 0.685892
     - 35.15% (edfxtp_1 furthest, 38%)
     - left out (``zoma:liberty:ss/present``)
   * - ff
     - 0.01 to 1.5
     - 0.201426 to 0.42573
     - 20.58%
     - ``lib/ff/``

The kit medians are signoff's ``kit_median_error_CORNER_plain_pct`` from
``signoff run signoff/zoma.toml`` on the files of ``zoma cells --nominal`` at ss
and ff on the working tree that became commit a8dc1e8, with ss still listed in the
configuration for that run. ``arcs`` passed all 216 items at the three corners
(within 5% or 2 ps of ngspice, on and between grid points) and ``logic`` all 18.
The ss median misses its 25% bound, so the ss corner is dropped from the
configuration and from ``lib/``, and stands in ``signoff/pending`` with that
figure. As at tt, the kit's tables come from extracted layouts, whose wiring
weighs more at 1.6 V, while the netlists here are the plain ones; the next
release's extracted netlists are the way back for ss.

Results at tt
-------------

The figures below come from ``signoff run signoff/zoma.toml --only
liberty,logic,arcs,reference,rebuilt -v`` at commit e7948a0, on the five files
of ``zoma study --all`` at commit 51302a5 (``build/signoff/zoma/report.json`` and
``models/reference.tt.csv`` of that run). The CI run at commit 37bd90d gave the
same items and median. ``liberty``, ``logic``, ``arcs``,
``reference`` and ``rebuilt`` pass. ``liberty`` stays open only on the ss and ff
rows of ``signoff/pending``, and notes the constraint and asynchronous arcs that
the files leave out.

.. list-table:: signoff ``arcs`` by cell, the item furthest from ngspice
   :header-rows: 1

   * - cell
     - items
     - furthest item
     - table (ps)
     - ngspice (ps)
     - error
   * - dfrtp_2
     - 8
     - slew CLK-Q fall, between points (38.09 ps, 8.507 fF)
     - 45.98
     - 46.59
     - -1.3%
   * - sdfxtp_1
     - 8
     - slew CLK-Q rise (23.05 ps, 62.12 fF)
     - 658.2
     - 662.1 (slowest of its states)
     - -0.6%
   * - edfxtp_1
     - 8
     - delay CLK-Q fall, between points (1075 ps, 2.41 fF)
     - 340.6
     - 346.5
     - -1.7%
   * - dlxtp_1
     - 16
     - delay D-Q fall, between points (466.5 ps, 0.904 fF)
     - 280.7
     - 284.2
     - -1.2%
   * - dfbbp_1
     - 16
     - delay CLK-Q_N fall, between points (1075 ps, 6.073 fF)
     - 379.7
     - 386.8
     - -1.8%

Every one of the 56 delay and slew items lies within 2% of ngspice, against a
bound of 5% or 2 ps, on the grid and between grid points. ``logic`` agrees over
54 steps for dfrtp_2, 162 for sdfxtp_1, 66 for edfxtp_1, 18 for dlxtp_1 and 85
for each output of dfbbp_1.

The median error of the 1,372 delay and slew entries of the five cells against
the kit's tt tables is 22.46% (``kit_median_error_tt_plain_pct``, bound 25%).
By cell it is 19.3% (dfrtp_2), 25.3% (sdfxtp_1), 23.1% (edfxtp_1), 19.0%
(dlxtp_1) and 24.7% (dfbbp_1), and every cell is faster than the kit at its
median. The kit's tables come from extracted layouts, so the plain netlist is
faster, most of all at small loads: dfbbp_1's cell_fall at 10 ps and 0.5 fF is
263.6 ps here against 404.0 ps in the kit. The bound applies to the five cells
together, and sdfxtp_1 alone lies 0.3% past it.

The netlist fault doubles the length of one transistor in the working netlist
and rebuilds the nominal delay, transition and capacitance tables
(``zoma cells --nominal --no-constraints``): with the constraint decks its
build took 494 s of signoff's faults check on 2 cores (CI at 6b594f5),
which put CI over its 30 minutes, and the fault is caught on the delay tables. The transistor is chosen by a scan
(``tests/faults/scan_lengths.py``, report ``reports/netlist_fault_scan.txt``),
which doubles each transistor of dfrtp_2 in turn and keeps the one whose least
change over the 7 by 7 grid, in its most affected table, is the largest, as a
multiple of the arc bound (5% or 2 ps). The four special_nfet_01v8 transistors
are left out, because 0.30 um lies in no model bin.

.. list-table:: Scan, least change over the grid in the most affected table (run at commit 9586cd9)
   :header-rows: 1

   * - transistor
     - role
     - table
     - least change (bounds)
   * - X23
     - pfet_01v8_hvt 0.42/0.15, pulls up the node that drives the Q stage
     - cell_fall
     - 2.46
   * - X15, X21
     - pfet_01v8_hvt 1.0/0.15, the Q pull-ups
     - rise_transition
     - 1.29
   * - X22
     - pfet_01v8_hvt 0.64/0.15
     - cell_fall
     - 0.98
   * - X1, X6
     - nfet_01v8 0.65/0.15, the Q pull-downs
     - fall_transition
     - 0.68

The fault is ``x23_length_doubled``. In the CI run at commit 37bd90d signoff
caught it at ``delay/CLK-Q/fall``, 303.7 ps in the table against 224.1 ps in
ngspice at 10 ps and 1.47 fF, which is +35.5% against an allowed 11.2 ps, 7.1
times the bound. The earlier fault on X1 was caught there by 0.2 ps. The scan
above ran on the tables of the 10 ps step and the fixed 8 ns edge, and was not
run again.

Sigma
-----

The sigma of each clocked arc is propagated from the mismatch of each
transistor and checked against the kit's own Monte Carlo before any sigma table
is written. ``zoma sigma`` runs this check for a cell at three points of each
output edge of each clocked arc. When a source passes at all of them, the same
design is run at every point of each arc's delay index and the cell's Liberty
file gains its ``ocv_sigma`` tables, which are then read back from the file and
judged again at the check points.

.. list-table:: Clocked arcs of the sigma check, and the last load of each arc's index at tt
   :header-rows: 1

   * - cell
     - arc
     - last load (fF)
   * - dfrtp_2
     - CLK to Q
     - 322.276
   * - sdfxtp_1
     - CLK to Q
     - 162.974
   * - edfxtp_1
     - CLK to Q
     - 171.214
   * - dlxtp_1
     - GATE to Q
     - 160.227
   * - dfbbp_1
     - CLK to Q
     - 168.467
   * - dfbbp_1
     - CLK to Q_N
     - 153.819

Each arc keeps its own index, so dfbbp_1's Q and Q_N have check points and a
grid of their own (``zoma.cell.checkpoints.sigma_indexes``). dlxtp_1's D to Q is a
combinational arc and gets no sigma tables; it stands in ``signoff/pending``.

Each transistor's threshold is stepped through the BSIM4 instance parameter
``delvto`` with ``alter @m.xdut.XN.mMODEL[delvto]``, from its nominal value,
which the deck reads first because a corner may set it. The steps are plus and
minus the measured sigma(VT) at the transistor's own size (peak gm, VSB 0, from
``reports/mismatch_geometries.csv``), laid out as a two-level orthogonal design:
the columns after the first of a normalised Hadamard matrix whose order is the
smallest above the transistor count (``zoma/cell/orthogonal.py``, Sylvester doubling
and Paley's two constructions). dfrtp_2 has 30 transistors, so a point costs 32
transients. The main effect of each column divided by its step gives the
sensitivity of delay and transition per volt of ``delvto``. Every source gives
the sigma of an extracted VT, which moves by g = dVT/d(delvto) of a ``delvto``
step, so each source's sigma_i becomes the ``delvto`` sigma sigma_i/g_i, with g_i
the extraction gain of the same extractor at the transistor's size
(``reports/vt_gain.csv``, doc/vt.rst), and only reweights the sensitivities:

    sigma^2 = sum over i of (S_i sigma_i / g_i)^2

The design steps stay plus and minus the measured sigma(VT), so the design decks
are those of the propagation before the gain. pfet_01v8_hvt at L 0.15 um has g
from 0.824 to 0.856 with the peak-gm extractor and nfet_01v8 at the cells' sizes
0.987 to 0.991, so without the gain every output pull-up was propagated about
15% low.

.. list-table:: Sources of the per-transistor sigma(VT)
   :header-rows: 1

   * - source
     - value
   * - winning fit
     - Pelgrom or the best three-term subset, whichever has the lower AIC at VSB 0
       with the peak-gm extractor (``reports/mismatch.csv``), at the drawn W and L
       (Pelgrom) or at Le = L - dL and We = W - dW (three-term), dL and dW fitted
       again from the Le/We column of ``reports/vt_table.csv``
   * - other fit
     - the other of the two
   * - measured sizes
     - the measured sigma at the transistor's own W and L
       (``reports/mismatch_geometries.csv``); a size with no row stops the run and
       names the transistor

special_nfet_01v8 has no fit, so its measured sigma at 0.36 by 0.15 um stands
in every source. Its kit mismatch varies vth0, voff and toxe rather than
``delvto``, so its ``delvto`` step sigma/g stands for a threshold shift of the
same size, with g measured the same way (0.985 with peak gm). The report gives
the share of the propagated variance that it carries at each check point.

.. list-table:: Check points of each output edge
   :header-rows: 1

   * - point
     - slew
     - load
   * - ci
     - smallest (10 ps)
     - largest (322 fF)
   * - middle
     - fourth (122.5 ps)
     - fourth (12.69 fF)
   * - far
     - largest (1.5 ns)
     - smallest (0.5 fF)

Every check point has one design deck. The deck runs the nominal transient with
the edge and end of the table deck at that point first, and each further
transient ends at the nominal run's last
output crossing (the far slew threshold) plus a quarter of its time after the
clock edge and 0.2 ns. At the ci point the same deck then moves one transistor
at a time by plus and minus its step, and the sum over these central differences
must agree with the orthogonal design within 5% for delay and transition and for
each source. An edge with several toggling side states is checked in the slowest of
them at each point, found from nominal runs at the check points.

The kit's Monte Carlo runs the cell in the mismatch twin of the corner
(``tt_mm``), at most 10 copies a deck, each copy with its own load and its own
draw, on the same stimulus as the nominal tables. The three points share a deck
through ``alterparam`` and ``reset``, which keep each copy's draw: every copy
prints each transistor's ``delvto`` after every point, and the runner stops on a
value printed twice with two values. A first batch of 50 samples sizes N by the
replicate formula with tol = 0.25 ps on the mean delay at each point, the
largest of the three, clamped to 50 to 200. Seeds are fixed and derived from the
study seed (130), the cell, corner, arc, edge and deck.

With (1 - a, 1 + b) the 95% chi-square interval of the true sigma over the
sample sigma at N - 1 degrees of freedom, a propagated sigma passes when it lies
within sigma_MC (1 - 0.10 - a) to sigma_MC (1 + 0.10 + b), which is 0.811 to
1.209 at N = 200. The same band applies to the transition sigma at the check
points, measured in the same transients. Elsewhere the transition sigma is not
checked, and at the smallest slew and load of the index (10 ps, 0.5 fF) the
written transition sigma of every cell that carries sigma tables fails the
band, above the Monte Carlo. The source of a cell's sigma is the first of the
winning fit and the measured sizes that passes at every point, edge and
quantity. The report also regresses the sample delays on each sample's
``delvto``, so that a miss can be traced to a transistor.

Sigma tables
~~~~~~~~~~~~

The full grid runs the orthogonal design at all 49 points of both edges, one
deck a slew row of 7 points. Each point starts with ``alterparam`` and
``reset``, and the deck reads every ``delvto`` again after the reset, so the
runner stops if a reset leaves a different value. The grid decks do not reuse
the check decks, so the value written at a check point comes from a second run
of that point. Each entry takes the slowest toggling state at its point, and
the sigma is propagated from the chosen source.

.. list-table:: Sigma groups in each timing group
   :header-rows: 1

   * - group
     - value
   * - ``ocv_sigma_cell_rise``
     - propagated delay sigma of the rising output
   * - ``ocv_sigma_cell_fall``
     - propagated delay sigma of the falling output
   * - ``ocv_sigma_rise_transition``
     - propagated 20 to 80% transition sigma of the rising output, checked
       against the Monte Carlo at the check points only
   * - ``ocv_sigma_fall_transition``
     - propagated 80 to 20% transition sigma of the falling output, checked
       against the Monte Carlo at the check points only

Each group is written twice, with ``sigma_type`` early and late, holding the
same value, because a propagated sigma is symmetric. They follow the nominal
tables in the timing group, use the nominal tables' ``lu_table_template``
(input_net_transition by total_output_net_capacitance) with its index, and
stand after one comment that names the source, for example
``/* sigma source: measured; propagated from delvto sensitivities (32-run
orthogonal design) with the kit's Monte Carlo sigma(VT) measured at each
transistor's own W and L (peak gm, VSB 0), each over the extraction gain
dVT/d(delvto) at the transistor's size */``. With
``sta::set_pocv_mode normal``, OpenSTA 3.1 reports each group as the delay or
slew sigma, early and late, of its own output edge (``report_dcalc``, in
``tests/cell/test_liberty.py``).

The gate reads the written file back (``zoma/cell/liberty.py``, ``read_sigma``) by
slew, load, edge and sigma type at every check point, and applies the Monte
Carlo band to delay and transition there. A table written with its axes
exchanged therefore fails, because it puts about 70 ps of far-point delay sigma
where the ci point's Monte Carlo gives 22 ps. On dfrtp_2's check, exchanged
edges fail at the ci point, where the fall values give 0.809 of the rise delay
sigma and 0.741 of the rise transition sigma, and the rise values 1.246 of the
fall transition sigma. At the middle and far points each edge's sigma gives 0.83
to 1.14 of the other edge's Monte Carlo, inside the band, so an exchange passes
there (measured sizes with the gain, ``reports/cell_sigma.csv`` of zoma study
--all at commit 3055fec). A missing or
repeated group, a ``sigma_type`` other than early or late, a template whose
variables are exchanged, a value off the grid, a garbled value or a file
in other units than ns and pF stops the run. When any value read back misses,
the file is written again without sigma tables and the run fails.

.. list-table:: Outputs of ``zoma sigma``
   :header-rows: 1

   * - output
     - contents
   * - ``reports/cell_sigma.csv``
     - propagated and Monte Carlo sigma, N, ratio, band and verdict by cell, arc,
       edge, point, quantity and source, the ratio without the extraction gain,
       and the chosen source; written by ``zoma sigma --all`` alone
   * - ``build/lib/CORNER/CELL.lib``
     - the cell's Liberty file, written again with its ``ocv_sigma`` tables
       when a source passed, or without them when none did or a value read back
       missed
   * - ``build/report/sigma.txt``
     - the cell sigma section of ``reports/study.txt``: one table of every cell's
       ratios, chosen source and largest regression terms, then by cell the winning fits, per-transistor
       sigmas, gains and steps, the check with and without the gain, the same ratios with the fits, sigmas
       and gains of the other two extractors, the values read back from the written file, the central
       differences, the regression and the share of the transistors without fits

In CI, ``zoma gain --sample`` first runs pfet_01v8_hvt's gain deck against
``reports/vt_gain.csv`` and the step check (doc/vt.rst). ``zoma sigma --sample``
then runs the ci point of both edges with the study's
N read from ``reports/cell_sigma.csv``. It fails when the chosen source misses
there, when a row differs from the committed one at its printed digits, when the
central differences disagree by more than 5%, and when the winning fit passes at
the ci point and at every other point of the study's rows while
``study:sigma:CELL`` stands in ``signoff/pending``, or misses at one of them
with no such row. The points that the sample does not run are judged by the
committed verdicts, so a fit that passes at the ci point but missed at the
middle or far point in the study keeps its row. The sample's Monte Carlo decks hold the ci point alone, but
their netlist and seeds are those of the study, so the draws are the same. Where
the study chose a source, it then runs the full grid with it, writes
``build/lib/tt/sky130_fd_sc_hd__dfrtp_2.lib`` and reads the sigma back at the ci
point from that file and from the committed one in ``lib/tt/``, each against
the same band. signoff's ``rebuilt`` check compares the fresh file, sigma tables
included, with the committed one. The study at commit 3055fec chose no source
for dfrtp_2 (below), so the sample writes no grid and its file, like the
committed one, carries no sigma tables; the winning fit's ratios at the ci point
are then printed and judged by the pending-row rule.

Every committed file under ``lib/`` is then recomputed at its CI point, the
smallest slew and the largest load of its own index. The sensitivities come
from a fresh run at that point (the sample's check deck for dfrtp_2, a design
deck of the point for any other cell), the source is the one that
``reports/cell_sigma.csv`` chose and the file's comment names, and every arc,
edge, quantity and sigma type must agree with the file within 1%. A file
without sigma tables of a cell that ``reports/cell_sigma.csv`` holds gets a
design deck at the CI point of each arc instead (``cli._committed_ratios``):
the winning fit propagated from it must agree within 1% with the table's
winning-fit row at that point, and its ratio to the table's Monte Carlo sigma,
in the band of the table's N, applies the pending-row rule above, with the
table's verdicts at the other points. The Monte
Carlo itself is not run again there; for dfrtp_2 the sample reruns it, and for
the other cells it stands as the study made it. A cell that the table does not
hold has no sigma study yet. Its file must then carry no sigma tables and its
row ``study:sigma:CELL`` must stand in ``signoff/pending``; nothing is
simulated for it.

.. list-table:: dfrtp_2 at tt, propagated over Monte Carlo sigma with the extraction gain, and the measured sizes without it, N = 200 (``reports/study.txt`` and ``reports/cell_sigma.csv``, zoma study --all at commit 3055fec)
   :header-rows: 1

   * - edge
     - point
     - quantity
     - MC sigma (ps)
     - winning fit
     - other fit
     - measured sizes
     - measured sizes, no gain
   * - rise
     - ci
     - delay
     - 22.055
     - 0.920
     - 0.974
     - 0.959
     - 0.838
   * - rise
     - ci
     - transition
     - 27.438
     - 0.955
     - 1.017
     - 0.960
     - 0.821
   * - rise
     - middle
     - delay
     - 10.096
     - 0.665
     - 0.644
     - 0.993
     - 0.978
   * - rise
     - middle
     - transition
     - 1.237
     - 0.861
     - 0.904
     - 0.943
     - 0.844
   * - rise
     - far
     - delay
     - 70.700
     - 0.642
     - 0.615
     - 0.987
     - 0.978
   * - rise
     - far
     - transition
     - 0.681
     - 0.963
     - 0.980
     - 1.219
     - 1.154
   * - fall
     - ci
     - delay
     - 18.042
     - 0.869
     - 0.881
     - 0.989
     - 0.963
   * - fall
     - ci
     - transition
     - 21.142
     - 0.833
     - 0.838
     - 0.961
     - 0.948
   * - fall
     - middle
     - delay
     - 9.154
     - 0.768
     - 0.782
     - 0.969
     - 0.918
   * - fall
     - middle
     - transition
     - 1.022
     - 0.964
     - 1.017
     - 1.008
     - 0.898
   * - fall
     - far
     - delay
     - 73.940
     - 0.602
     - 0.577
     - 0.922
     - 0.913
   * - fall
     - far
     - transition
     - 0.734
     - 0.945
     - 1.008
     - 0.969
     - 0.832

With the extraction gain the measured sizes of dfrtp_2 pass at 11 of the 12
figures, from 0.922 to 1.008, and miss on the rise transition at the far point,
1.219 of a Monte Carlo sigma of 0.681 ps, so dfrtp_2 gets no sigma tables and
stands in ``signoff/pending``. At the ci point the output pull-ups X15 and X21
(pfet_01v8_hvt 1 by 0.15 um, g 0.856) carry the rise variance, and the
measured-size delay ratio there goes from 0.838 without the gain to 0.959 with
it. The winning fit (three-term C1 for nfet_01v8 and pfet_01v8_hvt) still
misses on the delay at the middle and far points of both edges, where the
nfet_01v8 at 0.42 by 0.15 um carries the variance (X12, X19 and X24) and the fit
gives 34.49 mV against 53.13 mV measured.

The far-point miss comes from the sigma decks' 10 ps step. The output edge there
takes about 20 ps, so the transition of each run is measured from two or three
time points, and the noise of each run enters every main effect of the design.
In trial decks that are not committed, the far-point design deck of the rise
edge run at a 2 ps step gave 0.627 ps of transition sigma (measured sizes, with
the gain) against 0.830 ps at 10 ps, and its central differences 0.646 ps
against 1.386 ps. The same 200 Monte Carlo samples at 2 ps gave 0.631 ps against
0.681 ps at 10 ps, so at 2 ps the ratio is 0.993. The delay sigma there moved by
under 0.1% in both. The study's decks keep 10 ps until the sigma decks are
changed as a whole, with their cost, and the miss stands until then.

.. list-table:: The five cells at tt, N = 200 an edge (``reports/cell_sigma.csv`` and ``reports/study.txt``, zoma study --all at commit 3055fec)
   :header-rows: 1

   * - cell
     - arc
     - winning fit misses
     - measured sizes, with the gain
     - measured sizes, no gain
     - largest term, rise ci
     - sigma tables
   * - dfrtp_2
     - CLK to Q
     - 4 of 12
     - 0.922 to 1.219, 1 miss
     - 0.821 to 1.154
     - X21
     - none
   * - sdfxtp_1
     - CLK to Q
     - 4 of 12
     - 0.937 to 1.128, all pass
     - 0.820 to 1.113
     - X7
     - measured sizes
   * - edfxtp_1
     - CLK to Q
     - 4 of 12
     - 0.881 to 1.039, all pass
     - 0.785 to 1.030, 3 miss
     - X31
     - measured sizes
   * - dlxtp_1
     - GATE to Q
     - 4 of 12
     - 0.945 to 1.132, all pass
     - 0.858 to 1.056
     - X17
     - measured sizes
   * - dfbbp_1
     - CLK to Q
     - 7 of 12
     - 0.860 to 1.140, all pass
     - 0.847 to 1.032
     - X23
     - measured sizes
   * - dfbbp_1
     - CLK to Q_N
     - 5 of 12
     - 0.887 to 1.120, all pass
     - 0.763 to 1.017, 3 miss
     - X39
     - measured sizes

The gain raises every edge whose variance sits in an output pull-up, and the
misses of edfxtp_1 and dfbbp_1's Q_N on the rise at the ci point (0.793 and
0.763 of the delay sigma without the gain) become 0.925 and 0.887. Both now pass
at every point, so the files of sdfxtp_1, edfxtp_1, dlxtp_1 and dfbbp_1 in
``lib/tt/`` carry ``ocv_sigma`` tables from the measured sizes, and every value
read back from them at the check points passes. The winning fit misses on every
cell at the middle and far points, where an nfet_01v8 of 0.42 by 0.15 um
carries the variance (X19 of sdfxtp_1, X21 of edfxtp_1, X12 of dlxtp_1, X24 of
dfbbp_1), and on dfbbp_1's Q fall at the ci point (0.757). The rows
``study:sigma:CELL`` in ``signoff/pending`` give every ratio. The central
differences agree with the design within 0.28% at the ci point of every edge of
the five cells. The transistors without fits (special_nfet_01v8) carry at most
5.6% of the propagated delay variance at any check point, and up to 15.2% of
the transition variance at a far point (edfxtp_1, rise), where the 10 ps step
adds noise to every transistor's term. Transistor names are the netlist's
instance names, which differ from cell to cell.

A regression share in the summary table of ``reports/study.txt`` is the
transistor's slope times its sampled ``delvto`` spread, squared, over the Monte
Carlo delay variance, so it can pass 100% a little where the sampled ``delvto``
of two transistors correlate (X19 of sdfxtp_1, 101%).

Runner
------

``zoma/sim.py`` is the only code that starts ngspice. Each worker has its own run
folder, ``build/runs/wPID``, with a ``.spiceinit`` that sets ``ngbehavior=hsa``
and ``ng_nomodcheck``, because CI runs with an empty HOME. Results are cached
with ``joblib.Memory`` under ``build/cache``, keyed by the deck text, a SHA-256
digest of every file the deck reads (the include closure of the ``.lib``
section and the cell netlist) and the ngspice version. A deck fails on a
non-zero exit, a line that ngspice marks as an error (including a failed
``meas``, a missing vector, a model with no bin and an ignored instance line), a
missing or short output file, a NaN or infinity, or a value printed twice with
two values. A failed deck is never cached.

Design review
=============

ZOMA characterises five sky130 hd sequential cells and the device variation
behind their sigma tables. The plan was worked through failing cases before any
part was built, and *ZOMA architecture* carries a fix for each case of the
*Design review*, listed in the first table. The second table holds three cases
of the sigma tables from a later second review (issue 6), which bear on the
sections "Sigma tables" and "Monte Carlo check" of *ZOMA architecture*. These
three were found by reading the plan, and each was checked against the plan by
reading it again. No simulation could show them then, because the sigma tables were
not built, so each rule was first written into the pending row of the part that
would carry it. The sigma tables of dfrtp_2 now carry all three. The third table holds cases 14 to 18
of the *Design review*, from its review of the netlist fault, the mismatch fits
and the variance components, and the fourth holds cases 19 to 24, from its
second device review, made after the device study was built. The fifth holds
cases 25 to 30, from the third device review of the constraint and asynchronous
arcs, the corners and the histograms. The sixth holds cases 31, 32 and 34 of
the fourth review, on the extraction gain between an extracted VT and
``delvto``, and its cases 33, 35 and 36 on the study as one graph of decks and
its budget; cases 37 to 41 concern the
extracted netlists of the next release.

The status reads "built" when the fix and its test exist and pass, "partly
built" when only some of the fix exists, and "not built yet" when the part is
missing. Such a part is named by its row in ``signoff/pending``, and the row is
removed once the part and its test are in place.

Cases from the design review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The bins of special_nfet_01v8 are too narrow for a square grid or an area fit, yet every
       cell uses it at 0.36 by 0.15 um.
     - high
     - The grid stays inside its bins, with the upper limits excluded. Its cell sigma is the
       Monte Carlo value measured at 0.36 by 0.15 um with the peak-gm extractor, and the report
       states that AIC cannot tell the fits apart for this device.
     - The bin reader in ``zoma/kit/library.py`` reads the bins of every device, special_nfet_01v8
       included (W 0.36 to 0.42 um, L 0.15 to 0.18 um), with the upper limits excluded:
       ``tests/test_bins.py`` (``test_upper_edges_exclusive``, ``test_lower_edges_inclusive``,
       ``test_special_nfet_bins``, and ``test_ngspice_upper_edge_exclusive``, in which ngspice
       refuses L = 20.2 um). Every L of the look-up tables is checked against the bins
       (``tests/device/test_lut.py``, ``test_device_grid_is_legal``), and so is every geometry of the
       VT grid, special_nfet_01v8 included, whose grid lies inside its bins with no square
       family (``tests/device/test_sweeps.py``, ``test_grid_is_legal_and_spread``). ``zoma mc``
       measures its sigma at 0.36 by 0.15 um (21.5 mV by peak gm, in ``reports/study.txt``)
       and fits no model to it, saying that AIC cannot separate the fits over its bins. Its
       measured sigma at 0.36 by 0.15 um stands in every source of the cell sigma
       (``tests/cell/test_sources.py``), and the cell Monte Carlo gate of dfrtp_2 runs in the study
       at three points an edge and in CI at the ci point (``zoma sigma``).
     - built
   * - 2
     - A global draw of a critical dimension written as a ``.param`` line is silently ignored,
       because the kit defines that parameter by an expression.
     - high
     - Die decks set ``MC_PR_SWITCH`` to 1 after the ``.lib`` line so that the kit draws its own
       statistics, and override only the plain ``*_mc`` parameters. Each die deck prints every
       drawn parameter and fails when one equals its nominal value.
     - ``zoma/decks/mc_die.sp`` sets ``MC_PR_SWITCH`` to 1 after the ``.lib`` line. The nested run
       at e63d4ea showed that this does not draw once a die: ngspice 45 turns a ``.param`` that
       holds a draw into a function drawn at every reference, so ``sw_polycd`` and
       ``sw_activecd`` varied per device (a probe deck: Leff of three identical pfet_01v8 of 186.3,
       175.4 and 177.0 nm), and the family-wise gate missed for pfet_01v8. The die deck now
       draws each live kit statistic once a die in the project and writes it as ``.func
       NAME() {value}`` after the ``.lib`` line, and the plain ``*_mc`` terms as ``.param``
       lines. Every die prints the kit's statistics to 12 digits, and
       ``zoma.device.nested.check_statistics`` stops the run when a live one sits at nominal or differs
       from the die's draw. Tests: ``tests/device/test_nested.py`` (``test_die_deck_draws_after_the_library``,
       ``test_live_statistic_at_nominal_fails``, ``test_printed_statistic_against_the_die_draw``,
       ``test_identical_devices_share_the_die_draw``, in which 20 equal nfet_01v8 carry
       equal currents with the die's functions and spread by more than 0.1% without them, and
       ``test_die_draws_add_nothing_local``, in which the die's critical dimensions shift 20
       pfet_01v8 of tt_mm alike);
       ``tests/test_statistics.py`` checks each statistic's value against a hand calculation.
       The nested run at 37540b7 (``zoma variance --jobs 8``) passes its family-wise gate with
       all 60 ratios inside; pfet_01v8's local over mismatch sigma is 1.167, against 1.24 before.
     - built
   * - 3
     - signoff judged a different Liberty file from the one the characteriser wrote, so either
       the rebuilt check compared a file with itself or the netlist fault could never fail.
     - high
     - The characteriser writes ``build/lib/CORNER/``. The tt corner of ``signoff/zoma.toml``
       lists the CI sample from ``build/lib/tt/``, and a ``[[rebuilt]]`` entry compares
       ``lib/tt/`` with ``build/lib/tt/`` for that sample.
     - signoff run ``signoff/zoma.toml``, check rebuilt, and check faults, item
       x1_length_doubled, which must fail check arcs. The signoff run of ``make test`` on
       commit 07c6411 caught it at arcs item ``sky130_fd_sc_hd__dfrtp_2/tt/delay/CLK-Q/fall``,
       with 235.5 ps in the table against 224.1 ps from ngspice at 10 ps slew and 1.469 fF
       (+5.1% against the 5% bound, a margin of 0.2 ps).
     - built
   * - 4
     - The mismatch switch finder misses nfet_01v8, whose ``AGAUSS`` term sits in ``swx_vth``
       behind ``delvto``, and it pairs only tt with tt_mm, so ss and ff would run typical
       devices.
     - high
     - The finder follows ``.param`` indirection and takes as the switch the parameter that is 0
       in a section and 1 in its ``_mm`` twin. Every corner is paired, and a run of two
       instances confirms the choice.
     - ``tests/test_mismatch.py``: the twins of tt, ss and ff, the switch of nfet_01v8
       (through ``swx_vth``), pfet_01v8_hvt and special_nfet_01v8 (``MC_MM_SWITCH`` for all
       three, never ``mismatch_factor``), a garbled library in ``tests/cases/`` that must fail,
       and the two-instance run of nfet_01v8 in tt and tt_mm. The Monte Carlo that uses the
       switch is not built yet: pending rows ``study:mismatch:nfet_01v8`` and the other
       ``study:mismatch`` rows.
     - built
   * - 5
     - PMOS decks put 2.3 V of reverse bias on the body, and some gm peaks fell on the last
       point of the gate sweep.
     - high
     - Body bias is set relative to the source (VBS = +0.5 V for PMOS), and a test reads the
       rendered deck. The nominal sweep runs first, and a geometry whose gm peak lies at the
       sweep edge is replaced or listed by name as a miss. The intrinsic loop starts from the
       constant-current VT.
     - ``tests/device/test_sweeps.py``, ``test_deck_biases_relative_to_source`` (body at -0.5 V for
       NMOS and +0.5 V for PMOS in the rendered deck); ``tests/device/test_vtable.py``,
       ``test_edge_peak_is_a_named_miss``; ``tests/device/test_vt.py`` for the edge peak and the start
       of the intrinsic loop. The run of ``zoma vt`` behind ``reports/vt_table.csv`` found no
       gm peak on a sweep edge.
     - built
   * - 6
     - A side-input state that holds the output (RESET_B low on dfrtp_2 or DE low on edfxtp_1,
       for example) leaves the edge without an output change, and the failed measurement stops
       the run.
     - medium
     - ``toggling_states`` in ``zoma/cell/cells.py`` derives the states in which an edge changes the
       output from each cell's storage group in ``zoma/cells.toml``. Only those states are
       simulated, and a failed measurement in one of them remains an error.
     - ``tests/cell/test_cells.py::test_dfrtp_2``, ``tests/cell/test_cells.py::test_sdfxtp_1``,
       ``tests/cell/test_cells.py::test_edfxtp_1``, ``tests/cell/test_cells.py::test_dlxtp_1``,
       ``tests/cell/test_cells.py::test_dfbbp_1`` and
       ``tests/cell/test_cells.py::test_arc_that_never_toggles_fails``. For every arc of the five
       cells, ``tests/cell/test_nldm.py`` checks that the planned decks are exactly the toggling
       states (``test_planned_decks_are_the_toggling_states``), that eight holding states are
       not among them (``test_holding_state_is_not_simulated``) and that a missing delay in a
       toggling state stops the run (``test_failed_measurement_in_a_toggling_state_fails``).
       The five cells' files are built from those decks and pass signoff's ``arcs`` check.
     - built
   * - 7
     - With 50 samples, a missing sqrt(2) in the pair ratio passed in 17 to 41% of seeds, and a
       gate on each geometry failed clean builds in 14 to 42% of seeds.
     - medium
     - The gate is the pair ratio pooled over a device, with each pair normalised by the sigma
       of its geometry, and it must lie within 15% of 1. A seeded synthetic set of 10,000 pairs
       must give 1 within 2%. The ratios of single geometries appear in figures only.
     - ``tests/device/test_mismatch_fits.py``, ``test_pooled_ratio_ten_thousand_pairs``, and the
       ``missing_sqrt2`` fault of ``signoff/zoma.toml``, which that test catches at 1.417. The
       pooled gate runs on every device in ``zoma mc`` and on the CI sample (nfet_01v8 at four
       small geometries, 400 pairs) in ``make test``.
     - built
   * - 8
     - An area-only fit can miss the kit's sigma at the sizes the cells use, giving 40.0 mV
       against 55.4 mV for nfet_01v8 at 0.42 by 0.15 um.
     - medium
     - The small target family contains every (W, L) that the cells use, and the report compares
       each fit with the measured sigma at those sizes before propagation.
     - The mismatch section of ``reports/study.txt`` gives the Pelgrom fit and the winning
       three-term fit beside the measured sigma at every size that the cells use, for each
       extractor; ``tests/device/test_sweeps.py``, ``test_grid_is_legal_and_spread``, checks that the
       small target family holds those sizes. The cell sigma propagates the fits and the
       measured sigma at each size side by side (``zoma sigma --all``), and the winning fit
       misses the kit's Monte Carlo on all five cells (rows ``study:sigma:CELL``).
     - built
   * - 9
     - CI took 53 to 70 minutes on 2 cores, because the dfrtp_2 sigma by central differences
       needs 5,880 transients and the netlist fault built it a second time.
     - high
     - The netlist fault rebuilds the nominal tables only (``zoma cells --nominal``), and
       ``.ci/run`` prints the time of each stage. Sigma sensitivities come from an orthogonal
       design of 32 runs a point for dfrtp_2.
     - The stage times printed by ``.ci/run``, and signoff run ``signoff/zoma.toml``, check
       faults, item x23_length_doubled, whose build uses ``--nominal``. The orthogonal design
       (``zoma/cell/orthogonal.py``, ``tests/cell/test_orthogonal.py``) gives dfrtp_2 32 runs a point, and
       CI builds the sample's full-grid sigma tables with it (stage times in
       ``reports/benchmark.txt``).
     - built
   * - 10
     - The full study ran past 60 minutes once ss and ff gained sigma tables, with tt alone near
       49 minutes on 8 cores.
     - high
     - Sensitivities come from an orthogonal design, and the three Monte Carlo points of an arc
       share decks through ``alterparam`` and ``reset``. The budget on 8 cores is 40 minutes for
       tt and 20 minutes for each further corner.
     - The orthogonal design and the shared Monte Carlo decks are built for dfrtp_2 at tt
       (``tests/cell/test_sensitivity.py``, ``tests/cell/test_mccheck.py``), and
       ``reports/benchmark.txt`` gives the tt study's time
       against 40 minutes. The ss and ff corners are not built (pending rows
       ``zoma:liberty:ss/present`` and ``zoma:liberty:ff/present``).
     - partly built
   * - 11
     - At 50 samples the sigma gate passed a sigma too high by sqrt(2), and it passed exchanged
       rise and fall tables whenever the two edges differ by less than 1.35 times.
     - medium
     - A tolerance of 0.25 ps on the mean delay sets 200 samples at the check points through the
       replicate formula, which narrows the band to 0.81 to 1.21 of the Monte Carlo sigma. A
       central-difference sum at one point per edge must agree with the propagated sigma within
       5%.
     - ``zoma.cell.mccheck.sample_count`` gives N = 200 an edge for dfrtp_2 and ``zoma.cell.mccheck.band`` 0.811
       to 1.209 there (a hand value by Wilson-Hilferty, a factor of 2 both ways and exchanged
       unequal edges in ``tests/cell/test_mccheck.py`` and ``tests/cell/test_sigmacheck.py``);
       the central differences agree within
       0.13% at the ci point (``reports/study.txt``).
     - built
   * - 12
     - Doubling L of a special_nfet_01v8 gives 0.30 um, which lies in no model bin, so the
       netlist fault crashed instead of failing on its value.
     - medium
     - The fault first doubled X1, the nfet_01v8 Q pull-down, which signoff caught by 0.2 ps.
       It now doubles the transistor chosen by a scan of every legal doubling
       (``reports/netlist_fault_scan.txt``, made by ``tests/faults/scan_lengths.py`` at commit
       9586cd9): X23, the pfet_01v8_hvt that pulls up the node driving the Q stage, whose least
       change over the grid is 2.46 times the arc bound in cell_fall. The special_nfet_01v8
       transistors are never doubled.
     - signoff run ``signoff/zoma.toml``, check faults, item x23_length_doubled, caught by
       arcs at delay/CLK-Q/fall with +35.5% against an allowed 11.2 ps (7.1 times the bound);
       ``tests/test_fault_script.py``, which checks that ``tests/faults/double_length.py``
       changes the named transistor's length alone (X23 and X1) and refuses a netlist whose
       transistor is missing, repeated or of another model; ``tests/test_scan.py``.
     - built
   * - 13
     - A voltage source in series with the gate is not a threshold shift in BSIM4, and it gave a
       dfrtp_2 CLK to Q sigma of 6.43 ps against 8.27 ps from 400 Monte Carlo samples.
     - high
     - Each transistor's ``delvto`` is stepped with ``alter`` from its nominal value. This gave
       7.78 ps, with sensitivities within 3% of a regression of the sample delays on their
       ``delvto``.
     - The design decks alter ``delvto`` from the nominal value read first
       (``zoma/decks/cell_sens.sp``, ``tests/cell/test_sensitivity.py``), and ``reports/study.txt``
       gives the regression of the Monte Carlo delays on each sample's ``delvto`` beside the
       design sensitivities (R^2 0.993 to 0.999).
     - built

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - CI checks the sigma tables of the fresh sample alone, so a change to the fit or the
       propagation leaves the 14 committed files with old sigma tables while CI still passes.
     - high
     - CI recomputes the propagated sigma at one fixed point of every arc and edge of each
       committed file, and fails when the committed table differs from it by more than 1%.
     - ``zoma sigma --sample`` in CI recomputes every committed file under ``lib/`` at its CI
       point (smallest slew, largest load of its index) from fresh sensitivities and the source
       that ``reports/cell_sigma.csv`` chose, and fails past 1% for any arc, edge, quantity and
       sigma type (``zoma.cell.sigmafiles.compare_file``; cases just inside and just past 1% both ways, and
       a file of another CI point, in ``tests/cell/test_sigmafiles.py``).
     - built
   * - 2
     - A file whose sigma tables have slew and load exchanged passes the sigma gate, because the
       three Monte Carlo points lie on the diagonal and the gate reads the propagated sigma
       instead of the written table.
     - high
     - The gated sigma is read back from the written Liberty file by slew, load and edge. A
       Monte Carlo point is added at the smallest slew and the largest load, and it becomes the
       CI point.
     - ``zoma.cell.sigmagrid.read_back`` reads the sigma from the written file by slew, load, edge and
       sigma type at every check point and applies the band; the study runs it at the three
       points, CI at the ci point on the fresh and the committed file. Tables written with the
       axes exchanged, with the edges exchanged, twice too large, of another source, with a
       garbled or missing group, or a missing file fail (``tests/cell/test_sigmagrid.py``,
       ``tests/cell/test_liberty.py``).
     - built
   * - 3
     - The transition sigma tables are never compared with Monte Carlo, so a wrong slew edge or
       half the slew interval passes both sums alike.
     - medium
     - The output transition is measured in the same Monte Carlo transients, and
       ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` must meet the same band
       as the delay sigma.
     - ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` are written, early and
       late, and read back and judged with the same band as the delay sigma at the check points
       (``reports/study.txt``, cell sigma section).
     - built

Cases from the review of the next work orders
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 14
     - Six of the kit's statistics are relative to a nominal of 0, so a die deck that fails when
       a drawn parameter equals nominal fails on every die.
     - high
     - Class each statistic live or inert by its spread, name the inert ones, and fail only on
       a live one at nominal.
     - ``zoma.kit.global_statistics`` classes each statistic by its spread;
       ``tests/test_statistics.py`` finds ``sw_nldd`` and the five junction ``*_cj`` inert and
       ``sw_polycd`` live, and a garbled statistic line fails with its name. The report of the
       nested run names the inert ones.
     - built
   * - 15
     - Sixty per-comparison 95% intervals used as gates fail a correct build by chance.
     - high
     - Ratios are figures; one gate a run with a Bonferroni bound over all its ratios.
     - ``zoma.device.variance.family_gate`` over every ratio of a nested run (Bonferroni, 5% overall);
       ``tests/device/test_variance.py`` shows about 5% of correct runs failing with 60 ratios, against
       over 90% with a 95% gate on each.
     - built
   * - 16
     - Thirty dies and separate decks per device broke the replicate rule and the budget.
     - high
     - One die deck holds 20 devices of every study device at two geometries; D from the
       replicate formula on the die means, clamped to 50 to 200.
     - ``zoma.device.nested``: one die deck holds 20 devices of each study device at its smallest target
       and its largest square (200 instances); D comes from the replicate formula on the spread of
       the die means of the first 50 dies, clamped to 50 to 200. The run's decks and time are in
       ``reports/benchmark.txt``.
     - built
   * - 17
     - The alpha-power comparison assumed a beta independent of VT.
     - medium
     - Carry the covariance term and report the correlation; give VDDmin only where beta varies
       on its own.
     - ``zoma.propagation.relative_sigma`` carries the covariance term (its sign checked against
       a 400,000-sample Monte Carlo in ``tests/test_propagation.py``); the variance section of
       ``reports/study.txt`` gives the correlation of beta and VT of every device, gives no
       VDDmin per device, where beta follows VT, and gives VDDmin from the die means, where the
       critical-dimension and oxide draws move beta on their own, with the die-level correlation
       beside it.
     - built
   * - 18
     - The mismatch CI sample had no committed rows to compare with.
     - medium
     - Commit a per-geometry table and compare the CI geometries with its rows.
     - ``reports/mismatch_geometries.csv`` (device, bias, extractor, W, L, n, seeds, sigma,
       pair ratio and its interval), written by ``zoma mc``; ``zoma mc --sample`` in
       ``make test`` compares its four geometries with those rows to the last printed digit
       (``zoma.device.mcrun.compare_rows``, tested in ``tests/device/test_mcrun.py``).
     - built

Cases from the second device review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 19
     - The winning fit cannot pass the dfrtp_2 sigma gate, and CI had no defined check for a
       cell without sigma tables. Three nfet_01v8 at 0.42 by 0.15 um (X12, X19, X24) carry 95%
       of the CLK to Q rise variance, where the fit gives 34.49 mV against 53.13 mV measured; at
       50 ps and 5 fF the fit propagates 5.07 ps against 8.27 ps from the kit's Monte Carlo,
       0.61 of it against a band of 0.81 to 1.21.
     - high
     - The three-point Monte Carlo check first, with three propagations against the same
       samples; full-grid tables only from a source that passes at every point, tried in order
       (winning fit, then the measured sigma at each size); the file names its source; the
       fit's miss stands in ``signoff/pending`` by cell with all three ratios; CI recomputes the
       fit's sigma where no table is written and fails if it passes while its row stands.
     - ``zoma sigma`` (``zoma/cell/sigmacheck.py``) runs the three propagations against one kit
       Monte Carlo of 200 samples an edge at three points of each edge of dfrtp_2, chooses the
       first passing source (the measured sizes; the winning fit misses at five of six points,
       0.595 to 0.795 of the delay sigma there) and writes ``reports/cell_sigma.csv``; the
       fit's ratios stand in ``study:sigma:sky130_fd_sc_hd__dfrtp_2``. ``zoma sigma --sample``
       in CI runs the CI point with the study's N, gates the chosen source there and fails when
       the winning fit passes there while its row stands (``tests/cell/test_pendingrows.py``). The
       full-grid tables of the measured sizes are written with a comment that names the source,
       and CI recomputes every committed file at its CI point; a file without sigma tables gets
       a design deck at its CI points, whose winning-fit sigma must agree with
       ``reports/cell_sigma.csv`` within 1% and whose ratio to the study's Monte Carlo there
       applies the row rule (``cli._committed_ratios``, tested in
       ``tests/cell/test_sigmafiles.py``). ``zoma sigma --all`` at 0077c63 ran the same check on the
       other four cells, each clocked arc on its own index: the winning fit misses on every
       cell (4 to 17 of its 12 or 24 ratios), the measured sizes pass on sdfxtp_1 and dlxtp_1,
       whose files carry their tables, and miss on the rise at the ci point of edfxtp_1 and of
       dfbbp_1's Q_N, whose files carry none; each cell's row in ``signoff/pending`` gives its
       ratios.
     - built
   * - 20
     - The tt study cannot meet 40 minutes once the cells' sigma is built. The device half took
       31.3 minutes on 8 cores, and a dfrtp_2 transient in the 16.5 ns window of the largest
       slew costs 0.39 s after the load.
     - high
     - Each transient ends after its own point's last crossing; full-grid design runs only for a
       source that passed the three-point check; a CPU-s figure per cell in the benchmark; the
       budget row states the device half's share.
     - The design and Monte Carlo decks of ``zoma sigma`` end each transient at the nominal
       run's last output crossing plus a margin (``zoma.cell.sensitivity.window``, tested in
       ``tests/cell/test_sensitivity.py``), and every deck, tables included, puts the measured
       edge as early as the point's load lets the output settle (``zoma.cell.nldm.table_window``,
       with a check that the output moved less than 1% of VDD in the nanosecond before the edge). The
       full-grid design runs only after a source has passed at the three points.
       ``reports/benchmark.txt`` gives the three-point check, the full grid of dfrtp_2 and the
       five cells' nominal tables in CPU-s and wall time, and, from the ngspice CPU-s that each
       progress line now adds up, each cell's design runs, Monte Carlo and grid. The five
       cells' sigma took about 32 minutes on 8 cores and the device half 32.4, so the tt study
       misses its 40 minutes by far (pending row ``study:budget:tt``).
     - partly built
   * - 21
     - The latch in the shift register is timed on an arc that never fires. With GATE on the
       clock and D from a rising-edge flip-flop, dlxtp_1 switches through D to Q, while OpenSTA
       gives the pin its GATE to Q arrival, about 50% off.
     - high
     - GATE from its own port, declared as a clock of the same period and opposite phase, so
       that D settles first and GATE to Q fires; a test that the latch output switches at the
       GATE edge in the ngspice run.
     - ``designs/shift_register.v`` drives the latch's GATE from the port ``gate``, which
       ``sta/shift_register.tcl`` declares as a clock of the same period and opposite phase.
       ``zoma paths`` fails unless the latch's D crosses before ``gate`` and its Q after, in
       both measured cycles (``zoma.cell.paths.latch_checks``); the test on the real chain run
       is ``test_the_latch_switches_at_its_gate_edge_in_the_ngspice_run`` in
       ``tests/cell/test_paths.py``. ``zoma study --all`` at 74c13ce: the latch's path delay
       from the gate edge is +0.34% (rise) and -0.32% (fall) from ngspice (doc/paths.rst).
     - built
   * - 22
     - OpenSTA reports other arrivals than ngspice runs, or crashes. ``set_input_transition`` on
       an ideal clock's port is ignored (CLK to Q 12% off), POCV arrivals are 3-sigma quantiles,
       and switching POCV on after a timing query crashed OpenSTA 3.1.0 with exit 139.
     - high
     - ``set_clock_transition`` at the ramp's 20 to 80% time; gated arrivals with POCV off; path
       sigma from a separate ``sta`` run with POCV set first; a non-zero exit or an unparsed line
       fails.
     - ``sta/shift_register.tcl`` sets ``set_clock_transition`` to the 0.05 ns of the ngspice
       ramp's 20 to 80% time; the gated arrivals come from a run in POCV mode ``scalar``, the
       path sigma from a second run whose first line is ``sta::set_pocv_mode normal``, and
       every line of ``sta`` must be a ``pocv`` or ``arrival`` line (``tests/cell/test_paths.py``:
       an unparsed, repeated or garbled line, a missing arrival, a non-zero exit and a tool not
       on the path fail). The POCV sigma of ``q5`` equals the late ``ocv_sigma_cell_rise`` and
       ``ocv_sigma_cell_fall`` of dfbbp_1 at its point within 1%, interpolated by hand.
     - built
   * - 23
     - dfbbp_1 inferred by ``dfflibmap`` brings set and clear priority glue that no written
       library maps, and OpenSTA stops with a syntax error.
     - medium
     - Instantiate dfbbp_1 with SET_B and RESET_B from ports, as sdfxtp_1 is instantiated; the
       README names both and says why.
     - ``designs/shift_register.v`` instantiates sdfxtp_1 and dfbbp_1 (SET_B from ``set_n``,
       RESET_B from ``clr_n``); Yosys maps the other three with ``dfflibmap`` and OpenSTA reads
       the netlist with no warning in every CI run of ``zoma paths``; a netlist that does not
       hold one of each cell, wired as the chain, fails (``tests/cell/test_paths.py``).
     - built
   * - 24
     - The table gate never tests the VDS knee. It held VDS on its 50 mV grid except in its
       last interval. A direct run of pfet_01v8_hvt at W 5 um, L 1.3348 um, VGS 1.1375 V,
       VDS 0.125 V and VSB 0 gave GDS 9.3497e-07 S, which the table read 3.2% high.
     - high
     - Gate points off the grid in L, VGS and VDS together, with points in the first VDS
       interval, in the knee, at VDD/2 and in the last interval; the grid gains VDS points where
       2% is missed; pygmid's error is reported as a figure.
     - ``zoma.device.lutgate.gate_biases`` puts every gate VGS at the middle of the first VDS
       interval, of the intervals holding 0.5, 1 and 1.5 times VGS - VT (or times 0.1 V where that is less),
       of the interval holding VDD/2 and of the last interval, at gate lengths in every model
       bin and both VSB. The VDS grid steps by 3.125 to 50 mV, finest at VDS = 0, and the reader
       takes logarithms over L, VGS and VSB at each VDS node, so the zeros at VDS = 0 no longer
       turn a stencil raw (``doc/lut.rst``). The review's probe and a point in the next VDS
       interval are the written cases ``tests/cases/lut_knee_pfet_01v8_hvt.toml`` and gate points
       of pfet_01v8_hvt. Tests: ``tests/device/test_lutgate.py`` (``test_gate_points_lie_off_the_grid``,
       ``test_gate_knee_follows_the_overdrive``, ``test_gate_deck_holds_the_knee_cases``,
       ``test_knee_case_reproduces``, ``test_pygmid_error_against_hand_values``) and
       ``tests/device/test_lookup.py`` (``test_zero_vds_slice_keeps_logarithms_in_the_other_axes``,
       ``test_capacitance_read_raw_even_where_positive``). Run: the gate of ``zoma study --all``
       at commit 30134f5, 2,426 gate points of the five devices, worst 1.89% (pfet_01v8 CGS
       in the first VDS interval); pygmid's own reading stands beside it in the same section of
       ``reports/study.txt``.
     - built

Cases from the third device review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 25
     - A flip-flop's setup criterion cannot find the latch's setup to GATE falling. With GATE
       open from 2 to 5 ns and D rising 2 ns before GATE falls, Q crosses 50% 1.75 ns before
       the related edge, so a measurement from that edge fails, and a push-out rule writes
       about 1.8 ns where the latch holds D at 0.3 ns.
     - high
     - Latch setup and hold against GATE falling, GATE open longer than the bracket, the D to Q
       delay at a long offset as the reference, and a pass only when Q holds the new D after
       GATE closes.
     - Not built yet. Pending row ``study:arcs:sky130_fd_sc_hd__dlxtp_1``.
     - not built yet
   * - 26
     - Setup and hold verdicts taken from the pin's role are inverted on edfxtp_1's DE falling,
       and with D equal to Q the hold bracket passes at both ends.
     - high
     - Every verdict derived from ``next_state``, ``clear`` and ``preset``, from a starting
       state whose stored value differs from the new input's.
     - ``zoma.cell.constraints.settings`` derives each table's starting states and verdicts from
       the functions; ``tests/cell/test_constraints.py`` checks every state of dfrtp_2 and the
       constrained pins of the four flip-flops (``tests/cases/constraint_cells.toml``), where
       edfxtp_1's DE falling has no setup state and the plan names it. Hold and removal are
       also run from the new input's value, because signoff's check found the one-state tables
       short (``doc/cells.rst``). Built for dfrtp_2 at tt; the other cells stand as
       ``study:arcs:CELL``.
     - partly built
   * - 27
     - A fixed bracket of plus and minus 2 ns fails at ss, where the shipped constraint index
       reaches 5 ns and dfrtp_2's removal 3.09 ns.
     - high
     - A bracket of plus and minus (1 ns plus the slower input's full ramp), doubled at most
       four times until its ends differ; pulse width from one full ramp; the index read from
       the shipped file of each corner.
     - The deck ``zoma/decks/cell_constraint.sp`` starts, doubles and halves the bracket;
       ``zoma.kit.constraint_index`` reads each table's index from the corner's shipped file.
       A bracket whose ends agree after four doublings fails with the arc and point
       (``tests/cell/test_constraints.py``, on a synthetic output). Run at tt alone, where no
       dfrtp_2 point needed a doubling; ss is not run (``zoma:liberty:ss/present``,
       ``study:arcs_corner:ff``).
     - partly built
   * - 28
     - dfbbp_1's Q_N asynchronous arcs carried swapped timing types, which OpenSTA 3.1.0 loads
       with no warning and times on the wrong edge.
     - medium
     - The timing type follows the value the output goes to; a test checks every written
       asynchronous arc with ``report_edges`` against ``cells.toml``.
     - ``cells.toml``'s reader fails an asynchronous arc whose states drive the output to the
       other level; ``tests/cell/test_liberty.py`` runs ``report_edges`` on every committed file
       and finds dfrtp_2's RESET_B to Q as ``v -> v`` at tt, and no falling pair with the arc
       retyped ``preset``. dfbbp_1's four arcs stand as
       ``study:arcs:sky130_fd_sc_hd__dfbbp_1``.
     - partly built
   * - 29
     - The constraint arcs had no budget: about 7,000 transients, some 3.8 minutes on 8 cores
       against about 5 minutes left of the tt budget.
     - medium
     - Bisection to 0.5 ps, one deck a table, and a budget row with the figure.
     - One deck a table and starting state, halved to under 0.5 ps, with a 10 ps step;
       ``reports/benchmark.txt`` gives dfrtp_2's constraint decks and reruns at tt. The other
       cells' arcs are not built, and ``study:budget:tt`` stands.
     - partly built
   * - 30
     - One fixed index for every cell and corner runs the _1 cells past their legal load and
       misses the ss range. The base index ended at dfrtp_2's 322 fF, while the four _1 cells
       end at 154 to 171 fF at tt.
     - medium
     - Each cell and corner reads its index axes from the shipped file of that corner, never a
       value.
     - ``zoma.kit.arc_index`` reads the slew and load axes of each arc's delay tables from the
       shipped Liberty of the corner, and refuses a missing cell, pin or related pin, axes that
       differ between an arc's tables, axes that do not ascend and a garbled number
       (``tests/test_kit.py``, with the written case ``tests/cases/index_cases.lib``). Every
       arc of the five files in ``lib/tt`` uses its shipped axes, dfbbp_1's Q_N its own, and
       signoff's ``arcs`` and ``reference`` checks pass on them. ``nldm.check_index`` requires
       each written arc to lie on its corner's own index and fails an index past the pin's
       ``max_capacitance`` (``tests/cell/test_corners.py``: tt's index at ss, and sdfxtp_1 on
       dfrtp_2's index; every committed file read back against its corner). The ff files are built in ``lib/ff`` on ff's index; the ss files are
       made on ss's own index (to 5 ns and 686 fF) and left out of the written library for
       their kit-table median, 35.15% against 25% (``zoma:liberty:ss/present``, doc/cells.rst).
     - built

Cases from the fourth review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 28 10

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
     - Status
   * - 31
     - The propagation stepped ``delvto`` by the sigma of an extracted VT. Peak-gm VT of
       pfet_01v8_hvt at L 0.15 um moves by 0.83 to 0.86 of a ``delvto`` step, so every output
       pull-up was propagated about 15% low: every rise edge's check ran 0.76 to 0.86 at its ci
       point, and edfxtp_1 and dfbbp_1 got no sigma tables.
     - high
     - Measure g = dVT/d(delvto) per device, size and extractor, and propagate sigma_i/g_i
       from every source.
     - ``zoma gain`` writes ``reports/vt_gain.csv`` (doc/vt.rst); ``tests/device/test_gain.py``
       recovers gains of 1, 0.5 and 0.855 from a synthetic device and tells 1 from 0.5;
       ``tests/cell/test_sigmacheck.py`` checks sigma_i/g_i against a hand sum with unequal gains
       in both orders; ``tests/cell/test_sources.py`` stops on a size without a gain row and on a
       garbled, missing or non-positive row. The five cells' sigma at commit 3055fec: the
       measured sizes' ratios on the rise at the ci point went from 0.763 to 0.892 without
       the gain to 0.887 to 1.042 with it, and edfxtp_1 and dfbbp_1 now carry sigma tables;
       dfrtp_2 lost its tables to a miss of the far-point rise transition (1.219), which
       comes from the sigma decks' 10 ps step (doc/cells.rst, ``signoff/pending``).
     - built
   * - 32
     - Nothing caught a gain that is missing, doubled or from the wrong extractor: at
       dfrtp_2's CI point the check ratio is 0.838 without it, 0.959 with it and 1.102 with it
       twice, all inside the band.
     - high
     - At pfet_01v8_hvt 1 by 0.15 um the propagation's step must equal the sample spread of
       the printed ``delvto`` within 2% and the slope of the extracted VT on it must equal g
       within 3%, in magnitudes, in CI and the study.
     - The step check of ``zoma gain`` and ``zoma gain --sample`` (doc/vt.rst), at commit
       3055fec -0.09% and -0.09%; without the gain it reads -14.5% and with it twice +16.8%.
       It runs on the device Monte Carlo's own 200 samples of that size rather than on a
       separate 50-instance deck, because the first 50 alone put the recorded step 3.4%
       off their spread. ``tests/device/test_gain.py`` covers the bounds just inside and past on
       both sides, a missing and a doubled gain, a signed PMOS slope, other samples and
       samples whose ``delvto`` was not printed.
     - built
   * - 33
     - One pool would start a cell's sigma on the previous run's tables: the sources read the
       fits, the measured sigma, and dL and dW from ``reports/``, which ``zoma mc`` rewrote only
       after all six devices.
     - high
     - Key the graph on this run's data, read from ``build/``, never ``reports/``; write
       ``reports/`` once at the end; a test corrupts ``reports/mismatch.csv`` before a small
       graph run and requires an unchanged sigma.
     - ``zoma study --all`` writes its tables into ``build/tables/`` and copies them to
       ``reports/`` after every step has finished and passed (doc/study.rst); its sigma step
       waits for cells, vt, mc and gain and reads their tables there.
       ``tests/test_graph.py`` garbles ``reports/mismatch.csv`` and runs a graph whose sigma step
       takes the Monte Carlo step's folder: every transistor's sigma of dfrtp_2 is unchanged,
       and the same step reading ``reports/`` fails.
     - built
   * - 34
     - A gain measured at the corner's temperature would convert a sigma extracted at 25 C: g of
       pfet_01v8_hvt at 1 by 0.15 um is 0.856 at tt 25 C and 0.782 at tt 100 C.
     - medium
     - Measure g once under the Monte Carlo's own conditions (tt, 25 C, VDS 50 mV, VSB 0) and
       use it at every corner.
     - ``tests/device/test_gain.py`` renders the gain deck and the device Monte Carlo deck and
       requires the same temperature, drain and body voltages, and the gain deck's section
       to be the plain twin of the Monte Carlo's. The ss and ff sigma are not built yet
       (``zoma:liberty:ss/present``, ``zoma:liberty:ff/present``).
     - built
   * - 35
     - The plan's cut of the cell Monte Carlo cannot close the budget: 40 minutes on 8 workers is
       19,200 CPU-s at perfect packing against about 26,500, and the Monte Carlo gives back 1,500
       to 2,000 CPU-s.
     - medium
     - A CPU-s budget per stage summing to about 15,000, with measured cuts of the device Monte
       Carlo's loads, the nested run, the tables and the grid; both edges in one transient; the
       budget row states it.
     - ``zoma study`` prints each step's decks, CPU-s and model loads against its budget
       (``STUDY_BUDGETS`` in ``zoma/cli.py``, doc/study.rst). The run from an empty cache at
       0fc4f61 (``reports/benchmark.txt``) took 66.4 minutes and 30,014 CPU-s, of which 8,323
       are model loads, over budget in every step but gain. No cut was made: each way found of
       sharing a load among the Monte Carlo decks changes the draws. Both edges in one transient
       stand as ``study:sigma_mc_pairs``, the budget as ``study:budget:tt``.
     - partly built
   * - 36
     - Copies a deck chosen at run time change the samples: with one seed a 10-instance and a
       5-instance deck draw the same first five ``delvto`` values only.
     - medium
     - Copies a deck and edges a transient are constants in the code, changed only in a commit
       that regenerates the rows; a test renders the decks at two worker counts and requires
       equal text.
     - The cells' 10 copies (``mccheck.MAX_COPIES``) and the chain's 2 (``paths.COPIES``) are
       constants, and each Monte Carlo transient holds one output edge. ``tests/test_graph.py``
       runs one graph at 1 and 3 workers and requires equal deck texts and tables; the run from
       an empty cache on 8 workers wrote every committed table again byte for byte, and CI's
       graph on 2 workers compares its rows with them.
     - built

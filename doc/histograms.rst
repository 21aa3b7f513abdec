Error histograms
================

Every comparison that ``reports/study.txt`` makes has an error histogram. The
command that makes the comparison draws it with matplotlib into
``build/report/`` (the figures are not committed), with the command and commit
in its title, and prints the same counts in its report section as a bin table:
each bin's edges and count, and the counts below the first edge and at or above
the last. Bins are closed on the left. The edges of each kind are fixed in
``zoma/report/histogram.py``, so that two runs can be laid side by side. A
comparison with no data, or with a NaN or an infinite value, ends the command
with an error that names it; an empty figure is never drawn. The figure's bars
are drawn from the counts of the table.

A CI sample draws the figures of its own comparisons under names with
``_sample`` (``vt_sample_meas.png`` and so on); the study's carry none.

.. list-table:: Figures of the study
   :header-rows: 1

   * - figure
     - comparison
     - command
     - kind and unit
     - lines marked
   * - ``vt_meas.png``
     - constant-current VT against the ``.meas`` second simulation
     - ``zoma vt``
     - ``vt_meas``, mV
     - the 1 mV bound
   * - ``vt_offset.png``
     - intrinsic minus peak-gm VT at every geometry and bias, a series a device
     - ``zoma vt``
     - ``vt_offset``, mV
     - about 100 mV, "Measurements and Modeling of Intrinsic Fluctuations in
       MOSFET Threshold Voltage" (section 2), compared and never gated
   * - ``mismatch_fits_DEVICE.png``
     - Pelgrom and the winning three-term fit against the measured sigma at every
       geometry, bias and extractor, side by side, a figure a device with fits
     - ``zoma mc``
     - ``fit_error``, %
     - none
   * - ``mismatch_pairs.png``
     - the pair ratio sigma(dVT)/sqrt(2)/sigma(VT) of every geometry, bias and
       extractor, a series a device
     - ``zoma mc``
     - ``pair_ratio``
     - the pooled gate's band, 0.85 and 1.15
   * - ``mismatch_shift.png``
     - sigma of the constant-current VT against sigma of the kit's ``delvto``
     - ``zoma mc``
     - ``shift_ratio``
     - the bound, 0.85 and 1.15
   * - ``gain_step.png``
     - the step the propagation records against the spread of the printed
       ``delvto``, and the slope of VT on ``delvto`` against g
     - ``zoma gain``
     - ``gain_step``, %
     - 2% and 3%
   * - ``variance_ratios.png``
     - each variance ratio's place in its family-wise band (0 at 1, -1 and 1 at the
       band's edges, since each ratio has its own band)
     - ``zoma variance``
     - ``variance_ratio``
     - the band's edges
   * - ``variance_propagation.png``
     - the alpha-power propagation of sigma(ID)/ID against the Monte Carlo
     - ``zoma variance``
     - ``propagation``, %
     - none
   * - ``lut_checks.png``
     - the table against its second simulations, and against the hand check of
       thermal noise
     - ``zoma lut``
     - ``lut_check``, %
     - 10% and 30%
   * - ``lut_errors.png``
     - the table against direct runs at the gate points, ZOMA's reading and
       pygmid's side by side (pygmid's NaN readings left out and counted)
     - ``zoma lut``
     - ``lut_gate``, log10 of the relative error
     - the 2% gate
   * - ``sigma_CELL_ratios.png``
     - each source's propagated sigma against the kit's Monte Carlo, delay and
       transition at every checked point and edge
     - ``zoma sigma``
     - ``cell_sigma``
     - the band at N 200, 0.811 and 1.209
   * - ``sigma_CELL_read_back.png``
     - the sigma read back from the written file against the Monte Carlo
     - ``zoma sigma``
     - ``cell_sigma``
     - as above
   * - ``sigma_CELL_extractors.png``
     - the propagated delay sigma of each extractor's fit and sizes against the
       Monte Carlo
     - ``zoma sigma``
     - ``cell_sigma``
     - as above
   * - ``sigma_CELL_central.png``
     - the orthogonal design against the sum of central differences
     - ``zoma sigma``
     - ``central``, %
     - the 5% bound
   * - ``sigma_CELL_regression.png``
     - the regression slope of the Monte Carlo delay on each transistor's
       ``delvto`` against its design sensitivity, for transistors whose design
       term carries at least 1% of the propagated variance
     - ``zoma sigma``
     - ``regression``
     - 1
   * - ``paths_errors.png``
     - OpenSTA's path delays against ngspice
     - ``zoma paths``
     - ``paths``, %
     - the 10% gate
   * - ``paths_sigma.png``
     - OpenSTA's POCV path sigma against the chain's Monte Carlo
     - ``zoma paths --mc``
     - ``path_sigma``
     - none

Signoff's comparisons
---------------------

The median against the kit's tables and the direct runs of delay and slew are
signoff's comparisons; the project does not make them again. ``zoma
signoff-report``, run by ``make signoff`` after ``signoff run``, draws them from
signoff's own data under ``build/signoff/zoma/`` and quotes signoff's figures
beside them (``build/report/signoff_tt.txt``).

.. list-table::
   :header-rows: 1

   * - figure
     - data
     - kind and unit
     - lines marked
   * - ``signoff_tt_reference.png``
     - ``own_ps`` over ``kit_ps`` of the delay and slew rows of
       ``models/reference.tt.csv``
     - ``kit_median``, %
     - 25%
   * - ``signoff_tt_arcs.png``
     - ``table_ps`` over the mean of ``ngspice_ps`` of each arcs item of
       ``report.json``
     - ``signoff_arcs``, %
     - 5%
   * - ``signoff_tt_constraints.png``
     - ``own_ps`` less ``kit_ps`` of the constraint rows of
       ``models/reference.tt.csv`` (setup, hold, recovery, removal, pulse
       width), whose kit values may be zero or negative; drawn where a file of
       the corner holds one
     - ``kit_constraints``, ps
     - none; signoff gives their median and judges none

A missing file, a missing column or section, or a value that does not parse
ends the report step with an error that names it.

Tests
-----

``tests/report/test_histogram.py``: bin counts of a small set against a count by
hand, with values on an edge and beyond each end; an empty set, an empty series
and a NaN fail with the comparison's name; the bin table equals the bars drawn
in the figure. ``tests/report/test_signoff_report.py``: signoff's
comparisons against a hand calculation, constraint rows kept out of the
ratios, a timing type that is neither a delay nor a constraint, and missing or
garbled files, columns and items. The section tests in ``tests/report/`` check that each section names
its figure and that the figure exists.

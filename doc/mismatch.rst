Mismatch
========

``zoma mc`` runs the kit's own Monte Carlo over the geometry grid of each of the
six devices (doc/vt.rst), extracts the VT of every sample by the three
extractors, fits the Pelgrom and three-term mismatch models to the same samples
and compares them by AIC. It writes ``reports/mismatch.csv`` (every fit) and
``reports/mismatch_geometries.csv`` (every geometry), both with the command and
commit in their first line. The method is that of "Measurements and Modeling of
Intrinsic Fluctuations in MOSFET Threshold Voltage" (sections 2 and 3) and
"Local variation, matched pairs and sample size" (matched pairs, sample size).

Decks
-----

A deck loads the mismatch twin of tt (tt_mm, found by ``zoma.kit.mismatch_twins``)
and holds samples of one geometry at one body bias, each behind its own 0 V
ammeter, sharing one gate sweep from 0 to VDD in 5 mV steps at VDS = 50 mV. Each
deck carries ``.options seed=N``, with N a sha256 digest of the study seed (130),
the device, W and L, the body bias and the batch index, so a rerun draws the same
samples and another batch draws new ones. Samples 2k and 2k+1 of a deck are a
neighbouring pair.

The first batch holds 50 samples. The standard deviation of their
constant-current VT sets the total by n = ceil((2 sigma / 1 mV)^2), clamped to 50
to 200, and a second deck with a new seed draws the rest. A sample whose
extractor fails keeps a NaN there and is listed by device, geometry and index in
the report; a geometry that loses more than 2% of its samples to an extractor is
a named miss in ``signoff/pending``.

Fits
----

For each device, body bias and extractor, the fits use each geometry's sample
variance s^2 and count n, with (n - 1) s^2 / sigma^2 distributed as chi-square
with n - 1 degrees of freedom.

.. list-table::
   :header-rows: 1

   * - fit
     - model
     - parameters
   * - Pelgrom
     - sigma^2 = AVT^2 / (W L), drawn sizes
     - AVT (V um)
   * - three-term
     - sigma^2 = C1 / (Le We) + C2 / Le^3 + C3 / We, with Le = L - dL and We = W - dW from
       doc/vt.rst
     - every non-empty subset of C1 (V^2 um^2), C2 (V^2 um^3) and C3 (V^2 um), each at 0 or
       above

AIC = 2k - 2 ln L, with k counting only the coefficients above zero. The winner
is the three-term subset with the least AIC among those whose coefficients are
all positive; the report gives its AIC beside Pelgrom's. special_nfet_01v8 has
no fit: its grid lies inside two bins whose areas span 1.2 times, so AIC cannot
separate the models there, and its sigma at 0.36 by 0.15 um is the measured
value.

Pair ratio
----------

For every geometry the report gives sigma(dVT)/sqrt(2) of its neighbouring pairs
over sigma(VT) of the same samples, with an exact 95% interval from the F
distribution of pair differences against pair sums. These are figures. The gate
is the ratio pooled over every pair of a device, each pair divided by its own
geometry's sigma(VT), which must lie within 15% of 1 for every extractor; a miss
fails ``zoma mc`` and CI.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - bound
     - where
   * - pooled pair ratio of every device and extractor
     - within 0.15 of 1
     - every run, and the CI sample
   * - sigma of the constant-current VT against sigma of the ``delvto`` that the kit drew
       for each sample (printed by ngspice), at the smallest target geometry, VSB 0
     - 15%
     - every run; special_nfet_01v8 has no ``delvto`` (the kit varies its vth0, voff and
       toxe), so it is not compared
   * - the CI sample (nfet_01v8, VSB 0, at 0.42/0.15, 0.42/0.18, 0.5/0.15 and 0.64/0.15 um)
       against its rows of ``reports/mismatch_geometries.csv``
     - to the last printed digit
     - ``make test``
   * - synthetic three-term variances with unequal Le and We
     - 1% on C1, C2 and C3
     - unit tests and the ``le_we_exchanged`` fault
   * - seeded 10,000 pairs
     - within 2% of 1
     - unit tests and the ``missing_sqrt2`` fault

Results
-------

The run behind ``reports/mismatch.csv`` is named in its first line and in the
mismatch section of ``reports/study.txt``, which holds every figure. In it:

- every pooled pair ratio lies between 0.994 and 1.017, and the ``delvto`` check
  is within 10% for the four devices that have one;
- among the three-term subsets, C1 alone wins for nfet_01v8, C1 for pfet_01v8
  but for its intrinsic fit at VSB 0 (C1 + C2), C1 or C1 + C2 for pfet_01v8_hvt,
  C1, C1 + C2 or all three for nfet_01v8_lvt, and C1 + C3 for nfet_g5v0d10v5;
  Pelgrom has the lower AIC in some fits of pfet_01v8, nfet_01v8_lvt,
  pfet_01v8_hvt and in every fit of nfet_g5v0d10v5;
- at the cells' smallest nfet_01v8 (0.42 by 0.15 um) the measured sigma is 54.8 mV
  (constant current, VSB 0), and both fits give about 34 to 35 mV: the kit's
  mismatch grows faster than any of the three terms at that size, so a fit must
  not stand in for the measured sigma there;
- special_nfet_01v8 at 0.36 by 0.15 um has 21.5 mV by peak gm and 26.2 mV by
  constant current, as its mismatch moves voff as well as vth0;
- no geometry loses a sample to an extractor (run at commit 30134f5); the 15 of
  200 intrinsic extractions of nfet_01v8 at 0.42 by 0.15 um and VSB 0.5 V, and
  the 2 of 60 at 10 by 0.15 um, that plain repetition of the intrinsic loop left
  unconverged converge with its secant steps (``doc/vt.rst``);
- the small devices of the first document have 13 to 14 mV (NMOS) and 10 to
  13 mV (PMOS); this is compared and never gated.

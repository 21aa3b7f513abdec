Look-up tables
==============

``zoma lut`` writes one gm/ID table a study device, ``build/lut/DEVICE.npz``,
from its own ngspice runs at the tt section of
``libs.tech/combined/sky130.lib.spice`` and 25 C, at a reference width of 5 um.
The archive uses pygmid's key names and axis order, so pygmid reads the same
numbers, and ``zoma.device.lookup.Table`` reads and interpolates it inside ZOMA.

One sweep deck holds up to 20 instances of the device, each behind its own 0 V
ammeter, with the gate, drain, source and body driven by shared sources (one
body source for each VSB). The deck loads the model library once, runs a
two-dimensional ``.dc`` over VGS and each run of equal VDS steps with the
drain voltage and the operating-point parameters of every instance saved, and
runs ``.noise`` at every bias point of the same grid inside ``.control``. The drain currents of all instances pass one more ammeter,
whose current a 1 ohm current-controlled source turns into the noise output,
and ngspice reports each instance's own share of that output. A device's L and
VSB values are spread over 8 to 9 such decks, so they run on 8 workers.

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L
     - 10 points in each model bin in L at W = 5 um, read from the bins with the upper edge
       excluded (``zoma.kit.length_edges``). The points are steps 0, 1, 2, 3, 5, 7, 10, 14,
       19 and 24 of a 24-step geometric ladder from the lower edge to 1e-5 below the upper
       edge, so they are dense where the short-channel terms move fastest. 80 points for the
       1.8 V devices (bin edges 0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8 and 20.2 um), 70 for
       nfet_g5v0d10v5 (edges 0.5, 0.6, 0.8, 1, 2, 4, 8 and 20.2 um).
   * - VGS
     - 0 to VDD in 25 mV steps
   * - VDS
     - 0 to VDD in steps of 3.125, 6.25, 12.5, 25 and 50 mV, up to 12.5 mV, 50 mV, 0.1 V,
       0.4 V and VDD in turn: 55 points at 1.8 V and 119 at 5 V
   * - VSB
     - 0 and 0.5 V, reverse bias set relative to the grounded source (body at -0.5 V for NMOS
       and +0.5 V for PMOS)

VDD is 1.8 V, and 5.0 V for nfet_g5v0d10v5. PMOS decks apply negative gate and
drain voltages, and the archive holds magnitudes.

The VDS steps are fine near VDS = 0 because every quantity bends there on the
scale of kT/q. A probe of the five devices at VSB 0 and 0.5 V, run once from
a script that is not committed (operating points only, at 14,500 to 32,700
points a device between the gate's L and VGS values and VDS every 3.125 mV up
to 0.1 V and every 12.5 mV above), read tables cut from a 3.125 mV sweep with
several VDS grids. The 50 mV grid missed ID, GM, GDS and GMB by up to 23% and
the capacitances by up to 190% below about 0.2 V, a uniform 25 mV grid still
missed CGS and CGD by 3 to 6% below 0.1 V, and the grid above kept every point
of the probe within 1.9%.

Quantities
----------

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - source
   * - ID, GM, GDS, GMB
     - A, S
     - operating-point ``id``, ``gm``, ``gds``, ``gmbs``, as magnitudes
   * - CGG
     - F
     - ``cgg + cgso + cgdo + cgbo`` (the operating-point ``cgg`` holds no overlap)
   * - CGS, CGD
     - F
     - ``cgso - cgs`` and ``cgdo - cgd``
   * - STH
     - A^2/Hz
     - drain-current noise with the flicker generator taken off, below
   * - SFL
     - A^2/Hz
     - drain-current noise at 1 Hz less STH
   * - L, W, VGS, VDS, VSB
     - um, um, V
     - axes and the reference width
   * - LBINS
     - um
     - the model bins in L as [lower, upper), upper excluded
   * - INFO, CORNER, TEMP, NFING
     -
     - kit section, temperature, width, command and commit; tt; 25 C; 1

Noise
-----

``.noise`` runs at every decade from 1 Hz to 100 GHz. STH is read at the lowest
of those frequencies where the device's flicker generator is no larger than the
rest of its noise, and the flicker generator's own share is taken off there, so
the flicker left in STH is at the printed resolution (about 1e-8 of the total),
far under 1% of the thermal noise. SFL is the noise at 1 Hz less STH. A
difference that is negative by less than 1e-6 of the 1 Hz noise is written as 0.

A plain reading at a frequency where flicker noise is already below 1% of the
thermal noise was tried first and cannot serve the short devices. For
nfet_01v8 at L from 0.15 to 0.17 um in strong inversion no frequency up to
100 GHz met the 1% bound (9,214 of 432,160 points in a trial run of the whole
nfet_01v8 grid), because the kit's flicker corner lies between 0.1 and 1 GHz
there. Above about 10 GHz, thermal noise of the
body-resistance network also couples in through the junction capacitances: at
L 0.151 um, VGS 0.5 V, VDS 0.5 V and VSB 0.5 V the noise at 100 GHz was
4.1e-25 A^2/Hz against 1.4e-26 A^2/Hz of thermal noise at 10 MHz.

In the run below STH was read between 10 Hz and 1 GHz for every point of the
1.8 V devices. For nfet_g5v0d10v5, 1,038 of its 3,348,660 points were read at 10
or 100 GHz (counted from the same cached decks by a script that is not
committed). They all lie at the edge of the region where the kit's thermal noise
turns negative (for example L 0.5 um, VGS 2.475 V, VDS 0.2 V), so the thermal
noise there is near zero and coupled noise can be a large part of the value.

A negative or NaN thermal noise, a flicker difference that is negative beyond
the resolution, or a point with no quiet frequency is not written: STH and SFL
hold NaN there, and the report lists the points by L and VSB, with the list bias
by bias in ``build/report/lut_unwritten.txt``. In the tables of the run below
they are nfet_g5v0d10v5 in strong inversion at low VDS (VGS 2.3 to 5 V, VDS up to
1.25 V, L up to 1.73 um), where the kit gives a negative thermal noise, and
points whose drain current is below 1e-17 A (devices that are off, and VDS = 0),
where the rest of the noise already rises with frequency at 10 Hz.

Reader
------

``zoma.device.lookup.Table(quantity, L, VGS, VDS, VSB)`` interpolates with fixed
Lagrange weights, separable over the four axes.

.. list-table::
   :header-rows: 1

   * - axis
     - stencil
   * - L
     - the four nearest points of the one model bin that holds L (fewer where the bin has
       fewer), in log L; never across a bin edge
   * - VGS, VDS
     - four points, shifted inward at the ends of the axis
   * - VSB
     - linear between the two values

ID, GM, GDS, GMB, STH and SFL are interpolated as logarithms, which is the same
as interpolating log ID, gm/ID and log(gm/gds). The stencil is taken over L, VGS
and VSB first, at each of its four VDS nodes, as logarithms where that part of
the stencil is positive, and then over VDS, as logarithms where all four node
values are positive. A node where a value is zero or negative is read on the
values themselves, and so is the VDS step when a node value is. ID, GM and SFL
are zero at VDS = 0, and a reader that fell back to the raw values on every axis
there missed SFL of nfet_01v8 in weak inversion by 5.5% in the first VDS
interval (``zoma lut --sample`` during this change), because the exponential
VGS dependence was then interpolated as it is. The capacitances are interpolated
as they are, because the PMOS CGD of the shortest bin falls towards zero linearly
in L. A request outside the
table, in no bin, or between a bin's last point and the next bin fails, and so
does a stencil that meets a value that is not written. ``linear=True`` gives
plain multilinear interpolation, which is what pygmid does.

Accuracy gate
-------------

A direct deck runs the device at a fixed list of points off the grid in L, VGS
and VDS together and compares every quantity with the table. The gate is 2% of the
direct value. A miss fails ``zoma lut`` and CI, and the gate never stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - axis
     - gate values
   * - L
     - geometric midpoints of the first three intervals of the first bin, of one interval of
       every inner bin, and of the middle and last intervals of the last bin
   * - VGS
     - four values between grid points: about 0.1 V under the threshold, near it, 0.4 V above
       it, and in the last interval (for nfet_01v8 0.4375, 0.6125, 1.0125 and 1.7875 V)
   * - VDS
     - the middle of the first interval (1.5625 mV), of the interval holding VDD/2 and of the
       last interval, and in the knee the middle of the intervals holding 0.5, 1 and 1.5 times
       VGS - VT, or times 0.1 V where VGS - VT is less, for each gate VGS; VT is the device's
       peak-gm VT at 5/5 um and VSB 0 from ``reports/vt_table.csv``
   * - VSB
     - 0 and 0.5 V

The domain is a drain current of at least 0.1 nA/um (0.5 nA at 5 um), VSB on its
grid values, and, for STH and SFL, points where the direct run's noise is
written. Each point is placed in weak, moderate or strong inversion by its gm/ID
against the device's own weak-inversion plateau at that L, VDS and VSB (0.9 and
above is weak, 0.27 and below is strong, the EKV values for inversion
coefficients of 0.1 and 10), and every device must have points in all three.

The run below is ``zoma study --all`` at commit 30134f5, whose section of
``reports/study.txt`` holds every figure; the tables themselves were simulated
by ``zoma lut --jobs 8`` at commit e6e2d41 from an empty cache for the new grid
(``reports/benchmark.txt``). Gate points count bias points with the drain
current inside the domain, each checked for all nine quantities.

.. list-table::
   :header-rows: 1

   * - device
     - gate points
     - weak, moderate, strong
     - worst error (quantity, VDS span)
     - median error, every quantity
   * - nfet_01v8
     - 486
     - 124, 88, 274
     - 0.49% (SFL, first)
     - 0.005% or less
   * - pfet_01v8
     - 510
     - 18, 180, 312
     - 1.89% (CGS, first)
     - 0.006% or less
   * - nfet_01v8_lvt
     - 488
     - 109, 108, 271
     - 0.67% (SFL, first)
     - 0.006% or less
   * - pfet_01v8_hvt
     - 512
     - 30, 168, 314
     - 0.83% (CGS, first)
     - 0.006% or less
   * - nfet_g5v0d10v5
     - 430
     - 145, 40, 245
     - 0.73% (SFL, first)
     - 0.002% or less

The worst point of all, pfet_01v8 CGS at L 0.5073 um, VGS 0.8875 V, VDS
1.5625 mV and VSB 0.5 V, lies next to a zero of CGS: at the grid point beside it
(L 0.5 um, VGS 0.875 V) CGS is -1.9e-16 F at VDS = 0 and crosses zero near
1.3 mV, so a small absolute error of the raw interpolation is a large relative
one.

The two knee cases of ``tests/cases/lut_knee_pfet_01v8_hvt.toml`` (pfet_01v8_hvt
at L 1.334834 um, VGS 1.1375 V, VSB 0, VDS 0.125 V and 0.1375 V) are gate points
too. The first is the design review's probe, whose VDS the present grid holds;
the table reads GDS 0.034% off there, and 0.25% off at 0.1375 V, in the middle
of the next interval. The project's own direct run gives ID 9.8147e-07 A, GM
1.4450e-05 S and GDS 8.8856e-07 S at the probe point, 3.5%, 3.2% and 5.0% below
the figures in the design review (1.01655e-06 A, 1.49308e-05 S and 9.3497e-07
S). A run at 27 C gave 1.0262e-06 A, so the review's run differed by more than
its temperature; what else differed was not found, and the case file holds the
project's own values.

An earlier reader took the logarithm of the capacitances too. It missed the
gate for pfet_01v8 CGD by 2.7 to 4.0% at L 0.1506 um, VSB 0.5 V and VDS 1.775 and
1.8 V, where CGD is near 1.3e-17 F and falls linearly towards zero; reading the
capacitances as they are removed the miss.

Checks of each quantity
-----------------------

One deck a device checks the table, at one long-channel point in saturation
(the grid L nearest 4 um, the strong-inversion VGS on the grid, VDS = VDD/2, VSB
= 0), against quantities measured another way. The bound is 10%, so a factor of
2, a missing overlap term or a swapped capacitance shows.

.. list-table::
   :header-rows: 1

   * - quantity
     - second measurement
   * - ID
     - current in the drain ammeter
   * - GM, GDS, GMB
     - central differences of that current, 5 mV either side in VGS, VDS and VBS
   * - CGG, CGS, CGD
     - imaginary gate current at 1 MHz with a 1 V ac source on the gate, the source or the
       drain
   * - STH, SFL
     - a second copy of the device on its own sources, loaded by a noiseless 1 kohm resistor,
       whose drain voltage noise is divided by the squared load impedance

Every device passes these, with the largest difference 0.23%. The hand check
that the issue asks for, STH against 4kT(2/3)gm within 30%, passes for
pfet_01v8_hvt only (0.73 times). The others are listed misses in
``signoff/pending``: nfet_01v8 3.07, pfet_01v8 1.39, nfet_01v8_lvt 2.57 and
nfet_g5v0d10v5 2.26 times 4kT(2/3)gm. The table agrees with the second copy to
the printed digits, so the difference is the kit's: these devices use BSIM4's
holistic thermal noise model (``tnoimod = 1``), and a run of nfet_01v8 at
L 20 um, VGS 1.0 V and VDS 0.9 V gave its channel generator alone as 3.04 times
4kT(2/3)gm.

pygmid
------

``zoma.device.lookup.export_pygmid`` writes the table as a pickle in the layout of
pygmid's own sweep, with TEMP in kelvin, which is what its ``gamma`` expects.
``zoma lut`` reads that pickle back with ``pygmid.Lookup`` (pygmid 1.2.12) and
compares it with ``Table(..., linear=True)`` at the gate points, where they must
agree within 1e-9. pygmid extrapolates outside the grid and does not know the
model bins, so its answer is only the same inside one bin.

The report also gives pygmid's own reading of the exported table against the
direct run at every gate point, median and worst a quantity, as a figure and
not a gate. In the run above pygmid's medians were 0.17 to 1.9% for ID, GM, GDS,
GMB and STH, up to 0.09% for the capacitances and 1.7 to 15% for SFL, and its
worst points 3.9 to 8.7% for ID, GM and GMB, 10 to 21% for GDS, and 114 to 138%
for SFL, against ZOMA's worst of 1.89% over every quantity. At the review's
probe point pygmid read GDS 5.9% off (the design review found 47% on the old
grid).

CI sample
---------

``make test`` runs ``zoma lut --sample --device sky130_fd_pr__nfet_01v8``: VSB =
0, the first four and the last four L points (the first three intervals and the
last, with the points a cubic stencil needs), and the gate at the four L values
that lie in those intervals. Its archive goes to ``build/lut/sample/``.

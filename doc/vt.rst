Threshold voltages
==================

``zoma vt`` sweeps ID against VGS for a grid of geometries of each of the six
devices and extracts the threshold voltage three ways. It writes
``reports/vt_table.csv``, one row for each device, geometry, body bias and
extractor. The method follows "Measurements and Modeling of Intrinsic
Fluctuations in MOSFET Threshold Voltage" (section 2), whose array test chip
sets the geometry families.

One deck a device holds every geometry at both drain voltages and both body
biases, each instance behind its own 0 V ammeter (at most 200 instances a
deck), and sweeps the gate from 0 to VDD in 5 mV steps with one ``.dc``. The
model library is loaded once a device.

Kit inputs
----------

Sizes come from the model bins, upper edges excluded (``zoma.kit.read_bins``).
``zoma.kit.mismatch_twins`` pairs each process section of the combined library
with its mismatch twin (tt with tt_mm, ss with ss_mm, ff with ff_mm and the
other six), and ``zoma.kit.mismatch_switch`` finds the local-mismatch switch by
following ``.param`` names from the device's instance line to its ``AGAUSS``
terms. For all three devices that the cells use the switch is ``MC_MM_SWITCH``.

.. list-table::
   :header-rows: 1

   * - device
     - path to ``AGAUSS``
   * - nfet_01v8
     - instance ``delvto`` to the subcircuit parameter ``swx_vth``
   * - pfet_01v8_hvt
     - the instance's ``delvto`` itself
   * - special_nfet_01v8
     - the ``vth0``, ``voff`` and ``toxe`` expressions of both bin cards

``mismatch_factor`` multiplies the same terms but is 1 in every section, so it is
not the switch. ``zoma.kit.confirm_switch`` runs two identical instances in the
plain section and in the twin; a test runs it for nfet_01v8, whose two currents
agree in tt and differ by about 3% in tt_mm.

Geometry
--------

.. list-table::
   :header-rows: 1

   * - family
     - 1.8 V devices (W/L, um)
     - nfet_g5v0d10v5 (W/L, um)
   * - square
     - 0.5/0.5, 1/1, 2/2, 5/5
     - 1/1, 2/2, 5/5, 10/10
   * - narrow
     - 0.42 by L = 0.5, 1, 2, 4
     - 0.42 by L = 1, 2, 4, 8
   * - short
     - W = 1.5, 3, 5, 10 by 0.15
     - W = 1, 2, 5, 10 by 0.5
   * - small target
     - 0.42/0.15, 0.42/0.18, 0.5/0.15, and every size the five cells use
     - 0.42/0.5, 0.42/0.6, 0.5/0.5

The five cells use nfet_01v8 at 0.42, 0.64 and 0.65 by 0.15 um, pfet_01v8_hvt at
0.42, 0.64, 0.75, 0.84 and 1.0 by 0.15 um, and special_nfet_01v8 at 0.36 by
0.15 um; these sizes join the small target family of their device. The areas
span 400 times for the 1.8 V devices and 480 times for nfet_g5v0d10v5.

special_nfet_01v8 has two bins only (W 0.36 to 0.42 um, L 0.15 to 0.18 um, upper
edges excluded), so it has no square device and its areas span 1.2 times: a
narrow family at W 0.36 um (L 0.16, 0.17, 0.175 and 0.179 um), a short family at
L 0.15 um (W 0.38 to 0.41 um) and a small target family around 0.36 by 0.15 um.

Every geometry runs at VDS = 50 mV and at VDS = VDD, at zero and 0.5 V of
reverse body bias set relative to the grounded source (VBS = -0.5 V for NMOS,
+0.5 V for PMOS). PMOS decks apply negative voltages and every figure is a
magnitude.

Extractors
----------

All three work on the sweep at VDS = 50 mV (``zoma/device/vt.py``).

.. list-table::
   :header-rows: 1

   * - extractor
     - definition
   * - constant current
     - VGS at ID = Icrit W/L, interpolated in log ID; Icrit 100 nA, refused outside 1 to
       100 nA
   * - peak gm
     - VGS at the largest gm, less ID/gm there and VDS/2; a largest gm at either end of the
       sweep makes the geometry a named miss
   * - intrinsic linear
     - from the constant-current VT, fit Rt = VDS/ID against 1/VGT (VGT = VGS - VT - VDS'/2,
       window 0.2 to 1.0 V of VGT); the intercept is Ri and the slope Le/(We mu0 Cox); correct
       the drain to VDS' = VDS - Ri ID and solve VT again; repeat until a pass moves VT by
       less than 0.1 mV, at most 50 passes (below)

The upper end of the window keeps the fit out of the region where mobility
falls off: run to the top of the 5 V sweep, nfet_g5v0d10v5 (W 5, L 0.5 um) did
not converge. Ri absorbs the mobility roll-off that is left, which grows with
L/W, so it is not a contact resistance: in the run of ``reports/vt_table.csv`` it
reads up to 7.8 kohm for nfet_01v8 (at 0.42/4 um) and 9.8 kohm for pfet_01v8_hvt
(at 0.42/4 um, VSB 0.5 V), and it turns negative for pfet_01v8 at 0.42/2 and
0.42/4 um and pfet_01v8_hvt at 0.42/2 um (down to -8.7 kohm), where Rt against
1/VGT bends the other way.

One pass of the intrinsic loop takes a VT to a new one, g(VT). A pass makes the
fit three times, each with VGT from the Ri of the fit before, so that it depends
on VT alone and not on the Ri it starts from. The next VT is the zero of the
secant through the residuals g(VT) - VT of the last two passes, not g(VT)
itself: at 0.5 V of reverse bias a pass covers only about a tenth of the
distance to the fixed point, and plain repetition left 17 nfet_01v8 samples of
the kit Monte Carlo still moving 0.1 to 0.2 mV a pass after 50 passes. The step
after the first pass is the plain step to g(VT), and so is any step where the
secant is so flat that its step would be 100 plain steps or more, or where its VT
would leave fewer than five points in the window.

A point entering or leaving the window makes the residual jump by up to about
0.2 mV, so on the scale of a millivolt the residual is a sawtooth, and secant
steps alone can hop from tooth to tooth. Once the residual has had both signs,
the last VTs on either side bracket a sign change, and a step that would leave
the bracket halves it instead. Without the bracket, pfet_01v8 sample 50 of
target 0.42/0.15 at VSB 0 did not converge in 50 passes; with it, it converges
in 8.

The loop ends when a secant or bracket step moves VT by less than 0.1 mV and
one more pass from the VT it reached also moves VT by less than 0.1 mV; that VT
is returned. A plain step never ends the loop. With a contraction factor near
0.87, as on nfet_01v8 at 5/5 um and VSB 0 (a probe of the first sample of its
Monte Carlo, run from a script that is not committed), a plain step of 0.075 mV
still leaves VT about 0.6 mV short of the fixed point, and plain repetition
stopped there. Across the 50 samples of that geometry the old stop left VT 0.59
mV short on average, 0.06 mV apart from sample to sample. A sweep not ended
within 50 passes is an error, "intrinsic VT did not converge in 50 passes".

The 17 nfet_01v8 samples and the pfet_01v8 sample are in
``tests/cases/intrinsic_unconverged/``, written by
``tests/cases/intrinsic_unconverged.py`` from the study's seeds; the unit tests
check that each converges within 8 passes to a VT that one more pass moves by
less than 0.1 mV.

mu0 Cox comes from the largest square device at each body bias, and dL and dW
from a least-squares fit of Le/We = (L - dL)/(W - dW) over every geometry and
both biases of a device, iterated with mu0 Cox because the square's own Le/We
depends on them. special_nfet_01v8 has no square, so it has no mu0 Cox, Le/We, dL
or dW, and its table rows leave Le/We empty.

Extraction gain
---------------

The kit draws its local mismatch as a shift of the BSIM4 instance parameter
``delvto``, while the mismatch study measures the spread of an extracted VT, and
an extracted VT does not move one for one with ``delvto``. ``zoma gain``
measures the extraction gain g = dVT/d(delvto) of every device at each size of
its small target family, which holds every size the five cells use. One deck a
device holds two instances a size. Inside ``.control`` each instance reads its
nominal ``delvto``, which the section sets, and is moved by plus or minus 10 mV
from it with ``alter``. The deck prints the move back, and a move other than
10 mV stops the run. The sweep is that of the device Monte Carlo (VDS 50 mV, VSB
0, 25 C, 5 mV steps), in its plain section tt, because the twin would draw a
mismatch for every instance. Each sweep goes through the extractors of the Monte
Carlo (``zoma.device.mcrun.extract_samples``), and

    g = (VT(+10 mV) - VT(-10 mV)) / 20 mV

in magnitudes, so that a positive ``delvto``, which lowers the magnitude of a
PMOS threshold, gives a positive g for either polarity. A failed extraction or
a gain that is not positive stops the run and names the size. The same g serves
every corner, because the kit draws the same ``delvto`` spread in every
mismatch twin and the corner's supply and temperature reach the cell sigma
through its sensitivities alone.

``reports/vt_gain.csv`` holds one row for each device, size and extractor, with
both VTs and g, and names its command and commit in its first line. The cell
sigma reads the gain of each transistor's size from it, and a size without a
row stops the run and names the transistor. In CI, ``zoma gain --sample`` runs
pfet_01v8_hvt's deck and compares its rows with the committed ones at their
printed digits.

The gain of the intrinsic extractor carries that extractor's window steps: a
point entering or leaving the fit window moves its VT by up to about 0.2 mV,
which is 1% of the 20 mV span. On a synthetic device (``tests/device/test_gain.py``)
the constant-current and peak-gm gains come within 0.1% of the generating
slope, the intrinsic gain within 2%.

Step check
~~~~~~~~~~

A gain that is missing, doubled or taken from another extractor would pass the
cell's Monte Carlo band, so the step that the cell sigma takes from it has a
second simulation of its own. At pfet_01v8_hvt 1 by 0.15 um, VSB 0, whose
sigma carries most of the rise-edge variance of every cell, the decks of the
device Monte Carlo (first batch of 50 and the rest, the study's seeds) print
every sample's ``delvto``. The step sigma(VT)/g that the propagation records
for that size from the measured sizes must equal the sample spread of the
printed ``delvto`` within 2%, and the slope of the extracted peak-gm VT on the
printed ``delvto``, both as magnitudes, must equal g within 3%. The samples'
peak-gm sigma must also equal the geometry table's to its printed digits, which
shows that the step was recorded from the same samples. A missing gain then
reads about -14.5% and a doubled one about +17%.

The check uses all the samples of the recorded sigma because the first 50 alone
do not hold it: their ``delvto`` spread is 14.37 mV against 13.90 mV over all
200, so the recorded step would read -3.4% on them. Printing ``delvto`` changes
only the control section of those decks, and in a trial on the working tree of
commit 3055fec the same seeds gave the geometry's sigma of all three extractors
to seven digits with and without it, so ``zoma mc`` prints it at that size and
the committed rows stand. ``zoma gain`` runs the check in the study, where its
decks come from ``zoma mc``'s own run, and ``zoma gain --sample`` in CI.

.. list-table:: Step check at pfet_01v8_hvt 1 by 0.15 um, VSB 0 (``reports/study.txt``, zoma study --all at commit 3055fec)
   :header-rows: 1

   * - figure
     - value
   * - samples, peak-gm sigma(VT)
     - 200, 11.884 mV, equal to the geometry table's
   * - gain g (peak gm)
     - 0.8555
   * - recorded step sigma(VT)/g
     - 13.891 mV
   * - spread of the printed ``delvto``
     - 13.904 mV
   * - step against spread
     - -0.09% (bound 2%); -14.53% without the gain, +16.78% with it twice
   * - slope of VT on ``delvto`` against g
     - 0.8547, -0.09% (bound 3%)

The peak-gm gains run from 0.824 to 0.856 for pfet_01v8_hvt at L 0.15 um, 0.861
to 0.876 for pfet_01v8, 0.966 to 0.974 for nfet_01v8_lvt, 0.985 to 0.991 for
nfet_01v8, 0.983 to 0.985 for special_nfet_01v8 and 0.998 for nfet_g5v0d10v5
(``reports/vt_gain.csv`` of the same run). The PMOS gains are the lowest, so the
rise edges, whose variance sits in an output pull-up, moved most.

Results
-------

``reports/study.txt`` holds the section of the run named there, and
``reports/vt_table.csv`` names its command and commit in its first line. The
intrinsic VT lies 9 to 47 mV above the peak-gm VT at the median of a device and
body bias (in the run at commit 30134f5, as in the run before the secant loop),
against about 100 mV in the paper; this is reported and never gated.

.. list-table:: Checks
   :header-rows: 1

   * - check
     - bound
     - where
   * - constant-current VT against an ngspice ``.meas`` of the gate voltage at the same
       current (1 mV steps), one small target geometry a device at VSB = 0
     - 1 mV
     - every run; a factor of 2 in W/L moves the constant-current VT of these geometries
       by 36 to 74 mV
   * - intrinsic VT of a synthetic device with VT 0.45 V, Ri 80 ohm and Le/We 0.1
     - 2 mV
     - unit tests, and the ``ri_dropped`` fault of ``signoff/zoma.toml``
   * - CI sample (nfet_01v8 at 0.42/0.15 and 5/5 um, both biases, all three extractors)
       against the committed table
     - 0.1 mV
     - ``make test``

The planted fault ``ri_dropped`` (``tests/faults/ri_dropped.patch``) fits Rt
through the origin. The loop then has no fixed point: on the synthetic device
the residual rises with VT, so plain repetition climbs from 0.458 V until the
fit window empties at 1.535 V, and the secant steps stay near 0.416 V, where the
residual jumps across zero as a point crosses the window edge, without a
confirmed stop. The synthetic test fails with "intrinsic VT not found" after 50
passes.

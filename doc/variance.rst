Variance components
===================

``zoma variance`` splits the VT variance of each study device into a global
(die-to-die) part and a local (device-to-device) part on a nested run, and
propagates the VT and current-factor variances into the drain current with the
alpha-power law. It writes ``reports/variance.csv``. The methods are those of
"Local variation, matched pairs and sample size" (variance components) and
"Cell Current Characterization of a Low Leakage 6T SRAM" (section 4).

Dies
----

One deck is one die. It loads the mismatch twin of tt and sets ``MC_PR_SWITCH``
to 1 after the ``.lib`` line. Every global statistic is then drawn once for the
die by the project, from a generator seeded by the study seed and the die index,
and written after the ``.lib`` line in one of two forms:

.. list-table:: Global statistics (``zoma.kit.global_statistics``, tt)
   :header-rows: 1

   * - kind
     - statistics
     - written as
   * - the kit's live statistics, each a ``.param`` holding a draw in the fet
       parameter file
     - ``sw_polycd`` (1.5 nm), ``sw_activecd`` (5 nm), ``sw_nw_rs_mult``,
       ``sw_vth0_sky130_fd_pr__nfet_01v8_zvt`` (7 mV)
     - ``.func NAME() {value}``, the kit's own expression at the die's draw
   * - inert
     - ``sw_nldd`` and the five junction ``*_cj``: ``GAUSS(0,0.025,1)`` on a nominal of 0
       adds nothing, though the kit's commented ``vary`` block gives them 2.5%
     - nothing; the report names them
   * - the plain ``*_mc`` terms of the kit's commented ``vary`` block
     - ``sw_tox_lv_mc``, ``sw_tox_hv_mc`` and ``sw_vth0_<device>_mc`` of each study device
       (6 mV for nfet_01v8, 9 mV for pfet_01v8 and pfet_01v8_hvt, 6 mV for nfet_01v8_lvt,
       10 mV for nfet_g5v0d10v5)
     - ``.param NAME=value``

The value of a kit statistic is its expression as written, with the switch at 1
and its one draw at the die's standard normal value (``Statistic.value``): for
``sw_polycd`` that is 0 + 1.5 nm times the draw. ``sw_nw_rs_mult`` is written
``{1.0} + ... * EXP(AGAUSS(0,0.12,1))``, so it is about 2, not 1, with the switch
on; the project keeps the kit's expression and no study device reads it.

The die holds 20 devices of each of the five study devices at two sizes, its
smallest target and its largest square, each with its own local draw, at zero
body bias: 200 instances that share one global draw. The gate sweeps once at
VDS = 50 mV for VT and once with the drain tied to the gate for the alpha-power
fits; each group of devices scales the common gate to its own polarity and
supply.

Every die prints the kit's statistics as the devices read them, to 12 digits. A
live one at its nominal value, a live one with no draw of the die, or a printed
value that differs from the die's draw by more than 1e-8 of it stops the run
(``zoma.device.nested.check_statistics``). The first 50 dies set the number of dies by
the replicate formula on the spread of the die means of the constant-current VT
(the widest slot decides), clamped to 50 to 200.

Why the kit's statistics are written as functions
-------------------------------------------------

The design took ``MC_PR_SWITCH`` at 1 to make the kit draw its statistics once a
die. ngspice 45 does not. Its input reader rewrites a ``.param`` whose
expression holds ``AGAUSS``, ``GAUSS``, ``AUNIF``, ``UNIF`` or ``LIMIT`` into a
``.func`` of no arguments, and each reference to the name into a call, so each
reference draws anew (``inp_fix_agauss_in_param`` in ``inpcom.c``, read here
through quotations of its comment, not in the source of the installed build).
Each device of the kit is a subcircuit with its own model card, so every
instance gets its own critical dimension. A ``.param`` of the same name after
the ``.lib`` line changed nothing in a probe deck: the device currents stayed
as they were, and a source at ``{sw_polycd}`` printed a fresh draw, not the
written value.

The first nested run (commit e63d4ea) and a probe showed it. The probe, a deck
of five instances at 0.42 by 0.15 um in tt_mm (seed 17), gave Leff of 186.3, 175.4 and 177.0 nm for
three pfet_01v8. In the nested run, sigma_local of pfet_01v8 at 0.42 by 0.15 um was 1.24
(constant current) and 1.21 (peak gm) times the sigma of the same geometry in
the mismatch run, which keeps the switch at 0, against a family-wise band of
0.85 to 1.20.

A ``.func`` of the same name after the ``.lib`` line takes the place of the
kit's function, and every reference then reads the die's one value. The test
``test_identical_devices_share_the_die_draw`` of ``tests/device/test_nested.py`` runs
20 equal nfet_01v8 in plain tt with the switch at 1: with the die's functions
their currents at VDD agree within 1e-9 of their mean, and without them they
spread by more than 0.1%.

Result of the fix
-----------------

The nested run at commit 37540b7 (``zoma variance --jobs 8``, 200 dies, 201
decks) passes its family-wise gate: all 60 ratios lie inside their bands. The
largest is local over mismatch sigma of pfet_01v8 at 0.42 by 0.15 um, 1.167
(constant current) and 1.165 (peak gm), against 1.24 and 1.21 in the run at
e63d4ea; its local sigma fell from 22.94 to 21.58 mV. The mismatch run's sigma
at that geometry, 18.49 mV from 200 samples, lies 16% and 14% below its two
fits there (21.94 mV Pelgrom, 21.48 mV three-term), while the nested local sigma
lies within 2% of them, so the ratio is wide through the mismatch run's sample.

The same dies were extracted again at commit 30134f5, from the cache, with the
intrinsic loop's secant steps (``doc/vt.rst``); the gate passes with all 60
ratios inside. An earlier form of the loop, which took secant steps but still
stopped when a plain pass moved VT by less than 0.1 mV, returned the intrinsic VT
of nfet_01v8 at 5/5 um either at the fixed point or up to 0.8 mV short of it,
sample by sample. In its run (``zoma study --all`` at commit e6e2d41) that cut
the mismatch-run sigma there from 0.66 to 0.41 mV, and local over mismatch sigma
fell outside its band at 1.81; with the finished loop it is 1.07.

A probe script, run once and not committed, put 200 pfet_01v8 at 0.42 by 0.15 um
in one deck of tt_mm (seed 7), with the same local draws in each variant. With
the switch at 0 and the critical dimensions at 0, the constant-current sigma was
22.21 mV. With the switch at 1 and critical dimensions of +2 nm (poly) and -5 nm
(active), it was 22.22 mV. The per-device difference between the two had a
spread of 0.006 mV: the die's draws move every device together and add nothing
to the local part. ``test_die_draws_add_nothing_local`` of ``tests/device/test_nested.py``
repeats this on 20 devices.

Components
----------

A one-way random-effects analysis per device, geometry and extractor gives
sigma_local^2 = MS_within and sigma_global^2 = max(0, (MS_between -
MS_within)/M), and the total sqrt(sigma_global^2 + sigma_local^2): variances are
summed, never sigmas. The 95% intervals are chi-square for the local part, the
modified large-sample interval for the global part and Graybill-Wang for the
total.

Two ratios check each local part: sigma(dVT)/sqrt(2) of neighbouring pairs on a
die against sigma_local, and sigma_local against the sigma of the same geometry
in ``reports/mismatch_geometries.csv``. Each ratio is a figure; the gate is one
family-wise bound over all of them (Bonferroni at 5% overall), because separate
95% intervals would fail a correct run by chance.

Alpha-power propagation
-----------------------

With I = beta (VDD - VT)^alpha,

(sigma_I/I)^2 = (sigma_beta/beta)^2 + (alpha VT/(VDD - VT))^2 (sigma_VT/VT)^2
- 2 alpha cov(beta, VT)/(beta (VDD - VT))

and VDDmin = VT (1 + alpha (sigma_VT/VT)/(sigma_beta/beta)). With alpha = 1.4
and no correlation, 0.47 V with 3.73% and 2.84% gives 1.33 V, and 0.64 V with
3.42% and 2.37% gives 1.93 V (unit tests). The paper's section 4 text names the
two percentages in the other order; its Table III and the formula put the first
on VT, which the tests follow.

At each device's target, alpha, beta and VT are fitted to the nominal supply
sweep (a die in the plain section) from VT + 0.2 V to VDD; beta and VT are then
fitted to every device of the nested run with alpha held, and sigma(ID)/ID
propagated from their spread and covariance is compared with the Monte Carlo
sigma(ID)/ID of the same devices over VDD. The kit's local mismatch of these
devices is a ``delvto`` shift alone, so a device's beta follows the
threshold-dependent mobility and is correlated with its VT; the report gives the
correlation and no VDDmin per device. Between dies, the critical-dimension and
oxide draws move beta on their own, so VDDmin is given from the die means of
beta and VT (one pair a die), with their correlation beside it, since the
formula takes them as uncorrelated.

CI sample
---------

``make test`` runs ``zoma variance --sample``: nfet_01v8 alone at 0.42 by 0.15 um,
50 dies of 20 devices, fixed seeds. A die that holds one device draws differently
from the study's full die, so it is compared, to the last printed digit, with
its own committed table ``reports/variance_sample.csv``, written by
``zoma variance --sample --write-sample``.

# ZOMA

ZOMA characterises devices and sequential cells of the SkyWater sky130 kit in ngspice. It is written for the maintainer of a variability-aware delay engine: device reference data for five sky130 transistors (threshold voltage by three extractors, Pelgrom against the three-term mismatch model by AIC, global and local variance, gm/ID tables with noise), tied to five hd sequential cells, each written as one Liberty file with NLDM clock-to-Q tables and ocv_sigma tables. Every table is made on the kit's plain schematic netlists, which carry no wiring or junction capacitance, so the delays are shorter than those of the laid-out cells, and dfrtp_2's written hold, removal and CLK high pulse width fail on its laid-out cell. At tt signoff puts the delay and slew tables 21.4%, and dfrtp_2's constraint tables 33.7%, from the kit's layout-based tables at the median (CI at 6b594f5, doc/cells.rst). The files serve the study and are not for timing a chip.

Every number in its outputs comes from its own ngspice runs on the kit's models and transistor netlists. The kit's shipped Liberty is read only for its header (units, thresholds, slew derate, operating conditions, driver waveform), for the slew and load axes of each arc, and as the reference that the tables are compared against.

Built today: the kit readers (model bins and legal sizes, mismatch twins and the mismatch switch among them), the ngspice runner and its cache, the cell descriptions of all five cells, the nominal tables and pin capacitances of the five cells at tt (CLK to Q of dfrtp_2, sdfxtp_1 and edfxtp_1, GATE to Q and D to Q of dlxtp_1, CLK to Q and Q_N of dfbbp_1, each on the axes of the kit's own file, in `lib/tt/`), the same nominal tables at ff in `lib/ff/` (at ss they are made, in `build/lib/ss/`, and left out of the written library because they miss the kit-table median; doc/cells.rst), the threshold voltages of the six devices by three extractors (`reports/vt_table.csv`), their kit Monte Carlo with the Pelgrom and three-term fits and pair ratios (`reports/mismatch.csv`, `reports/mismatch_geometries.csv`), the extraction gain dVT/d(`delvto`) of the six devices at their target sizes by the three extractors with its step check (`reports/vt_gain.csv`), the global and local VT variance of the five study devices from a nested die run with the alpha-power propagation (`reports/variance.csv`), and the gm/ID look-up tables of the five study devices with their 2% gate, and the sigma check of the clocked arcs of the five cells (CLK to Q, GATE to Q of dlxtp_1, CLK to Q and Q_N of dfbbp_1): `delvto` sensitivities by a two-level orthogonal design, propagated from three sources of per-transistor sigma, each over its extraction gain, and compared with the kit's Monte Carlo at three points an edge (`reports/cell_sigma.csv`), and the `ocv_sigma` tables at every point of each arc's own index from the source that passed, read back from the written file at those points (sdfxtp_1, edfxtp_1, dlxtp_1 and dfbbp_1; on dfrtp_2 no source passed, so its file carries none), dfrtp_2's constraint and asynchronous arcs at tt (the RESET_B clear arc, setup and hold of D, recovery and removal of RESET_B and the minimum pulse widths of CLK and RESET_B, each table bisected inside one deck over every starting state that the cell's functions give, with a second simulation at the written value plus and minus 1 ps; doc/cells.rst), and the timed paths of a shift register of the five cells: Yosys maps it onto the written Liberty files, OpenSTA times it, and ngspice runs it at transistor level, with every register output's path delay within 10% (doc/paths.rst). Each comparison of the study has an error histogram, drawn into `build/report/` by the command that makes it and printed as a bin table in its report section, and `zoma signoff-report` draws signoff's own comparisons from its data after `signoff run` (doc/histograms.rst). Everything else is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make study` | makes `.venv`, installs ZOMA and runs the default job: dfrtp_2 at tt, written to `build/lib/tt/` with its sigma check, and with sigma tables where a source passes, and the threshold voltages, Monte Carlo, extraction gain and look-up table of nfet_01v8, and the shift register's path gate on the committed files of tt |
| `zoma study --all` | every built part at tt as one graph of decks on one pool (each step starts when the steps whose data it takes are done, and prints its time, decks, CPU-s and model loads against its CPU-s budget at the end): the six devices, the nominal tables, constraint arcs and sigma of the five cells, the shift register's path gate with the chain's Monte Carlo; the tables go to `build/tables/` and, when every step has finished and passed, to `reports/vt_table.csv`, `reports/mismatch.csv`, `reports/mismatch_geometries.csv`, `reports/vt_gain.csv`, `reports/variance.csv`, `reports/cell_sigma.csv` and `reports/study.txt`; the corners run on their own (`zoma cells --nominal --corner ff` and `--corner ss`), and `make signoff` after it draws signoff's comparisons |
| `make test` | unit tests, the CI samples as one graph on one pool (`zoma study --sample`, each step's time printed: dfrtp_2 at tt rebuilt into `build/lib/tt/` with its constraint arcs and their reruns, nfet_01v8 VT at two geometries compared with `reports/vt_table.csv`, nfet_01v8 Monte Carlo at four geometries compared with `reports/mismatch_geometries.csv` and its pooled pair ratio, the pfet_01v8_hvt gain deck compared with `reports/vt_gain.csv` and the step check on the Monte Carlo samples of pfet_01v8_hvt at 1 by 0.15 um, the nested run of nfet_01v8 alone compared with `reports/variance_sample.csv`, the nfet_01v8 table sample and its gate, the dfrtp_2 sigma check at its CI point with the study's N compared with `reports/cell_sigma.csv`, its full-grid sigma tables written into the fresh file where the study chose a source, and every committed Liberty file's sigma recomputed at its CI points within 1%, or for a file without sigma tables the winning fit there against `reports/cell_sigma.csv`, and the shift register's path gate of `zoma paths` on the committed files of tt), `signoff run signoff/zoma.toml` on the fresh dfrtp_2 file and the committed files of the other four cells, `zoma signoff-report` with the histograms of signoff's own comparisons, and the pending list printed |

`JOBS=N` sets the number of ngspice workers (default: the core count). The `zoma` command does the same work piece by piece, for example `zoma cells --nominal --cell sky130_fd_sc_hd__dfrtp_2 --corner tt --jobs 8` or `zoma lut --device nfet_01v8 --jobs 8`. `zoma vt` sweeps every geometry of the six devices and writes `reports/vt_table.csv` (doc/vt.rst). `zoma mc` runs the kit's Monte Carlo of the same grid and writes `reports/mismatch.csv` and `reports/mismatch_geometries.csv` (doc/mismatch.rst). `zoma gain` moves `delvto` by plus and minus 10 mV at every target size of the six devices, writes the extraction gain g = dVT/d(`delvto`) of each extractor to `reports/vt_gain.csv`, and checks the step sigma(VT)/g that the cell sigma takes at pfet_01v8_hvt 1 by 0.15 um against the `delvto` that the kit drew for the same Monte Carlo samples (doc/vt.rst). `zoma variance` runs the nested die run, splits each device's VT variance into global and local parts, gates its ratios with one family-wise bound and writes `reports/variance.csv` with the alpha-power propagation in its report (doc/variance.rst). `zoma sigma` steps each transistor's `delvto` in an orthogonal design at three points of each edge of a cell's clocked arcs, propagates each source's sigma(VT) over its extraction gain, runs the kit's Monte Carlo there, and judges the winning fit, the other fit and the measured sizes against it; from the first of the winning fit and the measured sizes that passes everywhere it runs the design at every point of each arc's index and writes the cell's Liberty file again with its `ocv_sigma` tables (doc/cells.rst). `zoma sigma --all` runs the five cells and alone writes `reports/cell_sigma.csv`. `zoma cells` runs the decks of every `--cell` in one pool, the constraint decks of the cells that `cells.toml` gives constraints with them, reruns each constraint table at its written value plus and minus 1 ps (`--no-constraints` leaves the constraint decks out, as the netlist fault's build does), and without `--nominal` runs `zoma sigma` after the nominal tables. `zoma paths` maps `designs/shift_register.v` with Yosys (`designs/shift_register.ys`) onto the Liberty files of `lib/tt/`, times it with OpenSTA (`sta/shift_register.tcl`), runs the same netlist at transistor level in ngspice, and fails when a register output's path delay is more than 10% from ngspice's; `zoma paths --mc` adds the chain's kit Monte Carlo beside OpenSTA's POCV path sigma, as a figure (doc/paths.rst). In the shift register, dfrtp_2, edfxtp_1 and dlxtp_1 are inferred and mapped by `dfflibmap`; sdfxtp_1 is instantiated because `dfflibmap` cannot infer a scan flip-flop, and dfbbp_1 is instantiated with SET_B and RESET_B from ports because inferring it adds set and clear priority logic that no written library can map. `zoma study --all` runs every built part and writes `reports/vt_table.csv` and `reports/study.txt`. While decks run, a command prints progress lines to standard error, about twenty in all (each batch of decks uses at most half of the lines left and always prints its last), such as `zoma lut: 12 of 40 decks, 9 simulated, 3 cached, 85 s, 410 CPU-s` (the ngspice user and system time of the decks simulated so far); a project error ends it with one line `zoma: MESSAGE` on standard error and exit status 1.

## Look-up tables

`zoma lut` writes one NumPy archive a device, `build/lut/DEVICE.npz`, in pygmid's key names and axis order: `ID`, `GM`, `GDS`, `GMB`, `CGG`, `CGS`, `CGD`, `STH` and `SFL` over (`L`, `VGS`, `VDS`, `VSB`), with `W`, `LBINS` (the model bins in L, upper edge excluded) and an `INFO` string that names the kit section, temperature, reference width, command and commit. The archives are bulk results and are not committed.

| axis | values |
|---|---|
| L | 10 points in every model bin of the device at W = 5 um, dense at the lower edge, the last just under the excluded upper edge |
| VGS | 0 to VDD in 25 mV steps |
| VDS | 0 to VDD in steps of 3.125, 6.25, 12.5, 25 and 50 mV, up to 12.5 mV, 50 mV, 0.1 V, 0.4 V and VDD in turn |
| VSB | 0 and 0.5 V, reverse bias relative to the source |

VDD is 1.8 V, and 5.0 V for nfet_g5v0d10v5. PMOS values are stored as magnitudes, with VGS, VDS and VSB as magnitudes too. ID, GM, GDS and GMB are the device's operating-point values. CGG, CGS and CGD are its intrinsic capacitances plus the overlap terms (CGG = cgg + cgso + cgdo + cgbo, CGS = cgso - cgs, CGD = cgdo - cgd). STH and SFL are in A^2/Hz. A point where ngspice gives a negative or NaN noise holds NaN in STH and SFL and is listed in the report.

`zoma.device.lookup.Table` reads an archive and interpolates in log L within one model bin (cubic where the bin has four points), cubic in VGS and VDS and linear in VSB, on the logarithm of each quantity where it is positive, over L, VGS and VSB at each VDS node first, so that the zeros at VDS = 0 do not turn the whole stencil to raw values. A request outside the table fails and is never extrapolated. `zoma.device.lookup.export_pygmid` writes the same data as a pickle for `pygmid.Lookup`; the tests use pygmid 1.2.12, the newest version on PyPI.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the package, with numpy, scipy, joblib, jinja2 and matplotlib; pytest and pygmid 1.2.12 for the tests |
| ngspice 45 | every simulation, one thread a run |
| Yosys 0.69 | maps the shift register onto the written Liberty files (`dfflibmap`) |
| OpenSTA 3.1.0 (`sta`) | times the shift register, with POCV off for the gate and on for the path sigma |
| `signoff` | the project's sign-off: it reads the Liberty files with OpenSTA and Yosys, simulates the kit's netlists again and judges every arc, the median against the kit's tables, the rebuilt sample and the planted faults |
| sky130A in `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), cell netlists, LEF and the hd Liberty headers |

`signoff` is a tool the project needs and does not own. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which holds every cell, corner, study part and fault not built yet. No release is cut while that list holds a row.

## Layout

| path | contents |
|---|---|
| `zoma/` | the command line (`cli.py`), the ngspice runner with its cache and commit stamp (`sim.py`), the propagation module (`propagation.py`), the errors (`errors.py`) |
| `zoma/device/` | the device study: sweeps, extractors and the VT table, extraction gains, Monte Carlo, mismatch fits, variance components, look-up tables |
| `zoma/cell/` | the cell half: cell descriptions, nominal tables, sigma sources, the orthogonal design, the sensitivities, the Monte Carlo check, the sigma grid and read-back, the committed-file checks, the Liberty writer |
| `zoma/report/` | the sections of `reports/study.txt`, device and cell apart |
| `designs/`, `sta/` | the shift register, its Yosys script and its OpenSTA Tcl |
| `zoma/kit/` | the kit readers: library sections and bins, the mismatch switch, process statistics, the hd Liberty header, cell netlists |
| `zoma/decks/` | SPICE deck templates |
| `zoma/cells.toml` | pins, functions, storage groups and arcs of the five cells |
| `signoff/` | `zoma.toml`, the locked `zoma.limits.toml`, `pending` |
| `lib/tt/`, `lib/ff/` | committed Liberty files |
| `reports/` | short committed reports |
| `tests/` | unit tests of `zoma/` and `zoma/kit/`; `device/`, `cell/` and `report/` hold the tests of those packages, a file a module; `cases/` (own inputs), `fixtures/` (inputs from elsewhere), `faults/` (deliberate test bugs) |
| `doc/` | reference manual and the design review table |
| `build/` | runs, cache, netlists and fresh Liberty files, never committed |

## Modules

| module | step |
|---|---|
| `zoma/device/sweeps.py` | the six devices, their geometry grids and the ID-VGS sweep decks |
| `zoma/device/vt.py` | the three extractors: constant current, peak gm, intrinsic with Ri |
| `zoma/device/vtable.py` | the VT table of every device, geometry and body bias, its `.meas` second simulation, `reports/vt_table.csv` |
| `zoma/device/gain.py` | the extraction gain dVT/d(`delvto`) and its step check, `reports/vt_gain.csv` |
| `zoma/device/montecarlo.py` | the replicate formula and the deck seeds |
| `zoma/device/mcrun.py` | the device Monte Carlo decks, sample VT, pair ratios, `reports/mismatch.csv` and `reports/mismatch_geometries.csv` |
| `zoma/device/mismatch.py` | the Pelgrom and three-term fits with AIC, the pooled pair ratio |
| `zoma/device/variance.py` | global and local variance components and their family-wise gate |
| `zoma/device/nested.py` | the nested die run, `reports/variance.csv` and the alpha-power inputs |
| `zoma/device/lookup.py` | the look-up table reader, its interpolation and the pygmid export |
| `zoma/device/lut.py` | the table grid, the sweep and point decks, the noise split and the table build |
| `zoma/device/lutgate.py` | the 2% gate at points off the grid, and pygmid as a peer reader |
| `zoma/device/lutcheck.py` | the second simulations and the thermal-noise hand check |
| `zoma/device/lutrun.py` | one table run of each device |
| `zoma/cell/cells.py` | the cell descriptions of `zoma/cells.toml` and the toggling states of each arc |
| `zoma/cell/nldm.py` | the nominal NLDM tables and pin capacitances |
| `zoma/cell/liberty.py` | the Liberty writer and the reader of its sigma tables |
| `zoma/cell/sources.py` | the three sources of per-transistor sigma, each over its extraction gain |
| `zoma/cell/orthogonal.py` | two-level orthogonal designs, main effects and central differences |
| `zoma/cell/checkpoints.py` | the check points and grid points of an arc's index, the slowest toggling state at each |
| `zoma/cell/sigmadeck.py` | the deck context and printed-value readers of the sigma decks |
| `zoma/cell/sensitivity.py` | the design and central-difference decks and the sensitivities they give |
| `zoma/cell/mccheck.py` | the cell Monte Carlo decks, the band, the verdicts and the regression on `delvto` |
| `zoma/cell/sigmacheck.py` | the three-point check of the three sources and the choice of one |
| `zoma/cell/sigmagrid.py` | the full-grid sensitivities and the read-back of the written tables |
| `zoma/cell/sigmafiles.py` | `reports/cell_sigma.csv`, and the committed files against a fresh propagation |
| `zoma/cell/pendingrows.py` | the `study:sigma` rows of `signoff/pending` against the verdicts |
| `zoma/cell/paths.py` | the shift register: Yosys, OpenSTA and ngspice arrivals, the 10% path gate and the path sigma figure |
| `zoma/report/device.py`, `zoma/report/cell.py` | the device and cell sections of `reports/study.txt` and their histograms |
| `zoma/report/study.py` | the head of `reports/study.txt` with what ran and the pending rows |
| `zoma/report/histogram.py` | the error histograms: fixed bin edges by kind, the bin table and the figure |
| `zoma/report/signoff.py` | the histograms of signoff's own comparisons, drawn from its data after `signoff run` |

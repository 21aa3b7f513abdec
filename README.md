# ZOMA

ZOMA characterises devices and sequential cells of the SkyWater sky130 kit in ngspice. It is written for the maintainer of a variability-aware delay engine: device reference data for five sky130 transistors (threshold voltage by three extractors, Pelgrom against the three-term mismatch model by AIC, global and local variance, gm/ID tables with noise), tied to five hd sequential cells, each written as one Liberty file with NLDM clock-to-Q tables and ocv_sigma tables.

Every number in its outputs comes from its own ngspice runs on the kit's models and transistor netlists. The kit's shipped Liberty is read only for its header (units, thresholds, slew derate, operating conditions, driver waveform) and as the reference that the tables are compared against.

Built today: the kit readers, the ngspice runner and its cache, the cell descriptions of all five cells, and the nominal CLK to Q tables and pin capacitances of sky130_fd_sc_hd__dfrtp_2 at tt. Everything else is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make study` | makes `.venv`, installs ZOMA and runs the default job: dfrtp_2 at tt, written to `build/lib/tt/` |
| `make test` | unit tests, the CI sample (dfrtp_2 at tt) rebuilt into `build/lib/tt/`, `signoff run signoff/zoma.toml`, and the pending list printed |

`JOBS=N` sets the number of ngspice workers (default: the core count). The `zoma` command does the same work piece by piece, for example `zoma cells --nominal --cell sky130_fd_sc_hd__dfrtp_2 --corner tt --jobs 8`.

## Tools

| tool | use |
|---|---|
| Python 3.11 | the package, with numpy, scipy, joblib, jinja2 and matplotlib |
| ngspice 45 | every simulation, one thread a run |
| `signoff` | the project's sign-off: it reads the Liberty files with OpenSTA and Yosys, simulates the kit's netlists again and judges every arc, the median against the kit's tables, the rebuilt sample and the planted faults |
| sky130A in `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), cell netlists, LEF and the hd Liberty headers |

`signoff` is a tool the project needs and does not own. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which holds every cell, corner, study part and fault not built yet. No release is cut while that list holds a row.

## Layout

| path | contents |
|---|---|
| `zoma/` | the package, one module a stage |
| `zoma/decks/` | SPICE deck templates |
| `zoma/cells.toml` | pins, functions, storage groups and arcs of the five cells |
| `signoff/` | `zoma.toml`, the locked `zoma.limits.toml`, `pending` |
| `lib/tt/` | committed Liberty files |
| `reports/` | short committed reports |
| `tests/` | unit tests, `cases/` (own inputs), `fixtures/` (inputs from elsewhere), `faults/` (deliberate test bugs) |
| `doc/` | reference manual and the design review table |
| `build/` | runs, cache, netlists and fresh Liberty files, never committed |

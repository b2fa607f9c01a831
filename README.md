# Glean

Glean characterises sequential standard cells of the IHP SG13G2 kit from their transistor netlists alone. It recognises the ports, storage, group, functions and arcs of each cell, measures every table value in its own ngspice runs, and writes Liberty. No seed library is read for values; the kit's Liberty header supplies units, thresholds and index grids.

## Before the commands

These must be on the machine first. `make` installs only the Python packages.

| needed | for |
|---|---|
| Python 3.11 (`python3.11`) | Glean itself, in a virtual environment that `make` creates |
| ngspice 45 with its shared library `libngspice` | every simulation, through ctypes |
| the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` set) | the cells' SPICE netlists, the device models and the Liberty header |
| OpenSTA (`sta`) and Yosys on `PATH` | reading the Liberty inside `signoff` |
| `signoff` on `PATH` | the project's sign-off, which `make check` runs |

## Commands

From the repository root:

| command | does |
|---|---|
| `make lib` | recognises the six cells, compares their arcs with the kit's, confirms every arc in ngspice, characterises their timing into `build/lib/tt/timing/glean_sg13g2_tt.lib`, and adds internal and hidden power to it with `glean addon`, which writes the default library, `build/lib/tt/glean_sg13g2_tt.lib`, with the six cells at tt |
| `make check` | runs the tests, recognises, compares and confirms the six cells, characterises a fixed sample of three cells afresh, checks the add-on's output against its seed with `glean check addon`, splices the sample into the committed library, runs `glean check constraints`, `glean check power` and `glean compare power` on all six cells and `signoff run signoff/glean.toml`, and prints `signoff/pending` and the run time of each part |

Both create a Python 3.11 virtual environment in `.venv` and install the package with its dependencies (numpy, scipy, networkx, lark, pytest) on first use. `.ci/run` installs the system packages it needs and calls `make check`.

`make lib` characterises all six cells, which took 24 minutes of wall time for the characterisation on 8 cores (8 workers) in the make release run on commit cae1204, and 192.2 CPU-minutes (`doc/reports/runtime.md`). On 2 cores it was not run; from its CPU time it takes about 100 minutes. `make check` took 15 minutes and 76.7 CPU-minutes on 8 cores in the clean-clone CI run on commit afb5caa, on a day when the machine was about twice as fast as on the day of the make release run on commit 240df01 (`doc/reports/runtime.md`).

The library that CI judges, `build/lib/tt/glean_sg13g2_tt.lib`, is the committed `lib/glean_sg13g2_tt.lib` with the groups of sg13g2_dlhq_1, sg13g2_lgcp_1 and sg13g2_dfrbp_2 replaced by fresh ones, because characterising all six cells takes more than CI's CPU budget. signoff's `[[rebuilt]]` item fails when a fresh group differs from the committed one by more than 1% or 0.5 ps. `make release` then characterises all six cells from an empty cache, writes `lib/glean_sg13g2_tt.lib` and runs the same checks, and must be run whenever a change moves a figure.

## Tools

| tool | use |
|---|---|
| ngspice 45 (`libngspice`) | every simulation, through ctypes |
| `signoff` | the project's sign-off of the written Liberty (kind `models`, configured in `signoff/glean.toml`) |
| OpenSTA (`sta`), Yosys | read the Liberty inside `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of figures and parts not met or not built yet, which `make check` prints at its end. It is to be expected while a row of that list names one of signoff's own items, and no release is cut while the list holds any row. The list's other rows are the project's own (parts not built yet, budgets missed), which signoff does not judge, so a run can end in `SIGNOFF PASS` while they stand, as it does now.

A command that is refused prints one line that names the input and what is wrong: exit status 2 for a usage error, checked before anything runs (such as `-j 0`, or `--corner ss`, which the kit ships but Glean does not build yet), and 1 for an error of an input, the kit or a run (such as `PDK_ROOT` unset). A traceback means a fault inside Glean. The commands take all six cells when none is given.

## Flow

| stage | command | writes |
|---|---|---|
| import and recognition | `glean discover CELL...` | `build/netlists/CELL.spice`, `build/discovery/CELL.json` |
| comparison with the kit's arc sets | `glean compare arcs CELL...` | `build/reports/arcs_vs_kit.md` |
| arc confirmation in ngspice | `glean confirm --corner tt -j N CELL...` | `build/confirm/tt/CELL.json`, `build/reports/confirm_tt.md` |
| characterisation: delays, transitions, capacitance and leakage, then constraints, into the timing-only library | `glean characterize --corner tt -j N CELL...` | `build/results/tt/CELL.json`, `build/results/tt/CELL.constraints.json`, `build/lib/tt/timing/glean_sg13g2_tt.lib` |
| internal and hidden power added to a timing-only library that Glean wrote, every other byte kept | `glean addon --corner tt -j N SEED.lib -o OUT.lib [CELL...]` | `OUT.lib`, the power entries of `build/results/tt/CELL.json` |
| the add-on's output against its seed | `glean check addon SEED.lib OUT.lib` | the counts of inserted groups and unchanged bytes |
| hidden power of characterised cells again, for a planted fault | `glean hidden --corner tt -j N CELL...` | the hidden power entries of `build/results/tt/CELL.json` |
| the libraries again from the results, with no simulation | `glean write --corner tt CELL...` | `build/lib/tt/timing/glean_sg13g2_tt.lib`, `build/lib/tt/glean_sg13g2_tt.lib` |
| constraints alone | `glean constrain --corner tt -j N CELL...` | `build/results/tt/CELL.constraints.json` |
| constraint check of the built library against direct runs | `glean check constraints --corner tt [--library FILE] -j N CELL...` | `build/checks/tt/constraints.json`, `build/reports/constraints_tt.md` |
| power check of the built library against direct runs | `glean check power --corner tt [--library FILE] -j N CELL...` | `build/checks/tt/power.json`, `build/reports/power_tt.md` |
| comparison of the built library's power tables with the kit's | `glean compare power --corner tt [--library FILE] [--kit-lib FILE] [--reason] CELL...` | `build/reports/power_vs_kit_tt.md`, `build/reports/power_vs_kit/CLASS.png` |
| sample cells into the committed library | `glean splice lib/glean_sg13g2_tt.lib build/lib/tt/glean_sg13g2_tt.lib -o build/lib/tt/glean_sg13g2_tt.lib CELL...` | `build/lib/tt/glean_sg13g2_tt.lib` |
| `report_dcalc` in OpenSTA on every timing group of the built library against Glean's own lookup | `glean check dcalc --corner tt [--library FILE]` | `build/checks/tt/dcalc/`, `build/reports/dcalc_tt.md` |
| the counter of `synth/counter.v` mapped by Yosys onto the built library alone | `glean map --corner tt [--library FILE]` | `build/synth/tt/counter_mapped.v` and the Yosys log |
| run time | `glean report runtime` | `build/reports/runtime_tt.md` |
| run time of `make check` by part | `glean report check` | `build/reports/check_tt.md` |
| timing decisions | `glean report timing` | `build/reports/timing_tt.md` |

The manual is in `doc/`. A sample of the written library is committed in `lib/`.

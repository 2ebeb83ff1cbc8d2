# lase

lase characterises the state-dependent leakage of standard cells and writes it as Liberty. It extracts each cell from the kit's layout with Magic, compares the extraction with the kit's netlist by netgen, simulates every input state with ngspice 45 in batch mode, computes every figure in Python from the raw files that ngspice writes, and writes Liberty that OpenSTA and Yosys read. The first kit is sky130A with the sky130_fd_sc_hd library. The reference manual and the project's table of the design review are in `doc/`.

## Requirements

| requirement | used by |
| --- | --- |
| Python 3.11 | lase itself |
| ngspice 45 | `lase leak`, `lase scale`, `lase fit`, `lase verify` |
| Magic 8.3 | `lase extract` |
| netgen | `lase lvs` |
| OpenSTA (`sta`) | `lase map`, the `report_power` check, tests and sign-off |
| Yosys | `lase map`, tests and sign-off |
| the process kit sky130A, in the folder named by `PDK_ROOT` | every command |
| `signoff` | sign-off |

`signoff` is the sign-off command. It is a tool that the project needs and does not contain. The last line that `signoff run` prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed stands on the pending list, `signoff/pending`.

## Use

Both commands run from the project root with `PDK_ROOT` set.

```
make sample
make test
```

`make sample` runs the main job on the sample cells. It first does all the set-up, which creates `.venv` with Python 3.11 and installs lase and its test packages from PyPI. It then extracts the six seed cells (nor4_1, a2111oi_2, mux2i_1, clkinv_8, ebufn_2 and dlxtp_1), compares them with the kit by `lase lvs`, runs `lase leak --corner tt --temp 25,110` on the six cells, runs the analyses `lase minstate`, `lase fit nfet_01v8 nfet_01v8_lvt pfet_01v8`, `lase predict` and `lase kitgap` on them, derives the corner tt_085C_1v65 by `lase scale --temp 85 --vdd 1.65`, checks every state of the written libraries by `lase verify`, proves the round trip of every written library and fragment by `lase parse --round-trip`, and maps a design with each written library by `lase map`.

`make test` does the same set-up and then runs the tests with pytest, a compile of every source with warnings as errors, the sample build, and `signoff run signoff/lase.toml`, in that order. CI runs `.ci/run`, which checks that every tool above is on the machine, prints the pending list and runs `make test`.

`make pytest` runs the tests alone, as `make test` does, on two pytest-xdist workers. The Makefile fixes the count, `TEST_WORKERS`, at the two cores of CI. Each worker keeps its own build and cache folders, and its lase calls run at most as many tools at once as the machine's cores divided by the worker count, so that the workers together run no more ngspice processes than the machine has cores. A worker takes whole groups of tests. The tests that use the parsed shipped tt library, or the `leaked` or `clean` build of `tests/conftest.py`, form one group for each, and every other test is grouped with its file, so that no costly fixture is built twice in a run. `.venv/bin/python -m pytest` runs the tests in one process with every core.

`make bench` times the leakage, latch and capacitance decks with an empty cache, once with the model files that their netlists need and once with the kit's whole tt section, then `lase scale` and the second simulation with an empty cache, `lase leak` from the cache, the parse and write of the shipped tt library beside OpenSTA's `read_liberty` of it, and each step of `make test`, and writes `reports/bench.md`.

`make liberty-samples` copies the libraries that the last `make sample` wrote into `lib/`, where they are committed as samples of lase's output. signoff compares them with each new build.

## Commands

Every command takes `--kit` (default `sky130_fd_sc_hd`), `--build` (default `build`) and `--jobs` (default the machine's cores) before the command name. `--jobs` is the most tool runs, ngspice, Magic or netgen, that the command runs at once, and takes a positive whole number. An error prints one line and exits with status 1, and an argument error (an unknown command or option, or an option value of the wrong form or range) prints one line and exits with status 2. Every command refuses an unknown kit. Before it runs any tool or writes any file, it also refuses an output path that lies in the results store `build/results`, names one of its inputs or another output of the same run, or cannot be written because a file or folder stands in its place (the reference manual, Output paths). Ctrl-C stops a command with status 130 and SIGTERM with status 143, after stopping the tools it runs, and a signal that arrives while `lase leak` or `lase scale` writes its files takes effect once every file is in place.

| command | reads | writes |
| --- | --- | --- |
| `lase extract CELL...` | kit layout, Magic start-up file, kit CDL | `build/extracted/CELL.spice`, Magic's files in `build/extract/CELL/` |
| `lase lvs` | every netlist in `build/extracted/`, kit SPICE netlist and CDL, kit netgen setup | `build/lvs/CELL/report.txt` and `result.json`, and exits with status 1 on any mismatch |
| `lase leak [CELL...]` | extracted netlists with a passing `lase lvs` result, kit CDL and LEF, header and leakage tables of the shipped tt Liberty, device models | results store, Liberty fragments and libraries, kit comparison report |
| `lase scale --temp T --vdd V [CELL...]` | extracted netlists with a passing `lase lvs` result, the nominal rows and kit comparison of the results store, device models | the derived corner's rows in the results store, its Liberty fragments and library, `reports/scale_CORNER.md` and `.png` |
| `lase merge FRAGMENT... -o OUT` | Liberty fragments of one corner | one Liberty library |
| `lase merge --corner NAME` | `build/fragments/NAME/*.lib` | `build/lib/NAME/KIT__NAME.lib` |
| `lase parse FILE...` | Liberty files | a summary of each file, and with `--round-trip` a check that a written copy parses back equal |
| `lase write FILE -o OUT` | one Liberty file | the parsed file written back, checked equal |
| `lase subset FILE CELL... -o OUT` | one Liberty file | its header and the named cells |
| `lase map [LIBRARY...]` | written libraries (default `build/lib/*/*.lib`), the designs of `tests/cases/mapping/` | `build/map/LIBRARY/DESIGN/` with Yosys's and OpenSTA's scripts, logs and mapped netlist, and `build/map/mapping.csv` |
| `lase minstate [CELL...]` | the results store, the extracted netlists of its cells, cell table | the lowest- and highest-leakage states of each cell and corner with the all-inputs-high and all-inputs-low states, as a table or with `--csv` as CSV, and with `--report FILE` a Markdown report |
| `lase fit [MODEL...]` | the results store, the extracted netlists of its cells, device models | `build/results/fits.csv`, `reports/fit.md` and one `reports/fit_MODEL.png` per model |
| `lase predict CELL...` | the results store with its fits, extracted netlists, cell table | each stored state with a stack of two off devices, predicted by the domino paper's eq. 21 against the channel current, and with `--report FILE` a Markdown report |
| `lase kitgap [CELL...]` | the results store with its fits, extracted netlists, cell table, the shipped tt 25 C leakage tables | the shipped value over our part per device class and cell, and with `--report FILE` a Markdown report with a PNG beside it |
| `lase verify [LIBRARY...]` | written libraries (default `build/lib/*/*.lib`), extracted netlists with a passing `lase lvs` result, device models, cell table | `build/verify/states.csv` and `build/verify/capacitance.csv`, and exits with status 1 on any state off its Liberty value by more than 1% or 1e-18 A, any pin capacitance off by more than 1%, or a `cell_leakage_power` that is not the mean of its states within 1% |

`lase leak` takes `--corner` (process, default `tt`), `--temp` (default `25,110`), `--vdd` (default the shipped header's nominal voltage), `--reports` (default `reports`) and `--from-store`, which writes Liberty from the results store without simulating, after the same checks as a fresh run. With no cell named it runs the six seed cells. Besides leakage it measures the capacitance of every input and three-state output. It refuses a netlist that `lase lvs` has not matched in its present form. It refuses a temperature outside the model temperature range of the kit record, and notes on standard error and in each library's first comment a temperature or supply outside the span of the kit's shipped corners. A run builds and checks every file it writes, the store files, fragments, libraries and kit report, before it writes any, so a run that fails changes none of them. Two runs on one build folder take turns on the lock `build/results/.lock`.

`lase scale` takes `--temp` and `--vdd` (one corner, both required), `--corner` and `--reports`. It simulates every state of each cell on a grid of 10 C by 0.1 V around the corner, interpolates the logarithm of each state's leakage to the corner, and checks the interpolation at the corner and four other points that are not grid points, by 5% or 5 pA and, at the corner, by 1%. A cell that misses is run again on a grid of 2 C by 20 mV centred on the corner. The derived library holds the cells that pass this check and the kit comparison, with the interpolated values.

## Outputs

| path | content |
| --- | --- |
| `build/extracted/CELL.spice` | extracted netlist with parasitic capacitance, ports in the CDL's order |
| `build/lvs/CELL/` | compared copy of the netlist, netgen report, reference subcircuit, setup and log, and `result.json` with the verdict and the netlist's SHA-256 |
| `build/cache/KEY/` | deck, copied netlist, raw file, log and `done.json` with the raw file's SHA-256, of one ngspice run |
| `build/results/leakage.csv` | one row per cell, state, corner and output condition, with every terminal's current and the power parts |
| `build/results/functions.csv` | derived function and `three_state` of every output |
| `build/results/kitcheck.csv` | kit comparison median of each cell and whether it passed |
| `build/results/gate_current.csv` | gate current of each device model, biased on and off |
| `build/results/fits.csv` | the slope, DIBL and off-current fits of each device model, geometry, supply and temperature, with their ranges |
| `build/results/capacitance.csv` | charge and capacitance of every edge of every measured pin in every side state |
| `build/results/scale.csv` | one row per cell, state, output condition and point of a `lase scale` run, grid points and check points |
| `build/results/scale_capacitance.csv` | the capacitance edges of `lase scale` at its grid points |
| `build/results/scale_checks.csv` | every state at every check point of `lase scale`, interpolated against direct, with its error, bound and verdict |
| `build/verify/states.csv` | every state checked by `lase verify`, with its Liberty and simulated power |
| `build/verify/capacitance.csv` | every written pin capacitance checked by `lase verify`, with its Liberty and simulated figures |
| `build/map/mapping.csv` | each library with the designs it maps and their cells, or the reason it maps none |
| `build/fragments/CORNER/CELL.lib` | one cell at one corner |
| `build/lib/CORNER/sky130_fd_sc_hd__CORNER.lib` | the library of one corner |
| `reports/kit_tt_025C.md`, `reports/kit_tt_025C.png` | kit comparison table, with the states each power part dominates, and a figure of each state's log ratio of our power to the shipped value, coloured by the part that dominates it, for every cell in the store at tt 25 C |
| `reports/minstate.md` | the sleep-state table of the sample cells at 25 C and 110 C, beside the domino paper's choice |
| `reports/fit.md`, `reports/fit_MODEL.png` | the device fits and a plot of each model's sweeps with its fits |
| `reports/predict.md` | the stack prediction of every state with a stack of two off devices, beside the domino paper's Table 1 |
| `reports/kit_gap.md`, `reports/kit_gap.png` | the shipped tt 25 C tables over our parts per device class and cell |
| `reports/scale_CORNER.md`, `reports/scale_CORNER.png` | the check of a derived corner, per cell, state and check point, and a plot of the relative error at each check point |
| `lib/sky130_fd_sc_hd__CORNER.lib` | committed samples of the written libraries, copied from `build/lib/` by `make liberty-samples` and compared with each build by signoff |
| `build/signoff/lase/report.json` | signoff's verdict and items |

## Open items

Parts of the plan that are not built yet, cells left out of the libraries with their measured error, and sign-off items not met each stand as a row in `signoff/pending`. CI prints the list before the tests.

## Python packages

lase needs numpy, scipy, pandas, spicelib, liberty-parser, matplotlib and tqdm, and its tests need pytest and pytest-xdist. All are installed from PyPI by the set-up. Only packages that lase or its tests import are installed from a registry. No linter is installed. `make test` lints by compiling every source with warnings as errors after the tests. liberty-parser is pinned to 0.0.29. That version parses Liberty with a lexer and parser of its own rather than with lark, which the lase architecture assumed. It still installs lark, which only its boolean function module uses, and lase does not import that module.

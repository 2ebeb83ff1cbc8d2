# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.0 | 4.6 |
| lase lvs of the six seed cells | 0.6 | 0.5 |
| leakage decks of the five combinational cells (5 decks), empty cache | 2.5 | 3.9 |
| the same with the whole tt section, empty cache | 26.6 | 48.5 |
| latch decks of dlxtp_1, one per stored value (2 decks), empty cache | 0.5 | 0.7 |
| the same with the whole tt section, empty cache | 8.5 | 16.0 |
| capacitance decks of every input, one per cell and pin (19 decks), empty cache | 21.5 | 41.8 |
| the same with the whole tt section, empty cache | 88.9 | 169.4 |
| lase leak of the six cells, the decks above from the cache | 10.6 | 13.2 |
| the same, every deck from the cache | 9.8 | 12.2 |
| lase minstate of the six cells | 3.8 | 5.7 |
| fit decks of four models at 25 C and 110 C, one model load a deck, empty cache | 0.7 | 1.0 |
| lase fit of the four models and dlxtp_1's special_nfet_01v8, with its report and five plots, empty cache | 11.6 | 14.4 |
| lase predict of the six cells | 4.8 | 6.7 |
| lase kitgap of the six cells | 5.5 | 7.3 |
| lase scale --temp 85 --vdd 1.65 of the six cells, both grids with their check points, empty cache | 23.7 | 74.2 |
| lase verify of all six cells at two corners (14 state and 14 capacitance decks), empty cache | 24.5 | 74.3 |
| lase verify of the written libraries, every deck from the cache | 7.4 | 12.8 |
| capacitance decks of that second simulation (14 decks, 278 transients), empty cache | 26.9 | 47.7 |

The architecture plans 60 s of CPU for the leakage of six cells, 210 s for the capacitance decks and 150 s for the
second simulation of six cells at two corners. The second simulation of all six cells reads libraries that the
benchmark writes from the store with no cell left out, for timing only. Its capacitance decks are timed once
more on their own, in a cache of their own, so that they start from an empty cache. The deck groups run two
decks at once, as on the two cores of CI. The commands run as many at once as this machine has cores,
8, so their CPU time includes the slowing of each run by the others and is larger than that of
the same runs two at a time. The leakage and capacitance decks are timed twice, once with the model files
that their netlists need and once with the whole tt section of the kit's model library, and every plot of the
two runs must be bit-identical. lase scale runs the coarse grid, 80 and 90 C by 1.60 and 1.70 V, and the
fine grid, 84 and 86 C by 1.64 and 1.66 V, for every cell that misses on the coarse one, each with five check
points. The architecture plans 60 s of CPU for the fits and the scale grid together. The fit decks of the four
models are timed alone, two at a time, and then lase fit runs them again in an empty cache of the build, with
the fifth model that dlxtp_1's netlist brings, its report and one plot per model.

## Liberty

The shipped tt library of sky130_fd_sc_hd (12.8 MB) is read by liberty-parser in one
process and by OpenSTA in another, one after the other in the same run. Peak memory is the resident size of
each whole process, the Python interpreter and the file's text included.

| step | s | peak MB |
| --- | ---: | ---: |
| liberty-parser parse | 13.9 | 215 |
| liberty-parser write | 0.7 | |
| OpenSTA read_liberty | 0.8 | 49 |
| parse over read_liberty | 17.8 times | |
| lase parse --round-trip, wall and CPU | 40.1 and 40.6 | |

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run. The sample
build runs in a copy with an empty build folder, as on a clean clone. pytest and signoff run in the project,
signoff on the build folder as earlier runs left it.

`make pytest` runs `.venv/bin/python -m pytest -q -n 2 --dist loadgroup`. Each pytest-xdist worker runs at most its share of the cores' tools
at once. pytest took 268.5 s of wall time here, against 398 s in one process that the issue Repairs
of the fourth review gives in its section CI time, from the second of two clean-clone CI runs on a loaded machine.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest as `make pytest` runs it | 268.5 | 675.1 |
| make sample in a copy with an empty build folder | 85.6 | 217.8 |
| signoff run signoff/lase.toml | 42.4 | 89.8 |
| sum | 396.6 | 982.6 |

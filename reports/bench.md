# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.1 | 5.0 |
| lase lvs of the six seed cells | 0.6 | 0.5 |
| leakage decks of the five combinational cells (5 decks), empty cache | 4.8 | 5.9 |
| the same with the whole tt section, empty cache | 27.0 | 48.5 |
| latch decks of dlxtp_1, one per stored value (2 decks), empty cache | 0.5 | 0.7 |
| the same with the whole tt section, empty cache | 10.9 | 20.8 |
| capacitance decks of every input, one per cell and pin (19 decks), empty cache | 23.2 | 44.5 |
| the same with the whole tt section, empty cache | 99.0 | 185.8 |
| lase leak of the six cells, the decks above from the cache | 10.3 | 12.8 |
| the same, every deck from the cache | 9.2 | 11.4 |
| lase scale --temp 85 --vdd 1.65 of the six cells, both grids with their check points, empty cache | 21.5 | 74.9 |
| lase verify of all six cells at two corners (14 state and 14 capacitance decks), empty cache | 23.6 | 75.5 |
| lase verify of the written libraries, every deck from the cache | 7.5 | 13.2 |
| capacitance decks of that second simulation (14 decks, 278 transients), empty cache | 23.6 | 42.0 |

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
points. The architecture plans 60 s of CPU for the fits and the scale grid together.

## Liberty

The shipped tt library of sky130_fd_sc_hd (12.8 MB) is read by liberty-parser in one
process and by OpenSTA in another, one after the other in the same run. Peak memory is the resident size of
each whole process, the Python interpreter and the file's text included.

| step | s | peak MB |
| --- | ---: | ---: |
| liberty-parser parse | 7.7 | 219 |
| liberty-parser write | 0.4 | |
| OpenSTA read_liberty | 0.5 | 49 |
| parse over read_liberty | 16.6 times | |
| lase parse --round-trip, wall and CPU | 25.4 and 26.3 | |

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run. The sample
build runs in a copy with an empty build folder, as on a clean clone. pytest and signoff run in the project,
signoff on the build folder as earlier runs left it.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 326.4 | 399.4 |
| make sample in a copy with an empty build folder | 47.3 | 163.7 |
| signoff run signoff/lase.toml | 36.5 | 93.4 |
| sum | 410.2 | 656.5 |

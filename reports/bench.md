# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.2 | 4.8 |
| lase lvs of the six seed cells | 0.6 | 0.5 |
| leakage decks of the five combinational cells (5 decks), empty cache | 30.0 | 54.7 |
| latch decks of dlxtp_1, one per stored value (2 decks), empty cache | 10.5 | 19.2 |
| capacitance decks of every input, one per cell and pin (19 decks), empty cache | 122.9 | 271.3 |
| lase leak of the six cells, the decks above from the cache | 30.6 | 41.1 |
| the same, every deck from the cache | 17.6 | 22.4 |
| lase verify of all six cells at two corners (14 state and 14 capacitance decks), empty cache | 67.6 | 432.6 |
| lase verify of the written libraries, every deck from the cache | 6.8 | 10.2 |
| capacitance decks of that second simulation (14 decks, 278 transients), empty cache | 53.7 | 128.3 |

The architecture plans 60 s of CPU for the leakage of six cells, 210 s for the capacitance decks and 150 s for the
second simulation of six cells at two corners. The second simulation of all six cells reads libraries that the
benchmark writes from the store with no cell left out, for timing only. Its capacitance decks are timed once
more on their own, in a cache of their own, so that they start from an empty cache. The deck groups run two
decks at once, as on the two cores of CI. The commands run as many at once as this machine has cores,
8, so their CPU time includes the slowing of each run by the others and is larger than that of
the same runs two at a time.

## Liberty

The shipped tt library of sky130_fd_sc_hd (12.8 MB) is read by liberty-parser in one
process and by OpenSTA in another, one after the other in the same run. Peak memory is the resident size of
each whole process, the Python interpreter and the file's text included.

| step | s | peak MB |
| --- | ---: | ---: |
| liberty-parser parse | 12.2 | 212 |
| liberty-parser write | 0.6 | |
| OpenSTA read_liberty | 0.9 | 49 |
| parse over read_liberty | 14.1 times | |
| lase parse --round-trip, wall and CPU | 30.3 and 31.2 | |

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run. The sample
build runs in a copy with an empty build folder, as on a clean clone. pytest and signoff run in the project,
signoff on the build folder as earlier runs left it.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 734.7 | 1176.5 |
| make sample in a copy with an empty build folder | 112.5 | 577.2 |
| signoff run signoff/lase.toml | 48.6 | 197.9 |
| sum | 895.8 | 1951.6 |

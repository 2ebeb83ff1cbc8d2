# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.3 | 5.3 |
| lase lvs of the six seed cells | 0.8 | 0.6 |
| leakage decks of the five combinational cells (5 decks), empty cache | 31.1 | 54.8 |
| latch decks of dlxtp_1, one per stored value (2 decks), empty cache | 9.5 | 18.0 |
| capacitance decks of every input, one per cell and pin (19 decks), empty cache | 102.6 | 234.5 |
| lase leak of the six cells, the decks above from the cache | 23.9 | 33.9 |
| the same, every deck from the cache | 13.5 | 18.4 |
| lase verify of all six cells at two corners (14 decks), empty cache | 22.9 | 134.9 |
| lase verify of the written libraries, every deck from the cache | 3.8 | 6.4 |

The architecture plans 60 s of CPU for the leakage of six cells, 210 s for the capacitance decks and 150 s for the
second simulation of six cells at two corners. The second simulation of all six cells reads libraries that the
benchmark writes from the store with no cell left out, for timing only. The deck groups run two decks at once,
as on the two cores of CI. The commands run as many at once as this machine has cores, 8, so their
CPU time includes the slowing of each run by the others and is larger than that of the same runs two at a time.

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run. The sample
build runs in a copy with an empty build folder, as on a clean clone. pytest and signoff run in the project,
signoff on the build folder as earlier runs left it.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 365.9 | 673.2 |
| make sample in a copy with an empty build folder | 136.7 | 866.4 |
| signoff run signoff/lase.toml | 34.3 | 82.3 |
| sum | 536.9 | 1621.9 |

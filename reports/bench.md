# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.0 | 4.6 |
| leakage of the five sample cells, empty cache | 20.1 | 71.3 |
| the same, every deck from the cache | 7.6 | 9.2 |
| lase lvs of the six seed cells | 0.6 | 0.5 |

The architecture plans 60 s of CPU for the leakage of six cells with one model load per cell deck.

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 82.2 | 84.1 |
| make sample (extraction and leakage, cache as left by earlier runs) | 8.6 | 13.8 |
| lase lvs | 0.4 | 0.4 |
| signoff run signoff/lase.toml | 14.2 | 22.0 |
| sum | 105.4 | 120.3 |

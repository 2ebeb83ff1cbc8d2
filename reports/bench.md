# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.1 | 5.1 |
| leakage of the five sample cells, empty cache | 20.4 | 71.4 |
| the same, every deck from the cache | 7.8 | 9.4 |
| lase lvs of the six seed cells | 0.5 | 0.4 |

The architecture plans 60 s of CPU for the leakage of six cells with one model load per cell deck.

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 61.9 | 63.6 |
| make sample (extraction and leakage, cache as left by earlier runs) | 24.2 | 61.1 |
| lase lvs | 0.6 | 0.5 |
| signoff run signoff/lase.toml | 15.1 | 23.7 |
| sum | 101.8 | 148.8 |

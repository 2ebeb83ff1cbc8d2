# Benchmark

Written by scripts/bench.py (`make bench`) on a machine with 8 cores.
CPU time is that of the command and all its children. Each ngspice run uses one thread.

## Leakage flow

| step | wall s | CPU s |
| --- | ---: | ---: |
| extraction of the six seed cells | 1.1 | 4.6 |
| lase lvs of the six seed cells | 0.5 | 0.4 |
| leakage of the five sample cells, empty cache | 16.9 | 60.5 |
| the same, every deck from the cache | 6.5 | 8.1 |

The architecture plans 60 s of CPU for the leakage of six cells with one model load per cell deck.

## Continuous integration

The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run.

| step | wall s | CPU s |
| --- | ---: | ---: |
| pytest | 132.7 | 193.6 |
| make sample (extraction, LVS and leakage, cache as left by earlier runs) | 20.4 | 68.7 |
| signoff run signoff/lase.toml | 32.7 | 52.3 |
| sum | 185.8 | 314.6 |

# CI cost

Written by `scripts/cost/ci_cost.py` (`make ci-cost-update`) from one `make test` run on this machine (8 cores, library of 3 cells: yokecells__c2_1, yokecells__gsrf2_1, yokecells__tie_1). Core-seconds are the sum of single-threaded job times (the block flow's counted with its 2 cores).

## Wall time

| part | wall s |
|---|---|
| build (`make -j8 all`) | 955 |
| tests (pytest-xdist, 8 workers, a group per test file and cell) | 522 |
| total | 1477 |

## Build stages (core-seconds)

| stage | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|
| characterization | 1975.9 | 1013.7 | 1303.4 | 1652.2 | 85.4 |
| generation | 0.0 | 0.4 | 0.1 | 1.0 | 0.0 |
| other | 20.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| report | 0.0 | 15.3 | 21.1 | 23.9 | 0.9 |
| sign-off | 0.0 | 47.9 | 49.3 | 45.2 | 49.0 |
| simulation | 0.0 | 124.6 | 48.5 | 272.8 | 52.7 |
| tools | 57.7 | 0.0 | 0.0 | 0.0 | 0.0 |
| views | 2.7 | 5.1 | 5.0 | 4.9 | 5.5 |

## Tests (core-seconds per test file)

| file | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|
| test_block | 147.6 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_calibration | 11.3 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_cells | 3.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_damage_layout | 0.0 | 75.6 | 75.7 | 85.6 | 65.4 |
| test_drc | 0.0 | 63.8 | 67.8 | 65.2 | 58.3 |
| test_generator | 16.8 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_lef | 0.3 | 0.4 | 0.4 | 0.4 | 0.3 |
| test_liberty | 0.9 | 3.6 | 4.3 | 4.4 | 2.1 |
| test_lvs | 0.0 | 0.3 | 0.4 | 0.3 | 0.4 |
| test_nokit | 0.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_procedures | 0.0 | 60.8 | 0.0 | 106.3 | 76.2 |
| test_report | 1.0 | 16.7 | 31.0 | 18.3 | 0.7 |
| test_resim | 1.0 | 288.5 | 292.8 | 518.9 | 53.8 |
| test_sim | 0.7 | 207.8 | 282.2 | 302.9 | 38.4 |
| test_spec | 0.2 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_xor | 10.8 | 5.1 | 4.4 | 6.0 | 4.8 |

Longest test group (one worker): `test_resim @ yokecells__gsrf2_1`, 519 s.

## One more cell, and the 40-cell library

- Library-wide work (tools, block, kit checks, tests of no one cell): 2250 core-s.
- One more cell (mean of the cells above: build and tests): 1930 core-s (yokecells__c2_1 2186, yokecells__gsrf2_1 3108, yokecells__tie_1 494).
- Longest chain that cannot be split: build 1160 s (one cell's steps in order, after the tools), tests 519 s (the longest test group).

| cells | cores | projected wall s | projected wall min |
|---|---|---|---|
| 3 | 8 | 1678 | 28.0 |
| 3 | 2 | 4019 | 67.0 |
| 40 | 8 | 9929 | 165.5 |
| 40 | 2 | 39715 | 661.9 |

Check of the model on this run itself: measured 1477 s, projected 1678 s (the model assumes the cores stay busy and leaves out the set-up before the build). The largest per-cell costs, in core-s: build characterization 1014, tests test_resim 288, tests test_sim 208, build simulation 125.

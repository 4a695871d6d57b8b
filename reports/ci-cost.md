# CI cost

Written by `scripts/cost/ci_cost.py` (`make ci-cost-update`) from one `make test` run on this machine (8 cores, library of 4 cells: yokecells__c2_1, yokecells__gc2b_1, yokecells__gsrf2_1, yokecells__tie_1). Core-seconds are the sum of single-threaded job times (the block flow's counted with its 2 cores).

## Wall time

| part | wall s |
|---|---|
| build (`make -j8 all block`) | 742 |
| tests (pytest-xdist, 8 workers, a group per test file and cell) | 413 |
| total | 1155 |

## Build stages (core-seconds)

| stage | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gc2b_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|---|
| block | 150.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| characterization | 940.0 | 600.2 | 510.7 | 1074.5 | 780.1 | 35.5 |
| generation | 0.0 | 1.6 | 0.1 | 5.7 | 0.7 | 0.0 |
| other | 11.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| report | 0.0 | 12.1 | 15.5 | 19.5 | 12.7 | 0.6 |
| sign-off | 0.0 | 24.3 | 23.2 | 26.6 | 24.0 | 23.5 |
| simulation | 0.0 | 148.1 | 24.7 | 439.8 | 102.1 | 25.8 |
| tools | 33.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| views | 3.9 | 3.3 | 3.1 | 3.7 | 2.6 | 3.8 |

## Tests (core-seconds per test file)

| file | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gc2b_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|---|
| test_block | 12.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_calibration | 6.4 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_cells | 4.7 | 0.1 | 0.1 | 0.1 | 0.1 | 0.0 |
| test_damage_layout | 0.0 | 83.7 | 79.8 | 128.7 | 50.1 | 76.1 |
| test_drc | 0.0 | 49.4 | 40.3 | 62.4 | 36.7 | 58.2 |
| test_generator | 34.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_lef | 1.8 | 1.7 | 2.4 | 1.1 | 2.6 | 0.9 |
| test_liberty | 3.4 | 5.3 | 5.3 | 4.5 | 6.2 | 5.1 |
| test_lvs | 0.0 | 6.8 | 8.3 | 9.0 | 8.0 | 2.0 |
| test_nokit | 12.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_procedures | 0.0 | 111.1 | 0.2 | 306.7 | 86.4 | 51.0 |
| test_report | 0.5 | 18.9 | 19.8 | 32.8 | 22.2 | 0.7 |
| test_resim | 6.8 | 274.4 | 314.9 | 343.7 | 409.8 | 29.0 |
| test_sim | 0.8 | 145.3 | 154.2 | 210.6 | 186.7 | 29.8 |
| test_spec | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_xor | 7.9 | 10.6 | 14.2 | 7.6 | 4.8 | 15.7 |

Longest test group (one worker): `test_resim @ yokecells__gsrf2_1`, 410 s.

## One more cell, and the 40-cell library

- Library-wide work (tools, block, kit checks, tests of no one cell): 1231 core-s.
- One more cell (mean of the cells above: build and tests): 1497 core-s (yokecells__c2_1 1217, yokecells__gc2b_1 2677, yokecells__gsrf2_1 1736, yokecells__tie_1 358).
- Longest chain that cannot be split: build 1024 s (one cell's steps in order, after the tools), tests 410 s (the longest test group).

| cells | cores | projected wall s | projected wall min |
|---|---|---|---|
| 4 | 8 | 1434 | 23.9 |
| 4 | 2 | 3609 | 60.1 |
| 40 | 8 | 7638 | 127.3 |
| 40 | 2 | 30551 | 509.2 |

Check of the model on this run itself: measured 1155 s, projected 1434 s (the model assumes the cores stay busy and leaves out the set-up before the build). The largest per-cell costs, in core-s: build characterization 600, tests test_resim 274, build simulation 148, tests test_sim 145.

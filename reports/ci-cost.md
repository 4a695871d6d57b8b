# CI cost

Written by `scripts/cost/ci_cost.py` (`make ci-cost-update`) from one `make test` run on this machine (8 cores, library of 3 cells: yokecells__c2_1, yokecells__gsrf2_1, yokecells__tie_1). Core-seconds are the sum of single-threaded job times (the block flow's counted with its 2 cores).

## Wall time

| part | wall s |
|---|---|
| build (`make -j8 all`) | 177 |
| tests (pytest-xdist, 8 workers, a group per test file and cell) | 167 |
| total | 344 |

## Build stages (core-seconds)

| stage | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|
| characterization | 0.0 | 173.7 | 192.1 | 309.0 | 20.1 |
| generation | 0.0 | 0.0 | 0.1 | 0.1 | 0.0 |
| other | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| report | 0.0 | 2.9 | 4.7 | 3.5 | 0.4 |
| sign-off | 0.0 | 16.9 | 16.3 | 17.8 | 16.4 |
| simulation | 0.0 | 27.8 | 13.2 | 55.6 | 14.7 |
| tools | 19.9 | 0.0 | 0.0 | 0.0 | 0.0 |
| views | 0.2 | 1.8 | 2.0 | 1.7 | 1.7 |

## Tests (core-seconds per test file)

| file | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|
| test_block | 63.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_cells | 1.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_damage_layout | 0.0 | 26.6 | 25.8 | 27.0 | 27.1 |
| test_drc | 0.0 | 24.5 | 23.7 | 24.4 | 25.3 |
| test_generator | 0.4 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_lef | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| test_liberty | 0.2 | 1.3 | 1.7 | 1.6 | 0.7 |
| test_lvs | 0.0 | 0.2 | 0.2 | 0.2 | 0.2 |
| test_nokit | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_procedures | 0.0 | 20.5 | 0.0 | 35.1 | 26.5 |
| test_report | 0.3 | 3.9 | 5.1 | 6.4 | 0.1 |
| test_resim | 0.5 | 90.3 | 89.8 | 164.6 | 16.3 |
| test_sim | 0.4 | 65.0 | 89.9 | 94.2 | 11.0 |
| test_spec | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_xor | 5.0 | 1.7 | 1.9 | 1.6 | 1.6 |

Longest test group (one worker): `test_resim @ yokecells__gsrf2_1`, 165 s.

## One more cell, and the 40-cell library

- Library-wide work (tools, block, kit checks, tests of no one cell): 92 core-s.
- One more cell (mean of the cells above: build and tests): 457 core-s (yokecells__c2_1 467, yokecells__gsrf2_1 743, yokecells__tie_1 162).
- Longest chain that cannot be split: build 233 s (one cell's steps in order, after the tools), tests 165 s (the longest test group).

| cells | cores | projected wall s | projected wall min |
|---|---|---|---|
| 3 | 8 | 398 | 6.6 |
| 3 | 2 | 732 | 12.2 |
| 40 | 8 | 2298 | 38.3 |
| 40 | 2 | 9191 | 153.2 |

Check of the model on this run itself: measured 344 s, projected 398 s (the model assumes the cores stay busy and leaves out the set-up before the build). The largest per-cell costs, in core-s: build characterization 174, tests test_resim 90, tests test_sim 65, build simulation 28.

A run of the same tree on 2 cores (`taskset`, nproc 2): measured build 372 s + tests 467 s = 839 s, projected 732 s.

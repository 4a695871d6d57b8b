# CI cost

Written by `scripts/cost/ci_cost.py` (`make ci-cost-update`) from one `make test` run of commit 1739b86 with `nproc` = 2 (library of 4 cells: yokecells__c2_1, yokecells__gc2b_1, yokecells__gsrf2_1, yokecells__tie_1). Core-seconds are the sum of single-threaded job times (the block flow's counted with its 2 cores).

## Wall time

| part | wall s |
|---|---|
| build (`make -j2 all block`) | 1341 |
| tests (pytest-xdist, 2 workers, a group per test file and cell) | 749 |
| total | 2090 |
| the whole `.ci/run` (install, tool checks, GAPS.md, `make test`) | 2098 |

## Build stages (core-seconds)

| stage | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gc2b_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|---|
| block | 387.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| characterization | 884.1 | 200.1 | 223.6 | 355.4 | 219.7 | 1.6 |
| generation | 0.0 | 24.4 | 0.1 | 80.3 | 17.2 | 0.0 |
| other | 11.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| report | 0.0 | 1.4 | 1.5 | 2.6 | 1.4 | 0.2 |
| sign-off | 0.0 | 27.5 | 22.5 | 40.9 | 22.9 | 23.9 |
| simulation | 0.0 | 114.6 | 8.4 | 398.5 | 48.4 | 2.9 |
| tools | 98.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| views | 4.0 | 3.6 | 2.6 | 6.3 | 2.8 | 3.0 |

## Tests (core-seconds per test file)

| file | library-wide | per cell (mean) | yokecells__c2_1 | yokecells__gc2b_1 | yokecells__gsrf2_1 | yokecells__tie_1 |
|---|---|---|---|---|---|---|
| test_block | 19.0 | 0.2 | 0.0 | 0.0 | 0.7 | 0.0 |
| test_calibration | 5.2 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_cells | 4.8 | 0.0 | 0.0 | 0.1 | 0.0 | 0.0 |
| test_cost | 0.1 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_crossings | 1.9 | 0.0 | 0.2 | 0.0 | 0.0 | 0.0 |
| test_damage_layout | 0.0 | 42.4 | 28.7 | 76.2 | 33.2 | 31.5 |
| test_docs | 5.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_drc | 0.0 | 30.2 | 26.8 | 35.0 | 28.0 | 30.8 |
| test_generator | 180.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_lef | 0.4 | 0.5 | 0.6 | 0.6 | 0.4 | 0.4 |
| test_liberty | 2.2 | 4.1 | 4.8 | 4.6 | 4.5 | 2.5 |
| test_lvs | 0.3 | 1.8 | 1.4 | 2.0 | 2.0 | 1.9 |
| test_models | 37.9 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_nokit | 0.6 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_pin_access | 7.3 | 10.4 | 10.4 | 11.1 | 13.9 | 6.3 |
| test_procedures | 0.0 | 45.3 | 0.2 | 156.9 | 21.1 | 2.9 |
| test_release | 3.8 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_report | 0.5 | 2.8 | 3.2 | 6.2 | 1.4 | 0.6 |
| test_resim | 0.9 | 94.3 | 120.3 | 134.5 | 118.5 | 3.9 |
| test_sim | 0.7 | 38.3 | 54.9 | 65.9 | 30.1 | 2.2 |
| test_spec | 0.3 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| test_xor | 7.1 | 3.1 | 3.3 | 3.0 | 3.2 | 2.8 |

Longest test group (one worker): `test_generator @ library-wide`, 181 s.

## One more cell, and the 40-cell library

- Library-wide work (tools, block, kit checks, tests of no one cell): 1664 core-s.
- One more cell (mean of the cells above: build and tests): 645 core-s (yokecells__c2_1 513, yokecells__gc2b_1 1380, yokecells__gsrf2_1 569, yokecells__tie_1 117).
- Longest chain that cannot be split: build 732 s (one cell's steps in order, after the tools), tests 181 s (the longest test group).

| cells | cores | projected wall s | projected wall min |
|---|---|---|---|
| 4 | 8 | 912 | 15.2 |
| 4 | 2 | 2122 | 35.4 |
| 40 | 8 | 3433 | 57.2 |
| 40 | 2 | 13734 | 228.9 |

Check of the model on this run itself: measured 2090 s, projected 2122 s (the model assumes the cores stay busy and leaves out the set-up before the build). The largest per-cell costs, in core-s: build characterization 200, build simulation 115, tests test_resim 94, tests test_procedures 45.

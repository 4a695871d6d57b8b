# A report for tests/test_docs.py

## Figures

| figure | corner | value | unit |
|---|---|---|---|
| `delay` | tt | 0.3484 | ns |
| `sites` | all | 7 | sites |
| `leakage` | tt | 0.003647 | nW (cell_leakage_power) |
| `ratio` | tt | 0.786 | - |

## Wall time

| part | wall s |
|---|---|
| build | 742 |

# A document for tests/test_docs.py

Every figure here is a marker to a file of this folder; tests/test_docs.py checks them and
damages copies of this text.

Leakage: [2.50 pW](case.lib "cell(case_up)/cell_leakage_power"), that is
[0.0025 nW](case.lib "cell(case_up)/cell_leakage_power"); states from
[1.25 pW](case.lib "cell(case_up)/leakage_power/value/min") to
[3.75 pW](case.lib "cell(case_up)/leakage_power/value/max"), and the same the other way round:
[1.25 pW](case.lib "cell(case_down)/leakage_power/value/min") to
[3.75 pW](case.lib "cell(case_down)/leakage_power/value/max"); the mean
[2.5 pW](case.lib "cell(case_down)/leakage_power/value/mean").
One state: [3.75 pW](case.lib "cell(case_up)/leakage_power[when=A]/value").
Capacitance [1.5 fF](case.lib "cell(case_up)/pin(A)/capacitance"), area
[4.5 um2](case.lib "cell(case_up)/area").
Delay [0.055 ns](case.lib "cell(case_up)/pin(Y)/timing[related_pin=A]/cell_rise[1,1]"), the
table's least [20 ps](case.lib "cell(case_up)/pin(Y)/timing[related_pin=A]/cell_rise/min").

Settings: [`10 ns`](case.yaml "timing.settle_ns"), [`122 ps`](case.yaml "timing.slews_ns[1]"),
[`52 fF`](case.yaml "timing.load_pf"), [`5 %`](case.yaml "timing.margin_pct"),
[`1.8 V`](case.yaml "vdd in V"), a count [7](case.yaml "count").

From a table: [0.348 ns](case_table.md "Figures[figure=delay,corner=tt]/value"),
[3.647 pW](case_table.md "Figures[figure=leakage,corner=tt]/value"),
[7](case_table.md "Figures[figure=sites,corner=all]/value"),
[742 s](case_table.md "Wall time[part=build]/wall s in s"), a ratio
[0.79x](case_table.md "Figures[figure=ratio,corner=tt]/value").

A table of figures in a unit column:

| part | wall s |
|---|---|
| build | [742](case_table.md "Wall time[part=build]/wall s") |

Literal text is no figure: `2 ps`, and

```
settle 4 ns
```

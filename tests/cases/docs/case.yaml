# tests/cases/docs/case.yaml: settings for tests/test_docs.py (key suffixes give the units).
timing:
  settle_ns: 10
  slews_ns: [0.01, 0.122474, 1.5]
  load_pf: 0.052195
  margin_pct: 5
vdd: 1.8
count: 7

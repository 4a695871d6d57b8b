# Gaps: figures not yet met

Each row is a figure the project has fixed and not yet met. CI prints this file; no release is
cut while it holds a row.

| cell / area | figure | target | measured | test |
|---|---|---|---|---|

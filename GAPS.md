# Gaps: figures not yet met

Each row is a figure the project has fixed and not yet met. CI prints this file; no release is
cut while it holds a row.

| cell / area | figure | target | measured | test |
|---|---|---|---|---|
| yokecells__c2_1 | signal pins A and B on li1 alone (the kit's pin form) | li1 | li1 + met1: no net order routes A and B on li1 alone in this row template (one gate-contact row, 0.25 um slots); Q is li1 alone | tests/test_lef.py (accepts met1 beside li1, never without li1) |

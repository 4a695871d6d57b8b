# The layout generator (`gen/`)

`yokegen CELL.stick -o CELL.mag` turns a cell's stick source into a Magic .mag in five steps,
each a class or module of its own:

| step | code | what it does |
|---|---|---|
| 1 read | `src/stick/` | parses the stick source and folds wide columns into fingers; any fault stops with `file:line: reason` |
| 2 place | `src/place/` | lays the devices on the sky130_fd_sc_hd row template: rails, wells, one diffusion strip per row with shared nodes, poly columns with a gate contact at y 1.19, diffusion contacts where a node is used elsewhere; lays out the routing grid |
| 3 route | `src/route/` | connects every net on li1 and met1: a grid pass tries straight trunks; what it cannot connect goes to a Lee maze (Dijkstra on a Boost Graph of the free grid); failed nets are ripped up and retried first, a fixed number of times; signal pins get labels where an L1M1 via can land |
| 4 check | `src/check/` | width, spacing and area with Boost Polygon, contact enclosures, and the rules the sign-off decks miss here (poly.7 on scpmoshvt, poly.8, licon.11a, licon.14), the cell-edge keep-outs, and poly.4 (field poly to diffusion, projection metric) although Magic checks it too |
| 5 write | `src/writer/` | writes .mag text (scnmos/scpmoshvt, FIXED_BBOX, LEF properties, ports, MASKHINTS) through a temporary file |

A failure at any step exits non-zero and leaves no .mag behind.

## Stick source

```
cell yokecells__c2_1
pin A input                 # pins in order: inputs first, outputs last (the kit's pin order)
pin Q output
#    col type           W     L     gate  left  right  [nf=K]
dev  1   pfet_01v8_hvt  0.97  0.15  B     k     VPWR
dev  1   nfet_01v8      0.65  0.15  B     kn    VGND
```

- A column is one poly line: its n and p devices share the gate net and L.
- Neighbouring columns share a diffusion node when `right` of one equals `left` of the next;
  otherwise the placer breaks the diffusion (difftap.3) at the cost of four slots.
- A node gets a contact when its net is a rail or appears anywhere else; an inner series node
  (net used only there) gets none.
- W is at least 0.42 (narrower devices extract as special_ devices); a wider W than the row
  takes is folded (below). The reader takes L from 0.15 to 4.0 (the placer, until it spaces
  slots by L, still stops above 0.23). pfet_01v8_hvt lengths the combined models get wrong are
  refused: below W 0.5 per finger L must be at most 0.32 or at least 0.55, and L 0.48 to 0.50
  is refused at any W (../shared/notes/sky130-cell-rules.md section 4).
- Gates and diffusions may sit on either rail (a decap's gate, a pMOS on VGND in a GDI gate).
- Net names that differ only in case (`q` and `Q`, `vpwr` and the port `VPWR`) are refused:
  SPICE and netgen take them as one net.
- `split <col>` lets that column's n and p devices take two gate nets (without it, differing
  gates are refused): the poly is cut between the rows, the p gate's contact sits one slot left
  of the column at y 1.55 and the n gate's one slot right at 1.19, each on a bar from its own
  piece. The p diffusion must then stay at most 0.615 wide (licon.14 to that contact), and every
  other gate contact three slots from the two split contacts (a split column four slots from
  another). The tie cell uses it: one column, 3 sites.

### Folding

The row template takes n devices up to 0.655 and p devices up to 0.975 wide (`kMaxNW`,
`kMaxPW` in `src/rules.hpp`). A wider device is split into equal fingers, and since a column
is one poly line the whole column folds. Its finger count is the most any of its devices
needs, or the `nf=K` a `dev` line gives as a ninth field (`dev 2 nfet_01v8 1.30 0.15 A VGND Y
nf=2`; n and p in one column must agree when both give one), raised until every device's W
divides into fingers on the 0.005 grid (W 2.6 needs 3 fingers of 0.975 but takes 4 of 0.65).
Every finger must stay at least 0.42, so a narrow device in a column folded for a wide one may
be refused. The column becomes K consecutive columns, renumbered (a `split` column's fingers
are all split). Finger k takes (`left`, `right`) for even k and (`right`, `left`) for odd k,
so neighbouring fingers share a node: with the rail on `left` and the output on `right` the
output sits inside, nf=2 being `VGND -A- Y -A- VGND`. With an even finger count both ends are
the `left` net; with an odd count the right end is the `right` net. Errors keep naming the
source `dev` line.

## Grid

Slots are 0.25 um apart (contact, gate, contact, ...). li1 rows: 0.425 (n contacts), 0.85, 1.19
(gate contacts), 1.53, 1.87, 2.295 (p contacts); met1 and mcon on 0.85-1.87, which are the
block router's met1 tracks, so every pin label sits where an L1M1 via lands.

## What the library's cells get (yokegen output)

| cell | sites | signal pins | note |
|---|---|---|---|
| yokecells__c2_1 | 9 | li1 + met1 | |
| yokecells__gsrf2_1 | 12 | S, R li1; Q, Q_N li1 + met1 | two breaks (the S and R diffusion inputs each need a strip of their own), one `gap` so ns and nr can cross |
| yokecells__tie_1 | 3 | li1 | one `split` column (two one-device columns took 4 sites) |

A stick that does not route: try the order of the blocks, which end of a series stack faces a
shared rail, which node sits between two parallel fingers (the input or the output), and a
one-slot `gap` where two nets must cross. For gsrf2_1 every order with two breaks and no gap
failed, and none of its 192 two-break orders with one gap of 1-3 slots or two gaps (1+1, most
2+1) gave li1-only pins: an inverter output at a diffusion break has its contact one slot from
its gate contact, whose 0.33-wide li1 pad blocks the straight way up at 1.19, so Q and Q_N
take met1 to cross (as c2_1's inputs do).

What the generator cannot do yet, found while drawing these cells:
- L above 0.23 um (the slot pitch): a long gate needs its neighbouring contacts one slot further
  away. The SR latch study tried L 0.3-0.45 GDI devices: they conduct more at -40 C than L
  0.15-0.23, but that design bumped its outputs (see its cell.yaml), so it was not needed.

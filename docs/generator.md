# The layout generator (`gen/`)

`yokegen CELL.stick -o CELL.mag [--max-changes N] [--max-plans N]` turns a cell's stick source
into a Magic .mag. Each step is a class or module of its own; the placer and the router are
objects handed to one driver:

| step | code | what it does |
|---|---|---|
| 1 read | `src/stick/` | parses the stick source and folds wide columns into fingers; any fault stops with `file:line: reason` |
| 2 place | `src/place/` | lays the devices on the sky130_fd_sc_hd row template for one *plan* (below): rails, wells, one diffusion strip per row with shared nodes, poly columns, gate and diffusion contacts, each item along the row as far left as the rules let it; lays out the routing grid |
| 3 route | `src/route/` | connects every net on li1 and met1: a grid pass tries straight trunks; what it cannot connect goes to a Lee maze (Dijkstra on a Boost Graph of the free grid), whose path is checked like a grid pattern (no notch); a rail net's terminals (a gate tied to a rail, a pMOS diffusion on VGND) are joined to their rail; a routed cell that fails the own check (step 4) is ripped up and retried like an unroutable net; each signal pin first reserves a *landing* for the block router's via and the routed cell must give every signal pin 3 via places apart (below, "Pin access"); the pin's label sits on its landing |
| drive | `src/drive/` | searches the placer's choices for the narrowest cell that routes with its signal pins on li1 alone |
| 4 check | `src/check/` (`access.cpp`: the pin-access model) | width, spacing (corners Euclidean, below) and area with Boost Polygon, contact enclosures, and the rules the sign-off decks miss here (poly.7 on scpmoshvt, poly.8, licon.11a, licon.14), the cell-edge keep-outs, and poly.4 (field poly to diffusion, projection metric) although Magic checks it too |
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
  otherwise the placer breaks the diffusion (difftap.3: two contacts 0.52 apart).
- There is no `gap` line (it is refused): the placer and the driver find routing room.
- A node gets a contact when its net is a rail or appears anywhere else; an inner series node
  (net used only there) gets none.
- W is at least 0.42 (narrower devices extract as special_ devices); a wider W than the row
  takes is folded (below). L runs from 0.15 to 4.0: the placer keeps every contact licon.11a
  from a gate of any length. pfet_01v8_hvt lengths the combined models get wrong are
  refused: below W 0.5 per finger L must be at most 0.32 or at least 0.55, and L 0.48 to 0.50
  is refused at any W (../shared/notes/sky130-cell-rules.md section 4).
- Gates and diffusions may sit on either rail (a decap's gate, a pMOS on VGND in a GDI gate).
- Net names that differ only in case (`q` and `Q`, `vpwr` and the port `VPWR`) are refused:
  SPICE and netgen take them as one net.
- `split <col>` lets that column's n and p devices take two gate nets (without it, differing
  gates are refused): the poly is cut between the rows, the p gate's contact sits one slot left
  of the column at y 1.55 and the n gate's one slot right at 1.19, each on a bar from its own
  piece. The p diffusion must then stay at most 0.615 wide (licon.14 to that contact). The tie
  cell uses it on the second of its two columns (4 sites); the pMOS of the column before it,
  beside that contact, routes at 0.61 and not at 0.75.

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

## Placement: positions from the rules

Along the row the placer lays items left to right: the *slots* of boundary 0 (the left end),
gate 1, the slots of boundary 1, gate 2, ... A slot holds a diffusion contact (n row, p row or
both), a gate contact on a poly flag or bridge, or nothing (routing room). Each item sits as
far left as every rule to the items before it allows:

| between | distance (centre to centre) | rule |
|---|---|---|
| gate and a slot beside it | half L + 0.135 | licon.11a 0.05 to the 0.17 contact |
| gate and a slot holding another net's pad | half L + 0.345 | poly.2 to the pad (0.27 wide, licon.8) |
| two gates | half L + 0.21 + half L; with a pad on either, from the pad's edge | poly.2 |
| two gates sharing a node of two widths (or heights) | half L + 0.325 + half L | poly.4 0.075 from the inner device's poly, then poly.7 0.25 |
| two contacts of one row | 0.34 | li.3 between 0.17 li1 |
| the two contacts of a diffusion break | 0.52 | licon.5a 0.04 each, difftap.3 0.27 |
| two gate contacts | 0.5 | li.3 between two 0.33 li1 pads (li.5) |
| cell edge and an end slot / gate | 0.26 / half L + 0.21 (0.385 past an uncontacted end) | half difftap.3, half poly.2 |

so a long gate, a break, two widths in one strip or a flag each take exactly their room. The
cell is whole sites, its content centred. Where two widths share a node the node is drawn at
the inner device's extent and the outer device's diffusion steps back poly.4 from the inner
device's poly.

### The plan and the driver's search

The placer's free choices form a *plan*: per column, its gate contact on the gate, or on a poly
flag into the slot left or right of it; per boundary between two same-gate columns, one shared
contact on a bridge (as the kit's maj3_1 does: over a contacted node the contact takes a slot
there; over a contact-free node the bridge is a poly bar at the pad's height, and bars chain, so
a series stack of one gate net is one run of columns 0.21 apart with one contact); extra empty
slots at any boundary, the cell's ends included (inside or outside the end contact); and
*straps*: two same-gate columns joined by poly over the top of the p row (kit maj3_1 again),
with every narrow p device (W <= 0.55) sitting low (diffusion top 2.125, contacts at 1.95, on
the 1.87 grid node) to make room for it. The plain plan has every contact on its gate and a bar
across every contact-free node between two columns of one gate net. The driver lists every plan
that differs from the plain one in at most `--max-changes` choices (3), sorts them by width and
then by the number of changes, and routes them in that order, at most `--max-plans` (3000) of
them; among the narrowest that route with every signal pin on li1 alone it routes up to 200
more of the same width and keeps the one with the least met1 (the block router's layer; and a
long met1 run over a cell's inner nodes adds coupling: an 11-site drawing of the first gsrf2_1
(without node keepers), its GDI nodes on long met1 runs, failed its function vectors at the
fs -40C function corner, where its 10-site drawing passed: quoted from runs of the function-corner
procedure on drawings no longer in the repository (the text dates from commit ac26ebb); nothing
here remakes it). Only when no plan routes so may the pin nets take met1 too (a tenth as many plans);
the LEF pin then holds both layers, which the LEF gate accepts only with a GAPS.md row for that
pin. All bounds are counts, so a run is reproducible.

## Grid

Grid columns are the items' positions (gates and slots), not a fixed pitch, plus a spare
column beyond each end where it fits. li1 rows: 0.425 (n contacts), then every met1 track of the
block router (0.17 + 0.34 k) whose via pad (0.23 high, m1.4) keeps m1.2 0.14 from the met1
rails: 0.51, 0.85, 1.19 (gate contacts), 1.53, 1.87 (low p contacts), 2.21; then 2.295 (p
contacts). met1 and mcon may be used on all those tracks, so every pin label sits where an L1M1
via lands. The rows at 0.51 and 2.21 overlap the li1 of the n and p contacts: an internal net
may drop a via right on its diffusion contact and cross the cell on met1, leaving the li1 rows
above and below free for others (the c2 cell's x does; 0.49 would be m1.2 from the rail,
a unit case).

### Spacing: corners are Euclidean

Two shapes whose corners face each other diagonally keep a spacing rule when the straight
distance between the corners is at least the rule (dx² + dy² >= s², exactly s passing), as
Magic's drc(full) measures (seen in one Magic run when this was written, commit be27a11: li1
corners 0.125 apart both ways pass, 0.115 fail; 0.15 by 0.08 passes; nothing here re-runs Magic on
such corners: the unit cases in `tests/test_generator.py` hold the generator's own checks at these
distances) and the kit's KLayout deck writes (`space(..., euclidian)`). The router's
occupancy test (`spaced()` in `src/geom.hpp`) and the own check (`spacing()` in
`src/check/drc.cpp`: between separate shapes, over every pair of their rectangles) both use it.
A notch inside one shape is still found by a square closing, which is never looser. Unit cases
hold li.3, poly.2 and m1.2 corners at the rule and one grid step under.

## Pin access

The block router (OpenROAD's detailed router on sky130hd) reaches an li1 pin only through an
L1M1 via at an *access point* its `pin_access` step keeps; with none on a pin global routing
stops (DRT-0073, issue 17: gc2b_1's A_N, whose one landing lay between two met1 shapes of its
own cell), and OpenROAD aims at 3 per pin. `src/check/access.cpp` models the step and the router
refuses a routed cell whose model falls short:

- Candidates, on each maximal rectangle of the pin's li1: x at the rectangle's centre, at either
  end where the 0.17 mcon just fits (0.085 in) and on the li1 tracks (0.23 + 0.46 k), y on every
  met1 track (0.17 + 0.34 k) the mcon fits on. OpenROAD tries off-track heights as well; the
  model leaves them out, so it counts no place OpenROAD would not try.
- A place is kept when the mcon lies inside the pin's li1, the via's met1 pad (`0.29 x 0.23` um, or
  turned) keeps m1.2 from every other net's met1 (the rails too), a met1 stub 0.14 wide from the
  via centre reaching 0.49 (`kAccessEscape`) in one of the four directions does as well, and the
  cut keeps ct.2 from every mcon of the cell (a sign-off rule the router does not see). The 0.49
  is OpenROAD's (26Q2), measured on probe LEFs: a met1 bar 0.63 from the via centre (0.49 + m1.2)
  leaves the point, 0.625 removes it in each direction; `tests/test_pin_access.py` repeats the
  measurement against the OpenROAD on the machine.
- Two places closer than 0.085 (half the li1 width) in x and in y count as one, as OpenROAD
  counts; every signal pin needs 3 places apart (`kMinAccess`), and one place per pin must fit
  together (pads m1.2, cuts ct.2 apart), as the router takes one via per pin of a placed cell.

A 0.33 gate-contact pad has 2 places apart (its ends and centre are 0.08 apart), a diffusion
contact's li1 column 1 (only the 0.51 or 2.21 track fits). So before any net is drawn each
signal pin reserves a landing: its first choice is a via pad at a terminal node alone (enough
where the pin's li1 already spans three places, as the tie cell's HI column does); then, at each
terminal node, a bar of li1 0.35 wide on the node's track row (centred, or 0.01 left or right, so
that over a 0.33 pad the pin's li1 there is the bar itself: places at its ends and centre, 0.09
apart) or an li1 column over three track rows through it (places 0.34 apart); then the same with
a met1 escape reserved east, west, north or south. The bar joins the pin net; the three via pads,
the cuts and the escape are obstacles to every other net (reservations of two pins may overlap:
the pattern check decides). Every pin starts at its first landing; after a try that routes but
leaves a pin short, that pin moves to its next landing; when a net cannot be routed, the pin last
moved that way moves on again (its new landing is likely in the way), else the pin whose
reservation lies nearest the failed net's terminals moves to a landing at another node. At most
24 choices per placement, of them at most 5 moves for unroutable nets, each with 4 rip-up
rounds (counts, never seconds). Unit cases hold each limit at and just past it (a 0.35 and a 0.34
pad, the escape at 0.63 and 0.625, the turned pad at 0.255 and 0.25, ct.2 at 0.19 and 0.185, the
pattern at 0.37 and 0.365); the gate `pin-access` runs OpenROAD's own step on every cell's LEF.

## What the library's cells get (yokegen output)

The sites are the datasheets' `area_sites` (reports/<cell>.md, from the cell's LEF; read by
`tests/test_docs.py`); the plan and the pin layer are what `build/gen/yokegen
cells/<cell>/<cell>.stick -o <cell>.mag` printed at commit db34df3.

| cell | sites | signal pins | plan | note |
|---|---|---|---|---|
| yokecells__c2_1 | [7](../reports/yokecells__c2_1.md "Figures[figure=area_sites,corner=all]/value") | li1 | flag-right 6, bridge 1, strap 3/5 | core devices 0.42, output 0.65/0.97; x crosses on met1 from vias on its own diffusion contacts; A and B on landing bars 0.35 wide (3 places each), Q 3 |
| yokecells__gc2b_1 | [28](../reports/yokecells__gc2b_1.md "Figures[figure=area_sites,corner=all]/value") | li1 | flag-left 6, flag-right 7, bridge 2 | A_N and B on landing bars (3 places each), Q 24; placements tried in order until one routes with A_N on 3 places (the ones before either do not route or leave A_N short) |
| yokecells__gsrf2_1 | [13](../reports/yokecells__gsrf2_1.md "Figures[figure=area_sites,corner=all]/value") | li1 | flag-right 1, flag-right 3, bridge 7 | three n breaks (the S and R diffusion inputs each need a strip of their own); S and R 3 places each, Q and Q_N 6 |
| yokecells__tie_1 | [4](../reports/yokecells__tie_1.md "Figures[figure=area_sites,corner=all]/value") | li1 | plain | two columns, the second `split`; HI a column over four tracks (5 places), LO a landing bar (3 places); yokegen at commit 565e1b8 (issue 27's cell) |

Plans and places from `build/gen/yokegen cells/<cell>/<cell>.stick -o <cell>.mag` at commit c6a0307 with the
stick sources of the commit after it (its
last line gives the places apart per signal pin); OpenROAD's `pin_access` on the same LEFs
(`make pin-access`) keeps 3 or more apart on every signal pin in R0 and MX.

c2_1's narrowest row is 3.035 um (six gates, six contacted boundaries, the 0.475 poly.4 +
poly.7 step to the output inverter), so its [7](../reports/yokecells__c2_1.md "Figures[figure=area_sites,corner=all]/value") sites (3.22) leave 0.185 um: less than a flag
into a slot beside another net's gate (0.21) or a room slot at a contacted boundary (0.25).
What decides it is the Euler order of the stick:

- li1 alone cannot connect the cell in any Euler order of its devices. The inverter sits at an
  end (Q has one device), and x joins its n and p contacts in one column, a cut from rail to
  rail: either k (and kn) must cross it, because k's second contact lies beyond x, or Q's way
  to its feedback gate must. So one internal net takes met1.
- In the order A A B Q B x (k -A- VPWR -A- m -B- x -Q- k -B- VPWR -x- Q) the two A gates meet
  at VPWR, so one contact bridges them over the rail contact; the B gates are two columns apart,
  so a strap joins them and B needs one contact; Q's gate lies right of x, on Q's side. Only x
  crosses, on met1: vias on its n contact (0.51) and its low p contact (1.87), and to the
  inverter's gate contact; kn and k run on li1 past x's contacts on the 0.85 and 1.53 rows.
- The earlier order B A Q B A x needs its two inputs and Q's pad to meet at the Q gate between
  two 0.42-pitch neighbours; within the search it routes only wider (x and k on met1).

What would help further (not needed by these cells): gate-contact heights as a plan choice per
column (two pads on neighbouring gates at the 0.42 pitch need about 0.47 between their centres
in height, Euclidean poly.2 0.21 with 0.15 across), li1 rows between the met1 tracks (the kit's
maj3_1 runs an internal node at y 0.74), and li1 pads shaped per need (li.5 on one pair of sides
only where a neighbour is near).

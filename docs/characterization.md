# Characterization and Liberty

`make char` turns each cell's extracted netlist into NLDM Liberty for every corner of
`spec/yokecells.yaml`: `build/lib/yokecells__tt_025C_1v80.lib` and
`build/lib/yokecells__ss_100C_1v60.lib`. `make lib-update` copies them to `lib/`, which is
committed; `tests/test_liberty.py` checks that the committed copies still match a fresh run.

## What goes in

| input | where | what is taken from it |
|---|---|---|
| spec | `spec/yokecells.yaml` | corners (model section, temperature, supply), `row.height_um`, `limits.max_transition_ns`, `characterization.*` (slew and load indices, 20/80 slew and 50% delay thresholds) |
| cell description | `cells/<cell>/<cell>.char` | pins, supplies, logic, timing arcs, the input sequences per arc edge, leakage states |
| netlist under test | `build/cells/<cell>/pex/<cell>.pex.spice` | Magic C-only extraction (mk/views.mk); the subckt's own pin order is used |
| layout | `build/cells/<cell>/<cell>.mag` | width from `FIXED_BBOX` (a `.lef` with `SIZE` also works); area = width x row height |
| models | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss>` | the one model set used everywhere |

The spec is the single source of corners and indices: yokechar reads it itself (a small YAML
reader in `char/src/spec.cpp`), nothing is repeated on the make command line.

## How a run works, step by step

1. `make char` builds `build/char-bin/yokechar` with CMake (C++17, standard library only).
   The top-level `CMakeLists.txt` also builds it next to the generator.
2. yokechar reads the spec, every `.char`, the netlist's `.subckt` line (every pin must match the
   `.char` `pins` line, else it stops naming the file) and the layout width. Any input error stops
   the run before a simulation starts, naming file and line.
3. It writes, per corner and cell, one ngspice deck per **arc edge** (A->Q rise, A->Q fall,
   B->Q rise, B->Q fall for the C-element) and one **leakage** deck, each in its own run folder
   `build/char/<corner>/<cell>/<A_Q_rise|...|leakage>/` with `deck.sp`, `.spiceinit`
   (`set num_threads=1`, `set ngbehavior=hsa`, `set ng_nomodcheck`) and `ngspice.log`.
4. An arc-edge deck holds one instance of the cell per table point (7 slews x 7 loads = 49
   instances), each with its own supply source, input sources and load capacitor, so the ~5 s
   model load is paid once per 49 points. The inputs follow the `.char` edge line: the start
   vector is the DC operating point (for the C-element both inputs agree, so Q is forced), each
   preparation step comes `prep_ns` later with the fastest table slew, and the last step is the
   measured edge with the point's slew. Slews are 20-80% times (`slew_lower/upper_pct`), so
   the linear ramp lasts slew / 0.6. The window closes `settle_ns` after the slowest ramp ends.
   Time step: at most 2 ps (within about 0.2% of a 1 ps, reltol 1e-5 run of the same deck).
5. Per instance, `.meas` statements take: delay (related pin 50% to output 50%), output
   transition (20%->80% rising, 80%->20% falling), the supply charge (integral of the supply
   source current over the window), the related pin's charge (integral of its source current),
   and the output voltage just before the edge and at the window end. If the output is not at
   its start level before the edge, or not within 2% of the rail at the end, the run stops and
   names the `.char` line (raise `prep_ns` / `settle_ns`, or fix the sequence).
6. The leakage deck holds one instance per `leakage` state with DC inputs; an output value in
   the state becomes a `.nodeset` (that is how a held state, A != B, is chosen), then `op`.
   Each state's output voltage is checked against the state; the power is vdd x supply current.
7. The decks of all corners and cells go into one queue served by `--jobs` worker threads (make
   passes `CHAR_JOBS`, default 3, at most 3). Each worker runs
   `ngspice -b deck.sp -o ngspice.log` inside the deck's folder. Any ngspice error, non-zero exit
   or missing/failed measurement stops the run naming the log.
8. Only when every figure is in hand are the libraries written, each to a temporary file and
   renamed, so a failed run never leaves half a library.

Run time (8 cores, 3 jobs, one cell, both corners): about 60 s; each arc-edge deck takes about
20 s (5 s model load), the leakage decks 3 s.

## What the figures mean

| Liberty | how it is derived |
|---|---|
| `cell_rise/fall`, `rise/fall_transition` | the `.meas` delay and transition at each (slew, load) point, ns |
| `rise_power/fall_power` (internal_power, related_pin) | supply energy over the window, pJ; for a rising output minus C_load x vdd^2 (the energy that goes into the external load, counted by the power tool as switching power). Leakage during the window (< 1e-5 pJ) is not removed |
| `rise_capacitance / fall_capacitance` | charge into the pin on its own arc edge (pin rising: the edge whose related pin rises) / vdd, at table point `capacitance_at` (default slew index 3 = 0.122 ns, load index 0); includes the Miller charge of the output switching. `capacitance` = their mean |
| `leakage_power` (`when` from the state) | vdd x supply (VPWR + VPB) current at the DC operating point, nW; `cell_leakage_power` = mean over the listed states |
| `area` | layout width x `row.height_um` |
| `max_capacitance` | last load index; `max_transition` and `default_max_transition` = `limits.max_transition_ns` |

Units in the library: time 1ns, capacitance 1pF (`capacitive_load_unit (1, "pf")`), voltage 1V,
current 1mA, leakage 1nW, internal energy pJ (= V x mA x ns, what Liberty implies from these
units). The header carries `voltage_map` for every pg pin, one `operating_conditions` for the
corner, the 50/20/80 thresholds, and the templates `delay_template_7x7`
(`input_net_transition` x `total_output_net_capacitance`) and `energy_template_7x7`
(`input_transition_time` x `total_output_net_capacitance`): variables OpenSTA supports (with
an unsupported one it drops the arcs with only a warning).

## Sequential cells and OpenSTA

A C-element holds state, so the `.char` file gives a `statetable` plus an internal pin `IQ` and
`state_function Q "IQ"` (the kit's latch cells use the same form). OpenSTA uses the statetable
only to know the cell is sequential; the explicit `timing ()` groups (`combinational`,
`positive_unate`, related A and B) are what give it the arcs. `tests/test_liberty.py` asks
OpenSTA for them (`report_edges -from u1/A -to u1/Q`, rising and falling) and checks that a
reported path delay at an exact index point equals the table entry (a unit mix-up would not).

## The `.char` format

One statement per line, `#` starts a comment, `"..."` keeps blanks in one token.

```
cell NAME                              # subckt and Liberty cell name
pins A B VGND VNB VPB VPWR Q           # every subckt pin (the order is read from the netlist)
input A | output Q | internal IQ
pg VPWR primary_power | pg VGND primary_ground | pg VPB nwell | pg VNB pwell
function Q "(A&B)"                     # combinational output, or:
statetable "A B" "IQ"                  # with one `table "L L : - : L"` line per row
state_function Q "IQ"
timing A Q positive_unate              # one per arc; needs one rise and one fall edge line
edge A Q rise : A=0 B=0 | B=1 | A=1    # start vector | preparation steps | measured step
leakage A=0 B=1 Q=1                    # inputs, and outputs held by a nodeset
capacitance_at 3 0                     # slew and load index of the pin-capacitance point
prep_ns 1                              # time between preparation steps
settle_ns 4                            # time after the slowest ramp before the window ends
```

Checks at read time: every input set in the start vector, each step changes what it names, the
last step changes only the related pin, its direction fits the arc's sense, every arc has one
rise and one fall edge, every input has a rising and a falling edge (for its capacitance).

A new cell needs only its `.char` file (and its layout and extraction from the other steps):
`make char` picks up every `cells/*/*.char`.

## Adding a measurement

1. In `char/src/decks.cpp` (`edge_deck` or `leak_deck`) add a `.meas` line per instance with a
   name `<prefix><slew>_<load>` (lower case; ngspice prints `name = value` in `ngspice.log`).
2. In `parse_deck` read it with `get(...)`, convert to library units and store it in
   `EdgeResult` / `CellResult` (`char/src/decks.hpp`).
3. In `char/src/liberty.cpp` write it into the cell (a table with `table(...)`, or an attribute).
4. In `tests/test_liberty.py` give its attribute or table a kind in `attr_kind` (time,
   capacitance, energy, leakage) so the comparison uses the right floor; anything without a kind
   must match exactly. Add it to `test_compare_sees_every_kind`.
5. `make char lib-update`, look at the diff of `lib/`, commit.

## The gate (`tests/test_liberty.py`)

- `test_sta_builds_arcs[corner]`, `test_sta_delay_equals_table[corner]`: OpenSTA, see above.
- `test_committed_matches_regenerated[corner]`: every figure of `lib/` within
  max(1% of the regenerated value, floor) of `build/lib/`; floors: time 0.5 ps, capacitance
  0.01 fF, internal energy 0.01 fJ, leakage 0.1 pW. Strings, header numbers and area must be
  equal, and no group or attribute may be missing on either side.
- `test_tolerance[<figure>-plus1.1pct-fails|minus1.1pct-fails|plus0.9pct-passes|minus0.9pct-passes]`
  for delay, transition, capacitance, power (internal energy) and leakage: the largest figure of
  that kind is changed in a copy (largest, so 1% of it is above the floor and the relative limit
  is what is tested).
- `test_damage_liberty_halved[corner]`: one delay value halved in a copy of `lib/` must fail.
- `test_bad_char_file_is_named`, `test_missing_subckt_is_named`: input errors name the file
  (and line) and no library is written.

## Commands

```
make char                      # build yokechar, characterize, write build/lib/*.lib
make lib-update                # copy build/lib/yokecells__*.lib to lib/ (then commit lib/)
make char CHAR_JOBS=1          # fewer parallel ngspice runs
make char CHAR_NETLIST_yokecells__c2_1=cells/yokecells__c2_1/yokecells__c2_1.spice \
          CHAR_LAYOUT_yokecells__c2_1=/tmp/standin.mag     # look at another netlist / layout
build/char-bin/yokechar --help
```

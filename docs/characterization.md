# Characterization and Liberty

`make char` turns each cell's extracted netlist into NLDM Liberty for every corner of
`spec/yokecells.yaml`: `build/lib/yokecells__tt_025C_1v80.lib` and
`build/lib/yokecells__ss_100C_1v60.lib`. `make lib-update` copies them to `lib/`, which is
committed; `tests/test_liberty.py` checks that the committed copies still match a fresh run.
`make char` never writes `lib/`.

## What goes in

| input | where | what is taken from it |
|---|---|---|
| charjob | `build/cells/<cell>/char.json`, written by `python3 scripts/cell/celldef.py charjob <cell> -o ...` from `cells/<cell>/cell.yaml` and `spec/yokecells.yaml` | library-wide values (corners, indices, thresholds, row height, max transition) and the cell's derived ports, pg pins, logic, arcs with their edges, pin-capacitance edges, leakage states with `when` and set-up steps |
| netlist under test | `build/cells/<cell>/pex/<cell>.pex.spice` | Magic C-only extraction (mk/views.mk); the subckt's own pin order is used, and its pins must be exactly the job's ports |
| layout | `build/cells/<cell>/<cell>.mag` | width from `FIXED_BBOX` (a `.lef` with `SIZE` also works); area = width x row height |
| models | `build/models/sky130_rows.lib.spice <tt|ss>` (`make models`) | the row devices of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, one section per model corner: the one model set used everywhere (below) |

Nothing about a cell is written in `char/` or `mk/`: the cell list is `cells/*/cell.yaml`, and
everything yokechar knows about a cell comes from its charjob. The job is read with nlohmann-json
(Debian package `nlohmann-json3-dev`).

## The charjob (JSON)

```
{
 "library": "yokecells", "row_height_um": 2.72, "max_transition_ns": 1.5,
 "slews_ns": [7 values], "loads_pf": [7 values],
 "slew_lower_pct": 20, "slew_upper_pct": 80, "delay_pct": 50,
 "corners": {"tt_025C_1v80": {"name": ..., "model": "tt", "temp_c": 25, "vdd": 1.8}, ...},
 "cell": {
  "name", "kind", "source",
  "ports": [{"name", "direction", "role", "drives"}],      # every subckt pin
  "inputs": [...], "outputs": [...],                       # may be empty (a tie cell has no inputs)
  "pg": [{"name", "type": primary_power|primary_ground|nwell|pwell}],
  "sequential": bool,
  "function": {output: expr}                               # combinational / constant outputs, or:
  "internals": [...], "statetable": {"inputs", "outputs", "rows": [...]},
  "state_function": {output: expr},
  "arcs": [{"related", "output", "sense": positive_unate|negative_unate|non_unate,
            "type": combinational|preset|clear,
            "edges": [{"related", "output", "output_rises", "related_rises",
                       "steps": [{pin: 0|1, ...}, {...}, ...]}]}],
  "cap_edges": [{"pin", "rises", "steps", "switches": output|null}],
  "leaks": [{"values": {pin: 0|1}, "when": "...", "steps": [...]}],
  "capacitance_at": [slew index, load index], "prep_ns": 1, "settle_ns": 4
 }
}
```

`steps`: the first vector sets every input (the DC start, where the inputs force the state);
each later step changes only what it names; in an arc or capacitance edge the last step changes
only the related pin, in the stated direction, and that edge is measured. A combinational arc
has one rising and one falling output edge, a preset arc only a rising one, a clear arc only a
falling one. `cap_edges` holds, per input and direction, every change of that input alone from
every reachable stable state (at least one each, no change twice; celldef order: input, rise
before fall, reachable states): **a pin's capacitance is the worst state's**, since the charge
an input draws hangs on the state (a GDI pass device on or off, the Miller charge of an output
that switches). `switches` names the (first) output the change switches, or is null when it
switches no output (for example S falling on a held SR latch, or A rising on a C-element that
holds Q): such a **hidden toggle** gives the pin's internal power (below). A leakage state's `steps` lead from a forcing vector to the
state's inputs (celldef `setup_steps`).

Checks at read time (each names the file and the key path, e.g.
`build/cells/X/char.json: cell.arcs[0].edges[0].steps[2].A: does not change (already 0)`; a JSON
syntax error names `file:line:column`): types and 0/1 values, every named pin is an input or
output of the cell, every port is an input, output or pg pin, one primary power and one primary
ground, the step rules above, the arc types' edges, every output has a function or a state
function, indices in range. Any input error stops the run before a simulation starts; nothing
is written.

## How a run works, step by step

1. `make char` builds `build/char-bin/yokechar` with CMake (C++17, nlohmann-json). The
   top-level `CMakeLists.txt` also builds it next to the generator.
2. Per cell, make writes the charjob `build/cells/<cell>/char.json` (it depends on
   `cells/<cell>/cell.yaml`, `spec/yokecells.yaml` and `scripts/cell/*.py`).
3. Per cell and corner, one yokechar run (target `build/char/<corner>/<cell>.lib`, depending on
   the charjob, the pex netlist, the `.mag`, the device library and the yokechar binary) reads
   the job, checks the netlist's `.subckt` pins against the ports and the layout height against
   the row, and writes its decks, each in its own run folder under `build/char/<corner>/<cell>/`
   with `deck.sp`, `.spiceinit` (`set num_threads=1`, `set ngbehavior=hsa`,
   `set ng_nomodcheck`) and `ngspice.log`:
   - one deck per **table point of every arc edge** (`A_Q_rise/s<slew>_l<load>/`, 7 slews x 7
     loads),
   - one deck per point of every **capacitance edge that is no arc edge** (`caps/e<edge>_s<slew>/`;
     a capacitance edge with the steps and output of an arc edge takes its charge from that arc
     edge's decks): those that switch no output at every table slew (their supply energy is the
     input pin's power), the others at the capacitance slew alone,
   - the **leakage set-up** transient (`leakage_setup`) and then two **leakage** solves
     (`leakage_default`, `leakage_tight`).
4. **One instance of the cell per deck.** Every deck loads the device library of `make models`
   (`scripts/sim/models.py`): the sections of the kit's `libs.tech/combined/sky130.lib.spice`
   that the spec's corners name, holding only the devices of `spec/yokecells.yaml`
   `models.devices` (every `.param` and `.option` line of the section, and those devices'
   subcircuits; nothing else). Loading the kit's whole library costs each ngspice run seconds;
   this one a few hundredths, so a table point can be a run of its own. One instance per run is
   also less work than many in one transient, where every instance takes the time steps of all
   the others' events. `tests/test_models.py` runs a kit inverter pair at every model section
   with the kit's library and with ours and asks for the same figures. The inputs follow the
   edge's steps: the start vector is the DC operating point, each further step comes `prep_ns`
   later with the fastest table slew, and the last step is the measured edge with the point's
   slew. Slews are the times between [`20 %`](../spec/yokecells.yaml "characterization.slew_lower_pct") and [`80 %`](../spec/yokecells.yaml "characterization.slew_upper_pct")
   of the swing (`slew_lower/upper_pct`), so the linear ramp lasts slew / 0.6. The window closes
   `settle_ns` after the point's own ramp ends. Time step: at most `2 ps` (`kStepS` in
   char/src/decks.cpp). The measured output carries the table load; **every other output
   carries a fixed [`0.5 fF`](../spec/yokecells.yaml "characterization.load_index_pf[0]") (the first load index)**.
5. Per deck, `.meas` statements take: **delay** (related pin at [`50 %`](../spec/yokecells.yaml "characterization.delay_pct")
   of the swing to the output's **last** crossing of the same level in its direction), **output
   transition** (from the output's last crossing of `slew_lower_pct` to its last crossing of
   `slew_upper_pct` rising, the other way falling): the edge after which the output stays, not a
   first dip through a threshold. For each of the three thresholds the deck also takes the
   output's first and last crossing in its direction, and the delay to the first crossing of the
   delay threshold: an output whose first and last crossing of a threshold differ (by more than
   `kCrossTolS` in char/src/decks.cpp) has **glitched** at that point. `crossings.json` next to
   the run folders holds them for every point of every arc edge, with a `glitch` flag and each
   edge's count; `tests/test_crossings.py` fails on any glitching edge that GAPS.md does not
   list with that count (see [signoff.md](signoff.md)). The deck also takes the supply charge
   (integral of the supply source current over the window), the related pin's charge (integral
   of its source current), and every output's voltage just before the edge and at the window
   end. If the measured output is not at its start level before the edge, or not within `2 %`
   of vdd of the rail at the end, the run stops naming the job key of the edge (raise
   `prep_ns` / `settle_ns` in the cell's `characterization`, or fix the sequence). The transient
   runs `10 ps` past the window end so that the end-of-window values are inside it. gsrf2_1
   sets `settle_ns` = [`4 ns`](../cells/yokecells__gsrf2_1/cell.yaml "characterization.settle_ns"): at the last table point (slew
   [`1.5 ns`](../spec/yokecells.yaml "characterization.slew_index_ns[6]"), load [`52 fF`](../spec/yokecells.yaml "characterization.load_index_pf[6]"))
   its slowest edge, `Q_N` rising after `R`, crosses half the swing
   [0.84 ns](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__gsrf2_1)/pin(Q_N)/timing[related_pin=R]/cell_rise[6,6]")
   (tt) / [1.66 ns](../lib/yokecells__ss_100C_1v60.lib "cell(yokecells__gsrf2_1)/pin(Q_N)/timing[related_pin=R]/cell_rise[6,6]") (ss)
   after `R` does, and its rise then lasts up to
   [0.58 ns](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__gsrf2_1)/pin(Q_N)/timing[related_pin=R]/rise_transition/max") /
   [0.79 ns](../lib/yokecells__ss_100C_1v60.lib "cell(yokecells__gsrf2_1)/pin(Q_N)/timing[related_pin=R]/rise_transition/max")
   (its transition, the committed Liberty's figures): well inside the window.
6. The capacitance decks `caps/e<edge>_s<slew>` hold one point of a capacitance edge that is no
   arc edge each: an edge that switches no output runs at every table slew, one that switches an output
   (none in today's cells: their switching edges are all arc edges) at slew index
   `capacitance_at[0]` only. Every output carries the fixed first load index except one the edge switches,
   which carries load index `capacitance_at[1]`; each instance measures the charge into the pin
   and the supply energy over the window, and checks that every output stays at its rail (or,
   for the switched one, goes from rail to rail). They run beside the arc-edge decks (they
   need nothing from them). Per pin and direction the largest capacitance of its edges at the capacitance
   slew (the first of equals) goes into the Liberty.
   **The input pin's internal power is, per table slew, the largest supply energy among that
   direction's edges that switch no output**, whichever edge gave the capacitance (the largest
   of equals: the first). A toggle the outputs do not show is what the power tool adds on top
   of the output arcs' internal power, and the largest, as with the capacitance, since the tool
   does not know the state. Every input and direction with at least one such edge gets a table
   (c2_1's A rising from 00, or from 11 after A fell, leaves Q alone; gc2b_1's B rising where Q
   holds switches its internal buffer). **A direction whose every edge switches an output has
   no input table**: its energy is in that output arc's internal power. `caps.json` next to
   the run folders lists every edge's capacitance (`cap_pf`, `worst`), every hidden toggle's
   energy per slew (`energy_pj`) with the slews at which it is the pin's (`energy_at`), and per
   pin and direction (`pins`) the capacitance and its edge, and the energy per slew with the
   edge that gave each (`energy_pj`, `energy_edges`, indices into `edges`).
7. Leakage, see below.
8. The decks of a run go into a queue served by `--threads` workers (the leakage solves after
   the others). Each worker runs `ngspice -b deck.sp -o ngspice.log` inside the deck's
   folder. Any ngspice error, non-zero exit or missing/failed measurement stops the run naming
   the log.
9. Only when every figure is in hand is the fragment `build/char/<corner>/<cell>.lib` written
   (the cell's Liberty group, first line a tag naming cell and corner), by temporary file and
   rename, with `leakage.json` (both solves, KCL sums) next to the run folders.
10. Per corner, `yokechar merge` writes `build/lib/yokecells__<corner>.lib`: the header once
    (from the charjobs, which must agree on every library-wide value; `voltage_map` for every pg
    pin of every cell) and every cell's fragment in name order. It checks each fragment's tag
    (cell and corner) and writes the library by rename, so a failed run or merge never leaves
    half a library.

### Threads and make -j

A cell changed (definition, netlist, layout) re-runs only its own fragments and the merges;
`make -jN char` spreads (cell, corner) runs over make's job slots. Each yokechar run gets
`CHAR_THREADS` ngspice runs at once:

    CHAR_THREADS = max(1, CHAR_CORES / J)    CHAR_CORES = nproc unless set; J = make's -j (1 without -j)

(computed by make itself, CHAR_CORES defaulting to the Makefile's NPROC), so the number of
ngspice runs at once stays about `CHAR_CORES` whatever `-j` is (`make test` builds with
`-j$(NPROC)`, so there each run gets 1 thread): on 8 cores
`make char` gives each run 8 threads (one run at a time), `make -j4 char` 2 each; on 2 cores
`make char` gives 2, `make -j2 char` 1 each. A bare `-j` counts as `CHAR_CORES` jobs (1 thread).
A run never starts more threads than it has decks. Both variables can be set by hand, e.g.
`make char CHAR_CORES=3` on a shared machine.

## Leakage

Definition: the **power the cell draws in a DC state: the sum over every pin of its voltage times
the current into the cell through it** (`leakage_power` per `when` state, nW;
`cell_leakage_power` = the mean over the states). Ground and p-well pins are at `0 V`, so this is
vdd x (VPWR + VPB current) plus vdd x the current of every input held high. For a cell whose
inputs drive gates only, the inputs add no more than their gate leakage to vdd x the supply
current; for a cell whose inputs drive diffusion (GDI), a high input can feed current through the cell to ground, power that the
driving cell's own leakage (characterized unloaded) does not count, so it is counted here.

Method:

1. **Set-up transient** (`leakage_setup`): one instance per state, every pin on its own source;
   the inputs start at the state's first set-up vector (it forces the state, so the start is
   unique) and follow its steps (`prep_ns` apart, fastest slew); at the end every node of every
   instance is written (`wrdata`). A state whose outputs are not at their levels stops the run.
   Why: an output nodeset alone cannot choose the state of a latch whose outputs are buffered
   (the solve falls to the metastable point), and a DC sweep along the same steps was seen to
   jump to the metastable point of a cross-coupled latch halfway.
2. **Two operating-point solves** (`op`), each instance with DC sources at the state's values and
   a `.nodeset` on every node of the instance (the set-up transient's end values), at
   **gmin `1e-15`** (ngspice's default `1e-12` puts a conductance across every reverse-biased
   junction whose current is of the order of these cells' whole leakage) and two tolerance sets
   (`kLeakSets` in char/src/decks.cpp):
   - `default`: `reltol 1e-3`, `abstol 1e-15` A, `vntol 1e-6` V;
   - `tight`: `reltol 1e-5`, `abstol 1e-16` A, `vntol 1e-8` V.
   (A still tighter set can fail to converge and return a non-physical, negative power: the
   agreement check below is what catches such a solve.)
3. Checks, each stopping the run with the job key of the state and the deck:
   - every output within `5 %` of vdd of the state's level;
   - **KCL**: |sum of the currents into all pins| <= `1e-3` x (current through the cell) + `1 fA`,
     where the current through the cell is half the sum of the pins' |currents|;
   - the two solves **agree**: |P_default - P_tight| <= max(`1 %` of P_tight, `1e-5 nW`)
   (`kLeakLimits` in char/src/decks.cpp).
   - **no state delivers power**: each solve's figure is at least minus the resolution below
     (a NaN fails too): a cell cannot deliver net power in a DC state.
   The library takes the tight solve. **A state's figure below the resolution the two solves
   can tell apart** (`characterization.leakage_resolution_nw` of the spec, the agreement floor
   above) **is written as that resolution**: an upper bound, never the solver's noise, which
   may come out negative (tie_1's states sit there: no junction of it is biased between the
   rails). The fragment then says so in a comment, and `leakage.json` holds both the solved
   (`power_nw`) and the written figure (`written_nw`). `tests/test_liberty.py` fails on any
   negative or NaN leakage figure of either Liberty file, on any NaN internal power entry, and on
   an internal power group whose rise + fall entry is below zero. `leakage.json` in the run folder holds both solves per
   state (power, vdd x supply current, KCL sum, current through the cell) and the decks;
   `yokechar check-leakage --job J --corner C --leakage .../leakage.json` re-runs the same checks
   on it, with limits that can be changed on the command line (the gate uses that to test the
   checks just inside and just past their limits).

Figures of the committed Liberty (`make char lib-update` writes it from the pex netlists; each
figure below is read from it by `tests/test_docs.py`, and `python3 scripts/docs/docfigures.py
update` rewrites them after a new characterization): c2_1's `cell_leakage_power` is
**[0.00365 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__c2_1)/cell_leakage_power")** at tt (its states from
[0.00272 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__c2_1)/leakage_power/value/min") to
[0.00532 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__c2_1)/leakage_power/value/max")) and
[0.00799 nW](../lib/yokecells__ss_100C_1v60.lib "cell(yokecells__c2_1)/cell_leakage_power") at ss; gc2b_1's
[0.00932 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__gc2b_1)/cell_leakage_power") /
[0.0314 nW](../lib/yokecells__ss_100C_1v60.lib "cell(yokecells__gc2b_1)/cell_leakage_power"); gsrf2_1's
[0.01374 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__gsrf2_1)/cell_leakage_power") /
[0.0306 nW](../lib/yokecells__ss_100C_1v60.lib "cell(yokecells__gsrf2_1)/cell_leakage_power"); tie_1's
[0.00001 nW](../lib/yokecells__tt_025C_1v80.lib "cell(yokecells__tie_1)/cell_leakage_power") (the resolution: its solves give
less, no reverse-biased junction of it sits between the rails). Each run's two solves and KCL sums are in its `leakage.json`, held to
the limits above by `tests/test_liberty.py::test_leakage_solves_agree_and_obey_kcl`;
`tests/test_resim.py` measures every state's leakage again on its own bench.

## What the figures mean

| Liberty | how it is derived |
|---|---|
| `cell_rise/fall`, `rise/fall_transition` | the `.meas` delay and transition at each (slew, load) point, ns; a preset arc has only the rise tables, a clear arc only the fall tables |
| `rise_power/fall_power` (internal_power, related_pin) | supply energy over the window, pJ, minus C_load x vdd^2 for every output that rises in the event (the energy into its load, counted by the power tool as switching power), divided equally among the outputs the input event switches (a latch's S rising switches Q and Q_N: each group holds half). Leakage during the window (leakage power times the window) is not removed |
| input pin `internal_power` `rise_power/fall_power` (`input_energy_template_7`, over `input_transition_time`) | per table slew the largest supply energy over the window, pJ, of the pin's edges in that direction that switch no output (hidden toggles, step 6), independent of which edge gave the capacitance; present for every input and direction with such an edge, absent where every edge switches an output (that energy is in the output's internal_power). One direction may be negative (over that window VPWR takes back more than it gives), as the kit's own Liberty has many such tables; the rise and fall entries summed, a toggle there and back, are never below zero (`tests/test_liberty.py::test_no_negative_or_nan_power`) |
| `rise_capacitance / fall_capacitance` | **the worst state's**: the largest, over every change of the pin alone in that direction from every reachable state (`cap_edges`), of the charge into the pin over the window / vdd, at table point `capacitance_at` (default slew index 3 = [`0.122 ns`](../spec/yokecells.yaml "characterization.slew_index_ns[3]"), load index 0); an edge that switches an output includes its Miller charge. `capacitance` = their mean |
| `leakage_power` (`when` from the state) | see Leakage; a cell with a single state (`when` empty, e.g. a tie cell) has only `cell_leakage_power` |
| `area` | layout width x `row.height_um` |
| `max_capacitance` | last load index; `max_transition` and `default_max_transition` = `limits.max_transition_ns` |
| `function` / `statetable`, `state_function`, internal pins | from the charjob's logic: constant outputs get `function : "1"` / `"0"` (as the kit's conb_1) and no timing groups |

Units in the library: time `1ns`, capacitance `1pF` (`capacitive_load_unit (1, "pf")`), voltage
`1V`, current `1mA`, leakage `1nW`, internal energy pJ (= V x mA x ns, what Liberty implies from these
units). The header carries `voltage_map` for every pg pin, one `operating_conditions` for the
corner, the 50/20/80 thresholds, and the templates `delay_template_7x7`
(`input_net_transition` x `total_output_net_capacitance`) and `energy_template_7x7`
(`input_transition_time` x `total_output_net_capacitance`), and `input_energy_template_7`
(`input_transition_time`) for input-pin power: variables OpenSTA supports (with
an unsupported one it drops the arcs with only a warning).

## Sequential cells and OpenSTA

A cell that holds state gets a `statetable` plus its internal pins and a `state_function` per
output (the kit's latch cells use the same form). OpenSTA uses the statetable only to know the
cell is sequential; the explicit `timing ()` groups are what give it the arcs. A C-element's arcs
are `combinational` (OpenSTA role `combinational`); an SR latch's are `preset` / `clear` (role
`Reg Set/Clr`), which **OpenSTA disables unless `set sta_preset_clear_arcs_enabled 1`** (a block
script that times through a latch needs it). `tests/test_liberty.py` asks OpenSTA for the edges
(`get_timing_edges`, their `role`, `sense` and `timing_arcs`) and checks them against the
definition's arcs, and checks that a path delay at an exact index point equals the table entry.

## The gate (`tests/test_liberty.py`)

Parametrized over conftest's CELLS x CORNERS; what a cell must have comes from its definition.

- `test_sta_builds_arcs[cell-corner-regenerated|committed]`: every arc of the definition is one
  OpenSTA edge of the right role and sense with exactly its edges' (input, output) transitions,
  and no other (input, output) pair has one; outputs with a `function` have it in OpenSTA.
- `test_sta_delay_equals_table[cell-corner]` (cells with arcs): every arc edge's STA delay at
  index point (3, 3) equals the table entry within `2e-6 ns`.
- `test_library_holds_every_cell[corner]`, `test_committed_header_matches_regenerated[corner]`,
  `test_committed_matches_regenerated[cell-corner]`: every figure of `lib/` within
  max(`1 %` of the regenerated value, floor) of `build/lib/`; floors: time `0.5 ps`, capacitance
  `0.01 fF`, internal energy `0.01 fJ`, leakage `0.1 pW`. Strings, header numbers and area must be
  equal, and no group or attribute may be missing on either side.
- `test_compare_sees_every_kind[cell]`: the number of compared figures of each kind is what the
  definition implies (tables per arc edge, capacitances per input, leakage per `when` state,
  input-pin power per input direction with an edge that switches no output, from `cap_edges`).
- `test_input_power_for_every_hidden_toggle[cell-corner]`: every input that has, in a
  direction, an edge of `cap_edges` that switches no output has that direction's input-pin
  power (a value per table slew) in the regenerated Liberty, and no other direction has one.
- `test_pin_capacitance_is_the_worst_states[cell-corner]`: `caps.json` lists exactly the
  definition's capacitance edges, each pin's rise/fall_capacitance is the largest of its
  direction's, and its input-pin power is per slew the largest energy of that direction's
  edges that switch no output, the edge `caps.json` names for each slew giving it.
- `test_tolerance[cell-figure-plus1.1xlimit-fails|minus1.1xlimit-fails|plus0.9xlimit-passes|minus0.9xlimit-passes]`
  for delay, transition, capacitance, power (internal energy) and leakage, each for the cells
  that have that figure: the largest figure of that kind is moved by 1.1 or 0.9 times its limit
  (for a figure above its floor: `+-1.1 %` / `+-0.9 %`).
- `test_damage_liberty_halved[cell-corner]` (cells with arcs): one delay halved must fail.
- `test_make_char_leaves_lib_alone`, `test_changed_cell_recharacterizes_only_itself[cell-definition|netlist|layout]`
  (`make -n -W <changed file> char` runs yokechar for that cell only, at every corner,
  and re-merges every corner).
- `test_leakage_solves_agree_and_obey_kcl[cell-corner]`: the run's leakage.json passes the
  checks and the library's leakage figures are its tight solve; `test_leakage_check_limits[cell-agree|kcl-...]`:
  one solve's power moved `1.1` / `0.9 x` the agreement limit, or a KCL sum set to `1.1` / `0.9 x` its
  limit, must fail naming the state and the deck / pass.
- `test_threads_follow_the_core_rule[...]`: `make -n` shows `--threads max(1, CHAR_CORES / J)`.
- Input errors: `test_bad_job_value_is_named`, `test_bad_arc_step_is_named` (cells with arcs),
  `test_cap_edge_twice_or_missing_is_named` (cells with inputs),
  `test_json_syntax_error_is_named`, `test_missing_subckt_is_named`,
  `test_merge_rejects_wrong_fragment`: each names the file and key path (or line:column) and
  writes no fragment or library.

## Run times

Measured run times are not written here, where nothing would keep them true: reports/ci-cost.md
holds the wall time and the core-seconds per stage and per cell of one `make test` on this
machine (`make ci-cost-update` after a `make test` rewrites it, and its commit is the run's),
e.g. characterization took [223.6](../reports/ci-cost.md "Build stages (core-seconds)[stage=characterization]/yokecells__c2_1")
core-seconds for c2_1 and [355.4](../reports/ci-cost.md "Build stages (core-seconds)[stage=characterization]/yokecells__gc2b_1")
for gc2b_1, both corners.

What a run costs follows from the decks: per (cell, corner) about ceil((arc edges + 2) /
threads) x one arc-edge deck's time (the set-up transient and the capacitance decks are
shorter), then the two leakage solves, which wait for the others. An arc-edge deck's time grows
with its 49 instances' events; a capacitance deck's with the events of both its edges at every
slew, which is why two edges share a deck and no more (step 6).

## Calibration against the kit (`make calib`, reports/calibration.md)

The characterizer is run unchanged on kit cells (spec/calibration.yaml `cells`, each a reference
definition in `refcells/`, see docs/cells.md): the kit's own layout is extracted into
`build/ref/kit/` with the recipe of our cells (views.tcl `pex`), and `scripts/calib/calib.py job`
writes the charjob from the definition with the **kit Liberty's own index values** for that cell
and corner (the slews and loads of its timing tables, which reach past our own largest load),
so every table point is compared without interpolation. `calib.py compare` takes per point the
relative difference ours / kit - 1 of cell_rise, cell_fall, rise/fall_transition, the three pin
capacitances per input and every `when` state's leakage (states matched by the input vectors
they select), and writes median and range per cell, corner and figure with the band
spec/calibration.yaml gives (`tests/test_calibration.py` keeps every point in its band; each band
is narrower than a factor 2, and a halved kit or measured delay falls out of it). The offset is
stated, not corrected: our Liberty stays what our models give. Files: `build/calib/kit_<corner>.json`
(the kit's figures), `build/calib/<corner>/<cell>.json|.lib` (job, Liberty),
`build/calib/calibration.json` (every point), `build/reports/calibration.md`; `make calib-update`
copies the report to `reports/`.

### The independent bench (`scripts/calib/independent.py`)

`make calib` also runs a bench of its own (its own decks, not yokechar's) for the rows
spec/calibration.yaml `independent` asks for: a cell (a reference definition), a corner and a
figure (`delay_rise`, `delay_fall`, `transition_rise`, `transition_fall`); that file names what to
compute and holds no figure (a `value` key stops the bench, naming the line). For each row the
bench takes the kit cell's schematic, its `.subckt` in
`libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`: devices with W and L only, no R or C
elements and no diffusion areas (the bench counts each and the report states them), so no
parasitics. It loads the models every bench loads (`build/models/sky130_rows.lib.spice`) at the
corner's section and temperature, drives the input with an ideal linear ramp whose time between
the Liberty's slew thresholds is the index_1 slew x `slew_derate_from_library`, loads the output
with an ideal capacitor of each index_2 value, and measures delay and transition at the
thresholds of the kit Liberty's header (read with `scripts/sim/liberty.py`), at every point of
every arc whose output edge is the figure's, side inputs as ours. Each point is one ngspice run
with one thread (`CHAR_THREADS` at once), its largest time step 1/50 of the shorter of the ramp
and the Liberty's transition there; a point whose output does not start and end at its rails in
its window fails the run. It writes `build/calib/independent.json` (every point, models / Liberty
- 1, and per row the median, least and largest: `independent.summary`); `compare.py` quotes it in
the report's section "Independent bench" beside our median, with the netlist, thresholds, points
and number of runs, and stops on a missing, garbled or stale file. At tt the bench puts inv_1's
delay_rise (median) [19.0 %](../reports/calibration.md "Independent bench[cell=sky130_fd_sc_hd__inv_1,corner=tt_025C_1v80,figure=delay_rise]/independent bench: median in %")
above the kit Liberty's on the schematic, ours [25.7 %](../reports/calibration.md "Relative difference ours / kit - 1[cell=sky130_fd_sc_hd__inv_1,corner=tt_025C_1v80,figure=delay_rise]/median in %")
on the extraction. On the extraction the bench gives our figures
(`test_bench_on_extracted_gives_ours`), so the gap between the two is what the extraction adds.

`make refchar` characterizes the references a cell's `compare` names (at the spec's indices, first
corner) into `build/ref/lib/<ref>__<corner>.lib`, which the datasheet's comparison reads.

## Adding a measurement

1. In `char/src/decks.cpp` (`edge_deck`, `cap_deck` or `leak_deck`) add a `.meas` line per
   instance with a name `<prefix><slew>_<load>` (lower case; ngspice prints `name = value` in
   `ngspice.log`).
2. In `parse_deck` read it with `get(...)`, convert to library units and store it in
   `EdgeResult` / `CellResult` (`char/src/decks.hpp`).
3. In `char/src/liberty.cpp` (`cell_fragment`) write it into the cell.
4. In `tests/test_liberty.py` give its attribute or table a kind in `attr_kind` (time,
   capacitance, energy, leakage) so the comparison uses the right floor; anything without a kind
   must match exactly. Add it to `test_compare_sees_every_kind`.
5. `make char lib-update`, look at the diff of `lib/`, run `python3 scripts/docs/docfigures.py
   update` (the docs' figures read from the new Liberty), commit.

## Commands

```
make char                      # build yokechar, characterize, write build/lib/*.lib
make char-yokecells__c2_1      # one cell's fragments at every corner
make -j4 char                  # cells and corners in parallel (threads per run: see above)
make char CHAR_CORES=3         # at most ~3 ngspice runs at once
make lib-update                # copy build/lib/yokecells__*.lib to lib/ (then commit lib/)
make char CHAR_NETLIST_<cell>=/tmp/x.spice CHAR_LAYOUT_<cell>=/tmp/x.lef   # another netlist / layout
build/char-bin/yokechar --help
```


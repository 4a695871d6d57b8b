# Simulation: the sim gate, the Verilog model and the kind procedures

Everything here is derived from the cell's definition (`cells/<cell>/cell.yaml`, read by
`scripts/cell/celldef.py`); no script knows a cell or pin name.

## Verilog model (`scripts/cell/verilog.py`)

`make model` writes `build/cells/<cell>/<cell>.v` per cell and the merged `build/lib/yokecells.v`;
`make model-update` copies the merged file to the committed `lib/yokecells.v`
(`tests/test_sim.py` compares the two). Each model has the kit's shell: outputs, then inputs,
and with `USE_POWER_PINS` the power, ground, nwell and pwell pins (VPWR VGND VPB VNB); every
output is X unless the power pin is 1 and the ground pin 0.

- A cell that holds state gets one UDP per output from `udp_rows()`: level rows, x on an input
  only where every value it could take gives the same output, and x in a forbidden input state
  (the SR latch drives X on both outputs for S=R=1).
- A combinational cell gets plain assigns (the tie cell: `HI = 1`, `LO = 0`).
- The specify block has one path per arc of `arcs()`, each delay the committed tt Liberty's
  `cell_rise`/`cell_fall` at the reference point (slew index 3, load index 4), to `1 ps`. An arc with
  both output edges is `(IN => OUT) = (rise, fall)`; a preset or clear arc (one output edge) is the
  single-value path `(IN => OUT) = delay`, which Icarus applies to that edge
  (`tests/test_sim.py` runs each arc edge's set-up steps in Icarus and checks the delay it sees).

## Sim gate (`scripts/sim/sim_gate.py`, `make sim-<cell>`)

Result: `build/sim/<cell>/sim.json` (written atomically). One deck per corner of the spec:

- vectors `walk()` (every allowed input change from every reachable state), one per period of
  the cell's `characterization.settle_ns` (the time the definition gives its outputs to settle
  after an input ramp, as the characterizer's window does);
  the reference is `expected()`, the model (Icarus, specify on) must give it with and without
  `USE_POWER_PINS`, and the netlist must give the model's value on every output at the end of
  every period (threshold vdd/2);
- the netlist is wired by port role (power and nwell to the supply, ground and pwell to 0) in the
  definition's port order, so a netlist whose `.subckt` line orders the pins otherwise is
  miswired, as it would be for every user;
- every input is driven through a pair of the kit's `sky130_fd_sc_hd__inv_1` (read from
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice`), the same for every cell: an ideal source would
  hide a diffusion input's (GDI) load on its driver; every output carries `block_sdc.output_load_pf`;
- each output's settled high level within the cell's `targets.swing_margin_v` of vdd, its low
  level within it of 0;
- static hold: one instance per `hold_states()` entry is set up into its state alongside the
  vectors; a second deck then solves those instances at DC (inputs held, operating point only) from
  nodesets on every node at their values at the end of the first run. A cell that holds its state
  has a DC solution there; a node kept only by charge (a cut keeper) does not, and the solve
  leaves it: every output must keep its value.

Damage the gate catches (`tests/test_sim.py`): two inputs swapped on the `.subckt` line for every
pair the definition finds not interchangeable (the failure names the vector; interchangeable
pairs must still pass), the layout's inner-node cut (`make damage-inner-node-<cell>`), a `100 kohm`
leak from an output to a rail (only the swing check sees it; a leak sized for `2x` the margin fails,
`0.5x` passes), a cut keeper (the feedback pfets of one stage, found from the netlist's
channel-connected groups: only the static hold sees it), a model that does not hold.

## Kind procedures (`scripts/sim/procedures.py`, `make procedures-<cell>`)

A kind that needs a procedure of its own registers it once in `procedures.py`; its parameters
come from the definition's `procedures.<name>` mapping (a missing one is a `file:line` error);
`--set NAME.PARAM=VALUE` overrides one, and a `NAME` that is no procedure of the cell's kind is
an error (exit 2), never dropped.
Results: `build/sim/<cell>/procedures.json`. `procedures.py --list` prints the registry.

| kind | procedure | parameters | check |
|---|---|---|---|
| tie | `tie_dc` | `load_ua`, `tol_v` | at every corner of `corners` and `function_corners`, DC with no nodeset (a cell with one DC state needs none; a solve that lands in another state fails): a 1 output within `tol_v` of VPWR while it sources `load_ua`, a 0 output within `tol_v` of VGND while it sinks it. `load_ua` is the cell's rated DC load |
| tie | `powerup` | `ramps_ns` (a list), `settle_ns`, `hold_ns`, `tol_v` | at every corner of `corners` and `function_corners`, for each ramp: VPWR and VPB ramped linearly from 0 to vdd, every node from 0 (`uic`: no operating point, no nodeset), each output carrying the rated DC load (`tie_dc`'s `load_ua`: a resistor of vdd / `load_ua` to the other rail) and the spec's output load; each output within `tol_v` of its rail at most `settle_ns` after the ramp ends and on to ramp + max(`2 x` ramp, `hold_ns`), where tests/fixtures/c-tie-powerup-load reads it |
| sr_latch, gdi_c_element | `function_corners` | (optional `swing_margin_v`, default the cell's target; `period_ns`, default the gate's period) | the sim gate's vectors and checks at every spec `function_corners` corner (function only, not characterized) |
| sr_latch, gdi_c_element | `keeper_limit` | `margin`, `margin_min` (optional `period_ns`, `scale_max` 8, `grid` 12) | at every corner of `corners` and `function_corners`: every keeper of the netlist, found from its structure (`procedures.keeper_groups`: the pull networks from a rail onto a node, an nMOS from ground or a pMOS from power, one device, fingers in parallel or a stack in series whose inner nets touch nothing else, whose gate is the output of an inverter, an nMOS pull to ground and a pMOS pull to power on one gate and one output, whose input is that node; of a cross-coupled inverter pair, where each node's keeper is the other's inverter, the one with the smaller W/L, a stack's in series; a node's pMOS gated by its own restoring inverter, as in an SR latch, is a keeper of its own), all widened together by a scale factor (w, ad, as) in a copy of the netlist, one instance per scale in one deck (a geometric grid from 1 to `scale_max`, then `grid` scales between the last that passes and the first that fails), each on the sim gate's walk with its own kit drivers: the limit is the largest scale whose every vector is right. A netlist with no keeper is an error (exit 2), never a pass. A corner fails below `margin_min`; the worst corner's limit must be the definition's recorded `margin` within `5 %` |
| gdi_c_element | `real_drivers` | `tol_pct`, `tol_ps` (optional `drive_slew_ns` 0.1, `load_index` 4) | at every spec corner: every arc edge with every input driven by a kit `inv_1` or `buf_4` extracted from the kit's own layout (`build/kit/<cell>/pex/`, read, never shipped): the slew at the pin (`slew_lower_pct` to `slew_upper_pct`) and the delay pin -> output at `delay_pct` of the swing against the committed Liberty's table at that slew and the load index's load, within `tol_pct` or `tol_ps` |

A corner where a procedure fails must be a row of `GAPS.md` with its measured figure
(`procedures.py --gap-rows build/sim/<cell>/procedures.json` prints the rows); a row whose corner
now passes is stale. `tests/test_procedures.py` checks both ways, and runs each procedure just past
its limit (must fail) and just inside it (must pass): `tol_v` below and above the measured offset,
the rated load `1.1x` and `0.9x` the load at which the worst corner's offset reaches `tol_v`
(`tie_dc` and `powerup`), a stand-in netlist whose 1 output is reached through a weak (series)
device, a settle limit below and above a measured settle time; `powerup` must also fail at every
corner on the tie cell drawn before issue 27 (`tests/cases/tie_cross/`, a cross-coupled pair that
comes up with HI low and LO high under its load), naming each output and ramp (each row of
`tests/fixtures/c-tie-powerup-load` runs through `powerup` itself at its corner, its ramp, its load
as `tie_dc.load_ua` and the window ending at its read time, the levels judged by the row: every
row passes on the extraction, and the rows the README saw come up wrong fail on the old pair); and at a passing
function corner a leak on an output (`100 kohm`,
then sized from the output resistance that shows for a drop of `2x` the swing margin, which
must fail, and `0.5x`, which must pass); `keeper_limit`: `margin_min` just above the worst corner's limit
fails, just below passes; `real_drivers`: with no absolute floor, `tol_pct` `0.9x` the worst
deviation fails, `1.1x` passes.
The keeper finder on made-up netlists: a cross-coupled pair gives its weaker inverter (in either
order, a stacked one weighed in series), restoring-inverter keepers give one keeper per node
(scaled together, nothing else), a stacked keeper is one keeper of its whole stack and none when
an inner net of the stack is a gate or a port, an inverter chain gives none (a `SimError`); each keeper cell's extraction with its keeper devices
removed makes `keeper_limit` exit 2. The case `tests/fixtures/c-sr-keeper` (its README, copied
from the shared cases): the extracted SR latch with both keepers widened by each scale of the
README's table (1.0, 1.5, 1.75, 2.0, 3.0) in the procedure's bench, one deck per corner
(fs_100C_1v60, tt_025C_1v80), must pass and fail as the table says, a failing scale losing the
hold it names (`test_fixture_sr_keeper`: two decks of five instances, side by side).

Planted faults on the extracted netlist (`tests/test_damage_layout.py::test_planted_fault`):
`damage: swap_inputs` (the fault's two `inputs` swapped on the `.subckt` line) must fail the sim
gate at a vector it names; `damage: keeper_wide` (every keeper, the same finder's, widened to `1.03x` the worst corner's
first failing scale) must fail the function test at that corner, and `0.97x` the last passing
scale must pass it.

# Calibration: our characterizer on the kit's own cells, against the kit's Liberty

Written by `scripts/calib/compare.py` (`make calib`; `make calib-update` copies it here; tests/test_calibration.py
regenerates and compares it). Do not edit by hand.

## Method

- Cells: spec/calibration.yaml `cells`, each a reference definition in refcells/ (its ports, logic and hence arcs, side inputs and leakage states, as for a library cell).
- Layout: the kit's own `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`, extracted into build/ref/kit/ with the library's recipe (scripts/signoff/views.tcl `pex`: C-only, coupling, no resistance). Nothing of it is committed.
- Characterizer: build/char-bin/yokechar, the same decks, thresholds (delay 50 %, slew 20-80 %), models (libs.tech/combined/sky130.lib.spice) and leakage method as for the library.
- Points: each cell is characterized **at the kit Liberty's own index values for that cell** (slews x loads of its timing tables, per corner), so every table point is compared without interpolation. The window after the slowest ramp (settle_ns) is sized from the kit's slowest point of the cell (its largest delay + 2.5 x its largest transition, whole ns up). Pin capacitance at slew index 3, load index 0 (as for our cells); all three of capacitance, rise_ and fall_capacitance per input. Leakage per `when` state, states matched by the input vectors they select.
- Figure: relative difference ours / kit - 1 per point; median and range (min .. max) over all points. Bands (spec/calibration.yaml `bands`): the median must lie in its `median` band (always narrower than a factor 2, so a factor-2 error in either Liberty fails) and every point's *checked* difference in its `points` band. The checked difference is the relative one, except that a delay is taken relative to at least half its input slew: from the input's 50 % point on a slow ramp, the delay is set by where each model set puts the switching threshold (a few % of vdd are tens of ps) and near zero (it goes negative) a ratio means nothing. Leakage states differ from the kit by more than a factor 2 between states, so its points band is wider; its median band is not.

Side inputs: where the kit's Liberty has one table per arc, ours holds the side inputs at the first state (walk order) in which the input alone switches the output; the kit does not say which it used, which is part of the offset of a multi-input cell.

Indices of sky130_fd_sc_hd__inv_1 (from the kit, tt_025C_1v80): slews 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns; loads 0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284 pF.
Indices of sky130_fd_sc_hd__maj3_1 (from the kit, tt_025C_1v80): slews 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns; loads 0.0005, 0.00130167, 0.00338867, 0.00882184, 0.0229662, 0.0597886, 0.15565 pF.

## Relative difference ours / kit - 1

| cell | corner | figure | points | median | min .. max | checked min .. max | band: median | band: points | in band |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | delay_rise | 49 | +25.7 % | +15.6 % .. +60.1 % | +14.7 % .. +30.8 % | +22.7 % .. +28.7 % | +9.7 % .. +35.8 % | yes |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | delay_fall | 49 | -3.9 % | -170.5 % .. -2.9 % | -7.2 % .. -2.9 % | -7.0 % .. -0.9 % | -12.2 % .. +2.1 % | yes |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | transition_rise | 49 | +29.6 % | +4.8 % .. +39.1 % | +4.8 % .. +39.1 % | +26.6 % .. +32.6 % | -0.2 % .. +44.1 % | yes |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | transition_fall | 49 | -1.6 % | -4.8 % .. +5.8 % | -4.8 % .. +5.8 % | -4.6 % .. +1.4 % | -9.8 % .. +10.9 % | yes |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | capacitance | 3 | +5.3 % | +1.4 % .. +9.4 % | +1.4 % .. +9.4 % | +2.3 % .. +8.3 % | -3.6 % .. +14.4 % | yes |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | leakage | 2 | -33.9 % | -74.1 % .. +6.3 % | -74.1 % .. +6.3 % | -47.1 % .. -17.4 % | -82.7 % .. +59.5 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | delay_rise | 49 | +18.6 % | +10.7 % .. +179.9 % | +10.7 % .. +20.4 % | +15.6 % .. +21.6 % | +5.7 % .. +25.4 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | delay_fall | 49 | -21.1 % | -101.5 % .. -16.4 % | -27.0 % .. -16.4 % | -24.1 % .. -18.1 % | -32.0 % .. -11.4 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | transition_rise | 49 | +17.9 % | -4.5 % .. +19.6 % | -4.5 % .. +19.6 % | +14.8 % .. +20.9 % | -9.5 % .. +24.6 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | transition_fall | 49 | -17.1 % | -23.3 % .. -2.7 % | -23.3 % .. -2.7 % | -20.1 % .. -14.1 % | -28.3 % .. +2.2 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | capacitance | 3 | +5.9 % | +2.9 % .. +9.1 % | +2.9 % .. +9.1 % | +2.9 % .. +8.9 % | -2.2 % .. +14.1 % | yes |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | leakage | 2 | -99.2 % | -100.0 % .. -98.4 % | -100.0 % .. -98.4 % | -99.3 % .. -99.0 % | -100.0 % .. -97.6 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | delay_rise | 147 | +4.8 % | -3.7 % .. +9.6 % | -2.2 % .. +9.6 % | +1.8 % .. +7.8 % | -7.2 % .. +14.6 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | delay_fall | 147 | -2.6 % | -16.0 % .. +8.1 % | -16.0 % .. +8.1 % | -5.7 % .. +0.4 % | -21.0 % .. +13.1 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | transition_rise | 147 | +10.1 % | +0.2 % .. +13.6 % | +0.2 % .. +13.6 % | +7.1 % .. +13.1 % | -4.8 % .. +18.6 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | transition_fall | 147 | +3.0 % | -8.2 % .. +16.7 % | -8.2 % .. +16.7 % | -0.0 % .. +6.0 % | -13.2 % .. +21.7 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | capacitance | 9 | +12.7 % | +5.2 % .. +23.7 % | +5.2 % .. +23.7 % | +9.7 % .. +15.7 % | +0.2 % .. +28.7 % | yes |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | leakage | 8 | +228.4 % | -20.3 % .. +2492.3 % | -20.3 % .. +2492.3 % | +162.7 % .. +310.5 % | -46.9 % .. +3788.5 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | delay_rise | 147 | -8.4 % | -23.8 % .. -4.8 % | -15.3 % .. -4.8 % | -11.5 % .. -5.4 % | -20.3 % .. +0.2 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | delay_fall | 147 | -19.2 % | -33.2 % .. -6.8 % | -33.2 % .. -6.5 % | -22.2 % .. -16.2 % | -38.2 % .. -1.5 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | transition_rise | 147 | -4.9 % | -25.3 % .. +12.8 % | -25.3 % .. +12.8 % | -7.9 % .. -1.9 % | -30.3 % .. +17.8 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | transition_fall | 147 | -19.7 % | -28.1 % .. +0.5 % | -28.1 % .. +0.5 % | -22.7 % .. -16.7 % | -33.1 % .. +5.5 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | capacitance | 9 | +14.1 % | +6.9 % .. +23.7 % | +6.9 % .. +23.7 % | +11.1 % .. +17.1 % | +1.9 % .. +28.7 % | yes |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | leakage | 8 | -99.8 % | -99.8 % .. -99.0 % | -99.8 % .. -99.0 % | -99.8 % .. -99.7 % | -99.9 % .. -98.5 % | yes |

## Cell leakage (cell_leakage_power, nW)

| cell | corner | ours | kit | ours / kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | 0.00146 | 0.005327 | 0.274 |
| sky130_fd_sc_hd__inv_1 | ss_100C_1v60 | 0.005173 | 4.026 | 0.001 |
| sky130_fd_sc_hd__maj3_1 | tt_025C_1v80 | 0.006125 | 0.00209 | 2.930 |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | 0.01029 | 3.674 | 0.003 |

## Offset

- sky130_fd_sc_hd__inv_1 at tt_025C_1v80: median delay_rise +25.7 %, delay_fall -3.9 %, transition_rise +29.6 %, transition_fall -1.6 %, capacitance +5.3 %, leakage -33.9 %.
- sky130_fd_sc_hd__inv_1 at ss_100C_1v60: median delay_rise +18.6 %, delay_fall -21.1 %, transition_rise +17.9 %, transition_fall -17.1 %, capacitance +5.9 %, leakage -99.2 %.
- sky130_fd_sc_hd__maj3_1 at tt_025C_1v80: median delay_rise +4.8 %, delay_fall -2.6 %, transition_rise +10.1 %, transition_fall +3.0 %, capacitance +12.7 %, leakage +228.4 %.
- sky130_fd_sc_hd__maj3_1 at ss_100C_1v60: median delay_rise -8.4 %, delay_fall -19.2 %, transition_rise -4.9 %, transition_fall -19.7 %, capacitance +14.1 %, leakage -99.8 %.

The kit's Liberty was not made from these models with this extraction, so it is not the truth here. The offsets above are stated as measured; our library's figures are ours (the models in libs.tech/combined), not scaled to the kit's Liberty.

## Independent bench

Figures of `scripts/calib/independent.py` (`make calib` runs it into build/calib/independent.json; this section quotes that file), a bench of its own (its own decks, not yokechar's), for the rows spec/calibration.yaml `independent` asks for:

- Netlist: the kit cell's schematic netlist, as said per row below: no parasitics, so it is not the netlist ours is measured on (the kit's layout, extracted).
- Models: build/models/sky130_rows.lib.spice (the kit's libs.tech/combined/sky130.lib.spice for the row devices; tests/test_models.py), the corner's model section and temperature (spec/yokecells.yaml), supply its vdd (the kit Liberty's operating conditions, checked equal).
- Points: every arc of the reference definition whose output edge is the figure's, at every index_1 slew x index_2 load of the kit Liberty's table of that arc (its own values, listed below); side inputs as for ours.
- Input: an ideal linear ramp from rail to rail whose time between the Liberty's slew thresholds is the index_1 slew x slew_derate_from_library; load: an ideal capacitor of the index_2 value. Thresholds are read from the kit Liberty's header (per row below).
- Figure: delay from the input's threshold to the output's last threshold crossing in its direction, transition between the output's last slew-threshold crossings / slew_derate; per point models / Liberty - 1 (the same sign as ours / kit - 1), and median and range (min .. max) over the points.
- Runs: one ngspice run per point, one thread each: 196 runs.

| cell | corner | figure | points | independent bench: median | min .. max | ours (median) |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | delay_rise | 49 | +19.0 % | -15.3 % .. +34.9 % | +25.7 % |
| sky130_fd_sc_hd__maj3_1 | ss_100C_1v60 | delay_fall | 147 | -36.3 % | -59.2 % .. -21.4 % | -19.2 % |

- sky130_fd_sc_hd__inv_1 tt_025C_1v80 delay_rise: schematic: `.subckt sky130_fd_sc_hd__inv_1` of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, 2 devices, W and L only (no diffusion areas or perimeters: the models take them as 0); no parasitics (no R or C element); Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, thresholds input 50 %, output 50 %, slew 20-80 %, slew_derate_from_library 1; arcs A->Y x slews 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 ns x loads 0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284 pF.
- sky130_fd_sc_hd__maj3_1 ss_100C_1v60 delay_fall: schematic: `.subckt sky130_fd_sc_hd__maj3_1` of $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, 14 devices, W and L only (no diffusion areas or perimeters: the models take them as 0); no parasitics (no R or C element); Liberty $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib, thresholds input 50 %, output 50 %, slew 20-80 %, slew_derate_from_library 1; arcs A->X, B->X, C->X x slews 0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5 ns x loads 0.0005, 0.00147618, 0.00435824, 0.0128671, 0.0379885, 0.112156, 0.331126 pF.

Ours is measured on the kit layout's extraction (coupling capacitance, diffusion areas); the bench's schematic has neither, so the two columns are not two measurements of one netlist. On the extraction the bench gives ours: tests/test_calibration.py::test_bench_on_extracted_gives_ours runs it there at three points of every row against our Liberty.

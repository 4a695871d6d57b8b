# muller_pipe constraints. Every figure here comes from spec/yokecells.yaml (block_sdc, derates,
# limits); tests/test_spec.py compares this file with the spec, so change both together.
# A virtual clock: the pipeline has no clock, the ports are timed against a notional environment.
create_clock -name vclk -period 10.0
set_input_delay 2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Derates and design limits (max_capacitance comes from each output pin in the Liberty).
set_timing_derate -late 1.05
set_timing_derate -early 0.95
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# Loop breaking. Each stage's B->Q arc closes a loop with the next stage's A->Q arc through the
# ack inverter; cutting B->Q on every stage but the last leaves the forward (req) chain and the
# ack_out -> req_out arc timed, so every port keeps a constrained path.
set_disable_timing -from B -to Q [get_cells st1_c]
set_disable_timing -from B -to Q [get_cells st2_c]
set_disable_timing -from B -to Q [get_cells st3_c]

# `make sim`: every cell's extracted netlist against its Verilog model (scripts/sim/sim_gate.py).
# `make report`: the per-cell reports in build/reports/ (the committed copies live in reports/;
# `make report-update` copies them there after a change, tests/test_report.py compares).
SIM_JOBS ?= 2
.PHONY: sim report report-update
sim: $(foreach c,$(CELLS),$(BUILD)/sim/$(c)/sim.json)
$(BUILD)/sim/%/sim.json: $(BUILD)/cells/%/pex/$$(notdir $$*).pex.spice cells/%/$$(notdir $$*).v spec/yokecells.yaml | kit
	$(PYTHON) scripts/sim/sim_gate.py --netlist $< --cell $(notdir $*) -j $(SIM_JOBS)

report: $(foreach c,$(CELLS),$(BUILD)/reports/$(c).md)
$(BUILD)/reports/%.md: $(BUILD)/sim/%/sim.json $(foreach c,$(CORNERS),lib/yokecells__$(c).lib) $(BUILD)/lib/yokecells.lef | kit
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/report/make_report.py --cell $* --out $@
report-update: report
	cp $(foreach c,$(CELLS),$(BUILD)/reports/$(c).md) reports/

# The Verilog models' specify delays come from the committed tt Liberty (tests compare them).
.PHONY: model-update
model-update:
	$(foreach c,$(CELLS),$(PYTHON) scripts/sim/specify_from_lib.py --lib lib/yokecells__tt_025C_1v80.lib --model cells/$(c)/$(c).v &&) true

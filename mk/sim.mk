# Verilog models, the sim gate and the kind procedures; every target reads the cell definition.
#   build/cells/<c>/<c>.v       the cell's model (scripts/cell/verilog.py: cell.yaml + tt Liberty)
#   build/lib/yokecells.v       the merged library model; `make model-update` copies it to
#                               lib/yokecells.v (committed; tests/test_sim.py compares)
#   build/sim/<c>/sim.json      `make sim` / `make sim-<c>`: netlist vs definition vs model
#   build/sim/<c>/procedures.json  `make procedures` / `make procedures-<c>`: the kind's procedures
# `make report`: the per-cell reports in build/reports/ (the committed copies live in reports/;
# `make report-update` copies them there after a change, tests/test_report.py compares).
# ngspice runs at once per sim gate or procedures run: 2 (corners side by side), 1 on a 1-core machine.
SIM_JOBS   ?= $(if $(filter 1,$(NPROC)),1,2)
MODEL_TT   := lib/yokecells__tt_025C_1v80.lib
MODEL_GEN  := scripts/cell/verilog.py scripts/cell/celldef.py scripts/sim/liberty.py spec/yokecells.yaml
SIM_DEPS   := scripts/sim/sim_gate.py scripts/sim/simdeck.py scripts/sim/ngutil.py scripts/cell/celldef.py \
              spec/yokecells.yaml $(MODELS)
# kit cells the procedures drive inputs with, extracted from the kit's layouts (read, never shipped)
KIT_DRIVERS := $(shell $(PYTHON) scripts/sim/procedures.py --list-drivers 2>/dev/null)
KIT_PEX     = $(BUILD)/kit/$(1)/pex/$(1).pex.spice
PROC_DEPS  := $(SIM_DEPS) scripts/sim/procedures.py $(foreach d,$(KIT_DRIVERS),$(call KIT_PEX,$(d))) \
              $(wildcard lib/yokecells__*.lib)
LIB_MODEL  := $(BUILD)/lib/yokecells.v
MODEL_FILE  = $(BUILD)/cells/$(1)/$(1).v
PEX_FILE    = $(BUILD)/cells/$(1)/pex/$(1).pex.spice

.PHONY: model model-update sim procedures report report-update
model: $(LIB_MODEL)
sim: $(foreach c,$(CELLS),$(BUILD)/sim/$(c)/sim.json)
procedures: $(foreach c,$(CELLS),$(BUILD)/sim/$(c)/procedures.json)

define SIM_RULES
.PHONY: model-$(1) sim-$(1) procedures-$(1)
model-$(1): $(call MODEL_FILE,$(1))
sim-$(1): $(BUILD)/sim/$(1)/sim.json
procedures-$(1): $(BUILD)/sim/$(1)/procedures.json
$(call MODEL_FILE,$(1)): cells/$(1)/cell.yaml $(MODEL_TT) $(MODEL_GEN)
	$(PYTHON) scripts/cell/verilog.py cell $(1) -o $$@
$(BUILD)/sim/$(1)/sim.json: $(call PEX_FILE,$(1)) $(call MODEL_FILE,$(1)) cells/$(1)/cell.yaml $(SIM_DEPS)
	$(PYTHON) scripts/sim/sim_gate.py --cell $(1) --netlist $$< --model $(call MODEL_FILE,$(1)) -j $(SIM_JOBS)
$(BUILD)/sim/$(1)/procedures.json: $(call PEX_FILE,$(1)) $(call MODEL_FILE,$(1)) cells/$(1)/cell.yaml $(PROC_DEPS)
	$(PYTHON) scripts/sim/procedures.py --cell $(1) --netlist $$< --model $(call MODEL_FILE,$(1)) -j $(SIM_JOBS) --record
endef
$(foreach c,$(CELLS),$(eval $(call SIM_RULES,$(c))))

define KIT_PEX_RULE
$(call KIT_PEX,$(1)):
	$(SIGNOFF)/view.sh pex $(1) $(KIT)/libs.ref/sky130_fd_sc_hd/mag/$(1).mag $(BUILD)/kit/$(1)
endef
$(foreach d,$(KIT_DRIVERS),$(eval $(call KIT_PEX_RULE,$(d))))

$(LIB_MODEL): $(foreach c,$(CELLS),$(call MODEL_FILE,$(c))) scripts/cell/verilog.py
	$(PYTHON) scripts/cell/verilog.py lib -o $@ $(filter %.v,$^)
model-update: $(LIB_MODEL)
	cp $(LIB_MODEL) lib/yokecells.v

report: $(foreach c,$(CELLS),$(BUILD)/reports/$(c).md)
# (every cell has a procedures.json: empty for a kind without procedures)
$(BUILD)/reports/%.md: $(BUILD)/sim/%/sim.json $(BUILD)/sim/%/procedures.json \
    $(foreach c,$(CORNERS),lib/yokecells__$(c).lib) $(BUILD)/lib/yokecells.lef $(BUILD)/cells/%/pex/$$*.pex.spice \
    cells/%/cell.yaml scripts/report/make_report.py $(wildcard scripts/resim/figures.py) $$(call REF_REPORT_DEPS,$$*) \
    $(MODELS)
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/report/make_report.py --cell $* --out $@
# a datasheet set against other cells (compare_with) also reads their results
$(foreach c,$(CELLS),$(if $($(c)_COMPARE_WITH),$(eval $(BUILD)/reports/$(c).md: $(foreach o,$($(c)_COMPARE_WITH),\
  $(BUILD)/sim/$(o)/sim.json $(BUILD)/sim/$(o)/procedures.json $(BUILD)/cells/$(o)/pex/$(o).pex.spice))))
report-update: report
	cp $(foreach c,$(CELLS),$(BUILD)/reports/$(c).md) reports/

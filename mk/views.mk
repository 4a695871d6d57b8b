# Per-cell views, written from build/cells/<cell>/<cell>.mag (the generator's output).
# Each Magic run has its own folder under build/cells/<cell>/{gds,lef,ext,pex}/.
#   <cell>.gds            (with areaid.standardc 81/4 and the 235/4 boundary)
#   <cell>.lef            (lef write: kit form, pins on li1 plus met1 where the net uses it)
#   ext/<cell>.spice      (LVS netlist)
#   pex/<cell>.pex.spice  (C-only parasitics with coupling)
# and the library LEF build/lib/yokecells.lef (every cell under one header).
SIGNOFF      := scripts/signoff
VIEW_DEPS    := $(SIGNOFF)/views.tcl $(SIGNOFF)/view.sh $(SIGNOFF)/magic_run.sh
LIB_LEF      := $(BUILD)/lib/yokecells.lef
CELL_DIR      = $(BUILD)/cells/$(1)
VIEW_FILES    = $(call CELL_DIR,$(1))/$(1).gds $(call CELL_DIR,$(1))/$(1).lef \
                $(call CELL_DIR,$(1))/ext/$(1).spice $(call CELL_DIR,$(1))/pex/$(1).pex.spice

.PHONY: views
views: $(foreach c,$(CELLS),$(call VIEW_FILES,$(c))) $(LIB_LEF)

define VIEW_RULES
$(call CELL_DIR,$(1))/$(1).gds: $(call CELL_DIR,$(1))/$(1).mag $(VIEW_DEPS)
	$(SIGNOFF)/view.sh gds $(1) $$< $(call CELL_DIR,$(1))
$(call CELL_DIR,$(1))/$(1).lef: $(call CELL_DIR,$(1))/$(1).mag $(VIEW_DEPS)
	$(SIGNOFF)/view.sh lef $(1) $$< $(call CELL_DIR,$(1))
$(call CELL_DIR,$(1))/ext/$(1).spice: $(call CELL_DIR,$(1))/$(1).mag $(VIEW_DEPS)
	$(SIGNOFF)/view.sh ext $(1) $$< $(call CELL_DIR,$(1))
$(call CELL_DIR,$(1))/pex/$(1).pex.spice: $(call CELL_DIR,$(1))/$(1).mag $(VIEW_DEPS)
	$(SIGNOFF)/view.sh pex $(1) $$< $(call CELL_DIR,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call VIEW_RULES,$(c))))

$(LIB_LEF): $(foreach c,$(CELLS),$(call CELL_DIR,$(c))/$(c).lef) $(SIGNOFF)/lefcheck.py
	$(PYTHON) $(SIGNOFF)/gates.py lib-lef $@ $(filter %.lef,$^)

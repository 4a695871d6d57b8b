# Per-cell sign-off gates; each writes build/cells/<cell>/signoff/<gate>.txt (counts,
# PASS/FAIL) and fails the build on a miss.  build/signoff/<cell>.txt collects them.
#   drc-magic    drc(full) = 0 between kit taps and in a flipped-row abutment array
#   drc-klayout  sky130A_mr.drc (feol beol offgrid) = 0 on the same layouts; 81/4 in the GDS
#   lvs          netgen vs cells/<cell>/<cell>.spice: match uniquely, no property errors
#   lef-check    pins on their nets' li1 with an mcon landing; lib/yokecells.lef up to date
#   xor          no kit cell of the same width equals ours on diff/poly/li1/met1
# `make lib-lef-update` copies the regenerated library LEF to lib/ (then commit it).
SCHEMATICS ?= cells
GATE        = $(PYTHON) $(SIGNOFF)/gates.py
SIGNOFF_GATES := drc-magic drc-klayout lvs lef-check xor

.PHONY: signoff $(SIGNOFF_GATES) lib-lef-check lib-lef-update
signoff: $(SIGNOFF_GATES)
	@mkdir -p $(BUILD)/signoff
	@for c in $(CELLS); do cat $(BUILD)/cells/$$c/signoff/*.txt > $(BUILD)/signoff/$$c.txt; \
	  echo "signoff $$c: all gates PASS (build/signoff/$$c.txt)"; done

define SIGNOFF_RULES
.PHONY: drc-magic-$(1) drc-klayout-$(1) lvs-$(1) lef-check-$(1) xor-$(1)
drc-magic-$(1): | kit
	$(GATE) drc-magic $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1))
drc-klayout-$(1): $(call CELL_DIR,$(1))/$(1).gds | kit
	$(GATE) drc-klayout $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1))
lvs-$(1): $(call CELL_DIR,$(1))/ext/$(1).spice | kit
	$(GATE) lvs $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) $(SCHEMATICS)/$(1)/$(1).spice
lef-check-$(1): $(call CELL_DIR,$(1))/$(1).lef | kit
	$(GATE) lef $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1))
xor-$(1): $(call CELL_DIR,$(1))/$(1).gds | kit
	$(GATE) xor $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call SIGNOFF_RULES,$(c))))

drc-magic:   $(foreach c,$(CELLS),drc-magic-$(c))
drc-klayout: $(foreach c,$(CELLS),drc-klayout-$(c))
lvs:         $(foreach c,$(CELLS),lvs-$(c))
xor:         $(foreach c,$(CELLS),xor-$(c))
lef-check:   $(foreach c,$(CELLS),lef-check-$(c)) lib-lef-check

lib-lef-check: $(LIB_LEF)
	$(GATE) lib-lef-check lib/yokecells.lef $(LIB_LEF)

lib-lef-update: $(LIB_LEF)
	cp $(LIB_LEF) lib/yokecells.lef

# The C-element with its inner node x cut (n and p drains no longer joined), for the
# simulation gate: build/damage/damage_inner_node/{ext/<c>.spice, pex/<c>.pex.spice}.
# tests/test_damage_layout.py makes the same files.
DAMAGE_CELL ?= yokecells__c2_1
DAMAGE_INNER := $(BUILD)/damage/damage_inner_node
.PHONY: damage-inner-node
damage-inner-node: $(call CELL_DIR,$(DAMAGE_CELL))/$(DAMAGE_CELL).mag | kit
	$(PYTHON) scripts/damage/damage.py inner $(DAMAGE_CELL) $< $(DAMAGE_INNER)
	$(SIGNOFF)/view.sh ext $(DAMAGE_CELL) $(DAMAGE_INNER)/$(DAMAGE_CELL).mag $(DAMAGE_INNER)
	$(SIGNOFF)/view.sh pex $(DAMAGE_CELL) $(DAMAGE_INNER)/$(DAMAGE_CELL).mag $(DAMAGE_INNER)

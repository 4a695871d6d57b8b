# Kit cells measured with our own tools, to compare against (never part of the library):
# reference definitions refcells/<ref>/cell.yaml (build/cells.mk gives REF_CELLS, <ref>_KIT_CELL,
# <ref>_WRAPPER, CALIB_CELLS and each library cell's <cell>_COMPARE).
#   build/ref/kit/<kit>/pex/<kit>.pex.spice  the kit's own layout (libs.ref/.../mag/<kit>.mag)
#                                            extracted with the library's C-only recipe (view.sh pex)
#   build/ref/<ref>/<ref>.spice              that extraction, plus the reference's wrapper subckt
# `make refchar`: every reference a library cell's `compare` names, characterized by yokechar at
# the spec's indices, first spec corner: build/ref/lib/<ref>__<corner>.lib (make_report.py reads it).
# `make calib`: every cell of spec/calibration.yaml characterized at every spec corner at the kit
# Liberty's own index values of that cell, and compared point by point with the kit's Liberty:
#   build/calib/kit_<corner>.json     the kit Liberty's figures of the calibration cells
#   build/calib/<corner>/<ref>.json   charjob with the kit's indices; <ref>.lib its Liberty
#   build/calib/independent.json      the independent bench (scripts/calib/independent.py: its own
#                                     decks on the kit's schematic netlists, spec/calibration.yaml
#                                     `independent`; one ngspice run per point, CHAR_THREADS at once)
#   build/calib/calibration.json      every point (ours, kit); build/reports/calibration.md
# `make calib-update` copies the report to reports/calibration.md (tests/test_calibration.py).
KIT_SC       := $(KIT)/libs.ref/sky130_fd_sc_hd
KIT_MAG       = $(KIT_SC)/mag/$(1).mag
KIT_LIB       = $(KIT_SC)/lib/sky130_fd_sc_hd__$(1).lib
REF_KITS     := $(sort $(foreach r,$(REF_CELLS),$($(r)_KIT_CELL)))
REF_PEX       = $(BUILD)/ref/kit/$(1)/pex/$(1).pex.spice
REF_NETLIST   = $(BUILD)/ref/$(1)/$(1).spice
REF_CORNER   := $(firstword $(CORNERS))
REF_LIB       = $(BUILD)/ref/lib/$(1)__$(REF_CORNER).lib
COMPARE_REFS := $(sort $(foreach c,$(CELLS),$($(c)_COMPARE)))
CALIB_PY     := scripts/calib/calib.py
CALIB_DEPS   := $(CALIB_PY) scripts/sim/liberty.py $(CELLDEF_SRC)
CALIB_OUT    := $(BUILD)/calib/calibration.json $(BUILD)/reports/calibration.md
# The calibration runs (the kit's ss tables reach 0.41 pF: long windows) are the build's longest
# chain, so each takes half the cores, not CHAR_THREADS' share: the largest t with 2t <= CHAR_CORES.
ifeq ($(origin CALIB_THREADS),undefined)
CALIB_THREADS := $(lastword 1 $(foreach t,$(call char_n,$(CHAR_CORES)),$(if $(word $(call char_mul,$(t),2),$(call char_n,$(CHAR_CORES))),$(t))))
endif
# the report of a cell with `compare` also reads its reference's Liberty and netlist
REF_REPORT_DEPS = $(if $($(1)_COMPARE),$(call REF_LIB,$($(1)_COMPARE)) $(call REF_NETLIST,$($(1)_COMPARE)) \
                  refcells/$($(1)_COMPARE)/cell.yaml)

.PHONY: refviews refchar calib calib-update
refviews: $(foreach r,$(REF_CELLS),$(call REF_NETLIST,$(r)))
refchar: $(foreach r,$(COMPARE_REFS),$(call REF_LIB,$(r)))
calib: $(CALIB_OUT)

define REF_KIT_RULE
$(call REF_PEX,$(1)): $(call KIT_MAG,$(1)) $(VIEW_DEPS)
	$(SIGNOFF)/view.sh pex $(1) $$< $(BUILD)/ref/kit/$(1)
endef
$(foreach k,$(REF_KITS),$(eval $(call REF_KIT_RULE,$(k))))

define REF_RULES
$(call REF_NETLIST,$(1)): $(call REF_PEX,$($(1)_KIT_CELL)) $($(1)_WRAPPER) refcells/$(1)/cell.yaml $(CALIB_DEPS)
	$(PYTHON) $(CALIB_PY) netlist --def refcells/$(1)/cell.yaml --pex $$< -o $$@
$(BUILD)/ref/$(1)/char.json: refcells/$(1)/cell.yaml spec/yokecells.yaml $(CELLDEF_SRC)
	$(PYTHON) scripts/cell/celldef.py charjob refcells/$(1)/cell.yaml -o $$@
$(BUILD)/ref/char/$(REF_CORNER)/$(1).lib: $(YOKECHAR) $(BUILD)/ref/$(1)/char.json $(call REF_NETLIST,$(1)) $(MODELS)
	$(YOKECHAR) --job $(BUILD)/ref/$(1)/char.json --corner $(REF_CORNER) --netlist $(call REF_NETLIST,$(1)) \
	  --layout $(call KIT_MAG,$($(1)_KIT_CELL)) --work $(BUILD)/ref/char/$(REF_CORNER)/$(1) --out $$@ \
	  --threads $(CHAR_THREADS) --models $(MODELS)
$(call REF_LIB,$(1)): $(YOKECHAR) $(BUILD)/ref/char/$(REF_CORNER)/$(1).lib
	@mkdir -p $$(dir $$@)
	$(YOKECHAR) merge --corner $(REF_CORNER) --out $$@ --job $(BUILD)/ref/$(1)/char.json \
	  --fragment $(BUILD)/ref/char/$(REF_CORNER)/$(1).lib
endef
$(foreach r,$(REF_CELLS),$(eval $(call REF_RULES,$(r))))

define CALIB_CORNER_RULE
$(BUILD)/calib/kit_$(1).json: $(call KIT_LIB,$(1)) spec/calibration.yaml $(CALIB_DEPS)
	$(PYTHON) $(CALIB_PY) kit --corner $(1) --lib $$< -o $$@
endef
$(foreach k,$(CORNERS),$(eval $(call CALIB_CORNER_RULE,$(k))))

define CALIB_RULES
$(BUILD)/calib/$(2)/$(1).json: $(BUILD)/calib/kit_$(2).json refcells/$(1)/cell.yaml spec/yokecells.yaml $(CALIB_DEPS)
	$(PYTHON) $(CALIB_PY) job --def refcells/$(1)/cell.yaml --kit $$< -o $$@
$(BUILD)/calib/$(2)/$(1).frag.lib: $(YOKECHAR) $(BUILD)/calib/$(2)/$(1).json $(call REF_NETLIST,$(1)) $(MODELS)
	$(YOKECHAR) --job $(BUILD)/calib/$(2)/$(1).json --corner $(2) --netlist $(call REF_NETLIST,$(1)) \
	  --layout $(call KIT_MAG,$($(1)_KIT_CELL)) --work $(BUILD)/calib/$(2)/$(1) --out $$@ \
	  --threads $(CALIB_THREADS) --models $(MODELS)
$(BUILD)/calib/$(2)/$(1).lib: $(YOKECHAR) $(BUILD)/calib/$(2)/$(1).frag.lib
	$(YOKECHAR) merge --corner $(2) --out $$@ --job $(BUILD)/calib/$(2)/$(1).json --fragment $$(word 2,$$^)
endef
$(foreach r,$(CALIB_CELLS),$(foreach k,$(CORNERS),$(eval $(call CALIB_RULES,$(r),$(k)))))

# The independent bench reads the kit's schematic netlists and Liberty files (every corner: the
# rows name theirs) and the reference definitions; it takes the calibration's names from calib.py
# and measures with resim's crossings.
INDEP_OUT    := $(BUILD)/calib/independent.json
INDEP_PY     := scripts/calib/independent.py
$(INDEP_OUT): $(INDEP_PY) spec/calibration.yaml spec/yokecells.yaml $(wildcard refcells/*/cell.yaml) \
    $(KIT_SC)/spice/sky130_fd_sc_hd.spice $(foreach k,$(CORNERS),$(call KIT_LIB,$(k))) $(MODELS) \
    $(CALIB_DEPS) scripts/sim/ngutil.py scripts/resim/bench.py
	$(PYTHON) $(INDEP_PY) --jobs $(CHAR_THREADS) --work $(BUILD)/calib/independent -o $@

# one run writes both (grouped target)
$(CALIB_OUT) &: $(foreach k,$(CORNERS),$(BUILD)/calib/kit_$(k).json $(foreach r,$(CALIB_CELLS),$(BUILD)/calib/$(k)/$(r).lib)) \
    $(INDEP_OUT) spec/calibration.yaml scripts/calib/compare.py $(INDEP_PY) $(CALIB_DEPS)
	$(PYTHON) scripts/calib/compare.py --json $(BUILD)/calib/calibration.json --report $(BUILD)/reports/calibration.md
calib-update: $(CALIB_OUT)
	@mkdir -p reports
	cp $(BUILD)/reports/calibration.md reports/calibration.md

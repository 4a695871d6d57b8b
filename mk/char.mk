# `make char`: characterize every cell (cells/<cell>/cell.yaml) at every corner of
# spec/yokecells.yaml with the characterizer build/char-bin/yokechar (char/, C++17), from the
# Magic-extracted C-only netlist build/cells/<cell>/pex/<cell>.pex.spice and the width of the
# generated .mag. Per cell and corner (targets `char-<cell>`, files):
#   build/cells/<cell>/char.json              the charjob (celldef.py charjob: cell.yaml + spec)
#   build/char/<corner>/<cell>.lib            the cell's Liberty group (fragment)
#   build/char/<corner>/<cell>/<edge|cap_..|leakage_..>/  run folders (deck.sp, ngspice.log)
# and per corner the library build/lib/yokecells__<corner>.lib (header + fragments in name
# order, written by `yokechar merge`, by rename). `make lib-update` copies them to lib/.
#
# Cores: CHAR_CORES (default NPROC, i.e. nproc) is what characterization may use at once. Each yokechar
# run gets CHAR_THREADS = max(1, CHAR_CORES / J) ngspice runs at once, J the -j of this make
# (1 without -j, CHAR_CORES with a bare -j), so `make -jJ char` keeps at most about CHAR_CORES
# ngspice runs: 8 cores: make char -> 8 threads per run, make -j4 char -> 2 each; 2 cores:
# make char -> 2, make -j2 char -> 1 each. Either can be set by hand.
#
# For a look before extraction exists, point a cell at another netlist/layout:
#   make char CHAR_NETLIST_<cell>=cells/<cell>/<cell>.spice CHAR_LAYOUT_<cell>=/tmp/x.mag
CHAR_BUILD   := $(BUILD)/char-bin
YOKECHAR     := $(CHAR_BUILD)/yokechar
CHAR_SRC     := char/CMakeLists.txt $(wildcard char/src/*.cpp char/src/*.hpp)
CHAR_CELLS   := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/cell.yaml)))))
CELLDEF_SRC  := $(wildcard scripts/cell/*.py)
CHAR_JOB      = $(BUILD)/cells/$(1)/char.json
CHAR_NETLIST  = $(or $(CHAR_NETLIST_$(1)),$(BUILD)/cells/$(1)/pex/$(1).pex.spice)
CHAR_LAYOUT   = $(or $(CHAR_LAYOUT_$(1)),$(BUILD)/cells/$(1)/$(1).mag)
CHAR_FRAG     = $(BUILD)/char/$(2)/$(1).lib
CHAR_LIBS    := $(foreach c,$(CORNERS),$(BUILD)/lib/yokecells__$(c).lib)

# Integer arithmetic in make itself, not $(shell): fewer processes at every make start.
CHAR_CORES   ?= $(if $(NPROC),$(NPROC),1)
CHAR_SEQ     := $(foreach a,1 2 3 4 5 6 7 8 9,$(foreach b,0 1 2 3 4 5 6 7 8 9,$(a)$(b))) 100
CHAR_SEQ     := 1 2 3 4 5 6 7 8 9 $(CHAR_SEQ)
char_n        = $(wordlist 1,$(1),$(CHAR_SEQ))
char_mul      = $(words $(foreach i,$(call char_n,$(1)),$(call char_n,$(2))))
CHAR_MAKE_J  := $(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))
CHAR_MAKE_J  := $(if $(filter -j,$(MAKEFLAGS)),$(CHAR_CORES),$(or $(CHAR_MAKE_J),1))
ifeq ($(origin CHAR_THREADS),undefined)
# the largest t in 1..CHAR_CORES with t x J <= CHAR_CORES, else 1
CHAR_THREADS := $(lastword 1 $(foreach t,$(call char_n,$(CHAR_CORES)),$(if $(word $(call char_mul,$(t),$(CHAR_MAKE_J)),$(call char_n,$(CHAR_CORES))),$(t))))
endif

.PHONY: char char-bin char-jobs lib-update $(foreach c,$(CHAR_CELLS),char-$(c))
char: $(CHAR_LIBS)
char-bin: $(YOKECHAR)
char-jobs: $(foreach c,$(CHAR_CELLS),$(call CHAR_JOB,$(c)))

$(YOKECHAR): $(CHAR_SRC)
	@mkdir -p $(CHAR_BUILD)
	cmake -S char -B $(CHAR_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(CHAR_BUILD) -j 2
	@touch $@

# Per cell: its charjob, and per corner its fragment. A changed cell re-characterizes only itself.
define CHAR_CELL_RULES
$(call CHAR_JOB,$(1)): cells/$(1)/cell.yaml spec/yokecells.yaml $(CELLDEF_SRC)
	$(PYTHON) scripts/cell/celldef.py charjob $(1) -o $$@
char-$(1): $(foreach k,$(CORNERS),$(call CHAR_FRAG,$(1),$(k)))
endef
define CHAR_FRAG_RULE
$(call CHAR_FRAG,$(1),$(2)): $(YOKECHAR) $(call CHAR_JOB,$(1)) $(call CHAR_NETLIST,$(1)) $(call CHAR_LAYOUT,$(1)) $(MODELS)
	$(YOKECHAR) --job $(call CHAR_JOB,$(1)) --corner $(2) --netlist $(call CHAR_NETLIST,$(1)) \
	  --layout $(call CHAR_LAYOUT,$(1)) --work $(BUILD)/char/$(2)/$(1) --out $$@ --threads $(CHAR_THREADS) \
	  --models $(MODELS)
endef
$(foreach c,$(CHAR_CELLS),$(eval $(call CHAR_CELL_RULES,$(c))))
$(foreach c,$(CHAR_CELLS),$(foreach k,$(CORNERS),$(eval $(call CHAR_FRAG_RULE,$(c),$(k)))))

# Per corner: header once + every cell's fragment in name order (yokechar sorts), by rename.
define CHAR_LIB_RULE
$(BUILD)/lib/yokecells__$(1).lib: $(YOKECHAR) $(foreach c,$(CHAR_CELLS),$(call CHAR_JOB,$(c)) $(call CHAR_FRAG,$(c),$(1)))
	@mkdir -p $$(dir $$@)
	$(YOKECHAR) merge --corner $(1) --out $$@ $(foreach c,$(CHAR_CELLS),--job $(call CHAR_JOB,$(c)) \
	  --fragment $(call CHAR_FRAG,$(c),$(1)))
endef
$(foreach k,$(CORNERS),$(eval $(call CHAR_LIB_RULE,$(k))))

lib-update: $(CHAR_LIBS)
	@mkdir -p lib
	cp $(CHAR_LIBS) lib/

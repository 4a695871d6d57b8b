# `make char`: build the characterizer (char/, C++17) and characterize every cell that has a
# cells/<cell>/<cell>.char at every corner of spec/yokecells.yaml, from the Magic-extracted
# C-only netlist build/cells/<cell>/pex/<cell>.pex.spice and the width of the generated .mag.
# Writes build/lib/yokecells__<corner>.lib; `make lib-update` copies them to lib/ (committed).
# Run folders: build/char/<corner>/<cell>/<arc edge | leakage>/ (deck.sp, .spiceinit, ngspice.log).
#
# CHAR_JOBS: ngspice runs at once (at most 3 here). For a look before extraction exists, point a
# cell at another netlist/layout: make char CHAR_NETLIST_<cell>=cells/<cell>/<cell>.spice
CHAR_JOBS    ?= 3
CHAR_BUILD   := $(BUILD)/char-bin
YOKECHAR     := $(CHAR_BUILD)/yokechar
CHAR_SRC     := char/CMakeLists.txt $(wildcard char/src/*.cpp char/src/*.hpp)
CHAR_CELLS   := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.char))))
CHAR_NETLIST  = $(or $(CHAR_NETLIST_$(1)),$(BUILD)/cells/$(1)/pex/$(1).pex.spice)
CHAR_LAYOUT   = $(or $(CHAR_LAYOUT_$(1)),$(BUILD)/cells/$(1)/$(1).mag)
CHAR_LIBS    := $(foreach c,$(CORNERS),$(BUILD)/lib/yokecells__$(c).lib)

ifneq ($(CHAR_JOBS),1)
ifneq ($(CHAR_JOBS),2)
ifneq ($(CHAR_JOBS),3)
$(error CHAR_JOBS=$(CHAR_JOBS): at most 3 parallel ngspice runs are allowed here)
endif
endif
endif

.PHONY: char char-bin lib-update
char: $(CHAR_LIBS)
char-bin: $(YOKECHAR)

$(YOKECHAR): $(CHAR_SRC)
	@mkdir -p $(CHAR_BUILD)
	cmake -S char -B $(CHAR_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(CHAR_BUILD) -j 2
	@touch $@

# One yokechar run makes every corner's library (all decks share one job queue): a grouped
# target. yokechar writes the libraries only after every run succeeded, each by rename.
$(CHAR_LIBS) &: $(YOKECHAR) spec/yokecells.yaml $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).char \
                $(call CHAR_NETLIST,$(c)) $(call CHAR_LAYOUT,$(c))) | kit
	@mkdir -p $(BUILD)/char $(BUILD)/lib
	$(YOKECHAR) --spec spec/yokecells.yaml --jobs $(CHAR_JOBS) --pdk-root $(PDK_ROOT) \
	  --work $(BUILD)/char --out $(BUILD)/lib $(foreach c,$(CORNERS),--corner $(c)) \
	  $(foreach c,$(CHAR_CELLS),--cell cells/$(c)/$(c).char --netlist $(c)=$(call CHAR_NETLIST,$(c)) \
	  --layout $(c)=$(call CHAR_LAYOUT,$(c)))

lib-update: $(CHAR_LIBS)
	@mkdir -p lib
	cp $(CHAR_LIBS) lib/

# yokecells: build the generator, generate every cell, write all views, sign off, characterize.
# Each step is a named target a user can run alone; see README.md. A cell is data: the cells are
# the folders cells/<cell>/ with a cell.yaml, and build/cells.mk (written from those definitions
# by scripts/cell/celldef.py) gives each cell's layout source, schematic and kind.
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
KIT      := $(PDK_ROOT)/$(PDK)
BUILD    := build
PYTHON   ?= python3
CELL_DEFS := $(wildcard cells/*/cell.yaml)
CELLS    := $(notdir $(patsubst %/,%,$(dir $(CELL_DEFS))))
CORNERS  := tt_025C_1v80 ss_100C_1v60
# Cores: every Magic, KLayout, netgen and ngspice run is single-threaded; `make -jN` spreads
# cells and steps over N of them. NPROC is what this machine has (2 on the smallest CI machine).
NPROC    := $(shell nproc 2>/dev/null || echo 2)
export PDK_ROOT PDK
# YOKE_TIMES=FILE: every recipe line appends "<target> <seconds>" to FILE (reports/ci-cost.md is
# made from such a record of a CI run: scripts/cost/ci_cost.py).
ifdef YOKE_TIMES
SHELL := scripts/cost/timed.sh
.SHELLFLAGS = $(abspath $(YOKE_TIMES)) $@ -c
endif
.SECONDEXPANSION:
# A step that fails leaves no target behind that a later make would take as up to date.
.DELETE_ON_ERROR:

.PHONY: all kit test clean
all: generator cells views signoff char sim refchar calib report

# Every step needs the kit: the check at the end of this file runs while make reads the
# makefiles, so a missing kit file stops every make run before any work, and no rule needs a
# `kit` prerequisite. `make kit` does no other work and says so.
kit:
	@echo "kit: every file of spec/kit.yaml is at $(KIT) and FLOW_HOME=$(FLOW_HOME)"

# Each cell's make variables (<cell>_LAYOUT, _SCHEMATIC, _KIND, _DEF), checked and derived from
# its definition; a broken cell.yaml stops here with file:line.
CELLS_MK := $(BUILD)/cells.mk
$(CELLS_MK): $(CELL_DEFS) $(wildcard refcells/*/cell.yaml refcells/*/*.spice spec/calibration.yaml) scripts/cell/celldef.py
	@mkdir -p $(BUILD)
	$(PYTHON) scripts/cell/celldef.py make -o $@
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(CELLS_MK)
endif

# The device models every ngspice run loads: the row devices of the kit's combined library, one
# section per model corner of the spec (scripts/sim/models.py; tests/test_models.py checks them
# against the kit's library). Every simulating step depends on it.
MODELS := $(BUILD)/models/sky130_rows.lib.spice
.PHONY: models
models: $(MODELS)
$(MODELS): spec/yokecells.yaml scripts/sim/models.py scripts/sim/ngutil.py
	$(PYTHON) scripts/sim/models.py --spec spec/yokecells.yaml --kit-lib $(KIT)/libs.tech/combined/sky130.lib.spice -o $@
export YOKE_MODEL_LIB := $(abspath $(MODELS))

include mk/gen.mk
-include mk/views.mk
-include mk/signoff.mk
-include mk/char.mk
-include mk/block.mk
-include mk/sim.mk
-include mk/ref.mk
include mk/test.mk

# The kit check: every file of the kit ($(KIT)) and of ORFS ($(FLOW_HOME)) that the build and the
# tests read (spec/kit.yaml) must be there. It runs here, while make reads the makefiles, so that
# no goal and no -j order can start work first: a missing file stops make at once with
# `nokit: <path> ... read by ...` (`noflow:` under FLOW_HOME). `make clean` needs no kit.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
KIT_CHECK := $(shell $(PYTHON) scripts/kit/kitlist.py check --kit $(KIT) --pdk $(PDK) --flow $(FLOW_HOME) \
               --drivers "$(KIT_DRIVERS)" >&2; echo $$?)
ifneq ($(KIT_CHECK),0)
$(error nokit: the kit check failed (exit $(KIT_CHECK)); stopped before any work)
endif
endif

clean:
	rm -rf $(BUILD)

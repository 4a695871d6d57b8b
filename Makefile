# yokecells: build the generator, generate every cell, write all views, sign off, characterize.
# Each step is a named target a user can run alone; see README.md.
PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
KIT      := $(PDK_ROOT)/$(PDK)
BUILD    := build
CELLS    := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.stick))))
CORNERS  := tt_025C_1v80 ss_100C_1v60
PYTHON   ?= python3
export PDK_ROOT PDK
.SECONDEXPANSION:

.PHONY: all kit test clean
all: kit generator cells views signoff char sim report

# Every step needs the kit: say `nokit` and stop when it is missing or unknown.
kit:
	@test -f $(KIT)/libs.tech/magic/sky130A.magicrc -a -f $(KIT)/libs.tech/combined/sky130.lib.spice \
	  -a -f $(KIT)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  || { echo "nokit: no usable sky130A kit at PDK_ROOT=$(PDK_ROOT) (need libs.tech/magic, libs.tech/combined, libs.ref/sky130_fd_sc_hd)" >&2; exit 2; }

include mk/gen.mk
-include mk/views.mk
-include mk/signoff.mk
-include mk/char.mk
-include mk/block.mk
-include mk/sim.mk
include mk/test.mk

clean:
	rm -rf $(BUILD)

# Generator: build yokegen (C++17, CMake) and generate every cell's .mag from the layout source
# its definition names (<cell>_LAYOUT in build/cells.mk).
GEN_BUILD := $(BUILD)/gen
YOKEGEN   := $(GEN_BUILD)/yokegen
GEN_SRC   := $(shell find gen -name '*.cpp' -o -name '*.hpp' -o -name CMakeLists.txt)
MAGS      := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).mag)

.PHONY: generator cells
generator: $(YOKEGEN)
$(YOKEGEN): $(GEN_SRC)
	@mkdir -p $(GEN_BUILD)
	cmake -S gen -B $(GEN_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(GEN_BUILD) -j $(NPROC)
	@touch $@

cells: $(MAGS)
define GEN_RULE
$(BUILD)/cells/$(1)/$(1).mag: $(YOKEGEN) $$($(1)_LAYOUT)
	@mkdir -p $$(dir $$@)
	$(YOKEGEN) $$($(1)_LAYOUT) -o $$@
endef
$(foreach c,$(CELLS),$(eval $(call GEN_RULE,$(c))))

# Generator: build yokegen (C++17, CMake) and generate every cell's .mag from its stick source.
GEN_BUILD := $(BUILD)/gen
YOKEGEN   := $(GEN_BUILD)/yokegen
GEN_SRC   := $(shell find gen -name '*.cpp' -o -name '*.hpp' -o -name CMakeLists.txt)
MAGS      := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).mag)

.PHONY: generator cells
generator: $(YOKEGEN)
$(YOKEGEN): $(GEN_SRC)
	@mkdir -p $(GEN_BUILD)
	cmake -S gen -B $(GEN_BUILD) -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build $(GEN_BUILD) -j 2
	@touch $@

cells: $(MAGS)
$(BUILD)/cells/%.mag: $(YOKEGEN) cells/%.stick
	@mkdir -p $(dir $@)
	$(YOKEGEN) cells/$*.stick -o $@

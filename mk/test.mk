# `make test`: first build everything the tests read (`make -k -j$(NPROC) all block`: cells and
# steps spread over the cores, the proof block beside them; a failed step stops only what needs
# it), then every test, spread over TEST_JOBS pytest workers by group: one group per test file
# and cell (tests/conftest.py), so a cell's tests and the build files they share stay on one
# worker while cells spread; ending with the line `N passed, N failed`. A failed build step does
# not stop the tests: they name what is wrong (their make runs take turns: tests/conftest.py).
TEST_JOBS ?= $(NPROC)
TEST_ARGS ?=
.PHONY: test
test:
	@mkdir -p $(BUILD)/test
	@rm -f $(BUILD)/test/times.txt
	@t0=$$(date +%s); \
	 $(MAKE) --no-print-directory -k -j$(NPROC) all block YOKE_TIMES=$(BUILD)/test/times.txt > $(BUILD)/test/build.log 2>&1 \
	  || { tail -30 $(BUILD)/test/build.log; echo "test: the build failed (build/test/build.log); the tests follow"; }; \
	 t1=$$(date +%s); echo "build $$((t1 - t0))" > $(BUILD)/test/wall.txt; \
	 $(PYTHON) -m pytest tests -v -n $(TEST_JOBS) --dist loadgroup --no-loadscope-reorder -p no:cacheprovider $(TEST_ARGS) \
	  --junitxml=$(BUILD)/test/junit.xml; \
	 echo "tests $$(( $$(date +%s) - t1 ))" >> $(BUILD)/test/wall.txt; \
	 $(PYTHON) tests/summary.py $(BUILD)/test/junit.xml

# reports/ci-cost.md from the last `make test`: the build's per-target times and the tests'.
.PHONY: ci-cost ci-cost-update
ci-cost:
	$(PYTHON) scripts/cost/ci_cost.py --times $(BUILD)/test/times.txt --junit $(BUILD)/test/junit.xml \
	  --wall $(BUILD)/test/wall.txt --nproc $(NPROC) --out $(BUILD)/test/ci-cost.md \
	  $(if $(wildcard $(BUILD)/test/ci_run.txt),--ci-run $(BUILD)/test/ci_run.txt)
ci-cost-update: ci-cost
	cp $(BUILD)/test/ci-cost.md reports/ci-cost.md

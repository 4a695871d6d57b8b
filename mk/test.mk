# `make test`: first build everything the tests read (`make -j$(NPROC) all`: cells and steps
# spread over the cores), then every test, spread over TEST_JOBS pytest workers with each test
# file on one worker (so a file's module fixtures run once and no two workers build the same
# thing), ending with the line `N passed, N failed`. A failed build step does not stop the tests:
# they name what is wrong.
TEST_JOBS ?= $(NPROC)
TEST_ARGS ?=
.PHONY: test
test: kit
	@mkdir -p $(BUILD)/test
	@$(MAKE) --no-print-directory -j$(NPROC) all > $(BUILD)/test/build.log 2>&1 \
	  || { tail -30 $(BUILD)/test/build.log; echo "test: the build failed (build/test/build.log); the tests follow"; }
	@$(PYTHON) -m pytest tests -v -n $(TEST_JOBS) --dist loadfile -p no:cacheprovider $(TEST_ARGS) \
	  --junitxml=$(BUILD)/test/junit.xml; \
	 $(PYTHON) tests/summary.py $(BUILD)/test/junit.xml

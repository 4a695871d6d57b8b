# `make test`: every test, ending with the line `N passed, N failed`.
TEST_ARGS ?=
.PHONY: test
test: kit
	@mkdir -p $(BUILD)/test
	@$(PYTHON) -m pytest tests -v $(TEST_ARGS) -p no:cacheprovider --junitxml=$(BUILD)/test/junit.xml; \
	 $(PYTHON) tests/summary.py $(BUILD)/test/junit.xml

# Cosfex build and test

PYTHON ?= python3
CONFIG := signoff/cosfex.toml

.PHONY: test pytest signoff pending lane plots clean

# The logic's module tests run on one core beside the sign-off run, and either failing fails.
test:
	$(PYTHON) -m pytest -q tests
	@mkdir -p build
	@$(PYTHON) -m pytest -q logic/tests > build/logic_tests.log 2>&1 & logic=$$!; \
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	wait $$logic || { echo "logic module tests failed:"; status=1; }; \
	echo "logic module tests:"; cat build/logic_tests.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests logic/tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# typical lane on transistors, with its eye plot
lane:
	COSFEX_EYE_PNG=$(CURDIR)/doc/plots/eye_tt.png signoff sim $(CONFIG) lane --corner tt

plots:
	$(PYTHON) tools/plot_channel.py

clean:
	rm -rf build

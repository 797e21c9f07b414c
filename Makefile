# Cosfex build and test

PYTHON ?= python3
CONFIG := signoff/cosfex.toml

.PHONY: test pytest signoff pending lane margin-scan model-cases plots datasheet datasheet-doc clean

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

CORNER ?= ss
RUNS := build/signoff

# the lane on transistors at one corner, trained on the model, with its eye plot
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)
	cp $(RUNS)/cosfex.sim.lane/spec/lane/$(CORNER)/eye.png doc/plots/eye_$(CORNER).png

# the model's margin scan at the typical corner
margin-scan:
	signoff sim $(CONFIG) model --corner tt
	cp $(RUNS)/cosfex.sim.model/spec/model/tt/margin_scan.png doc/plots/margin_scan_tt.png

# each corner's model parameters for the logic bench and the training tests
model-cases:
	for corner in tt ss ff; do signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	    rm -rf build/cases/$$corner; mkdir -p build/cases; \
	    cp -r $(RUNS)/cosfex.sim.model build/cases/$$corner; done
	$(PYTHON) -m cosfex.bench export --folder build/cases

# Every bench with corners at tt, ss and ff with the wire loads doubled, one run a core, then
# doc/datasheet.rst and its plots. Outside CI: the sweep takes hours of CPU.
CI_RUN ?= build/signoff/cosfex
CI_COMMIT ?=
JOBS ?= $(shell nproc)
DATASHEET_RUNS := build/datasheet

datasheet:
	$(PYTHON) tools/datasheet.py sweep --ci-run $(CI_RUN) --runs $(DATASHEET_RUNS) --jobs $(JOBS)
	$(MAKE) datasheet-doc

# doc/datasheet.rst again from the runs already made
datasheet-doc:
	$(PYTHON) tools/datasheet.py write --ci-run $(CI_RUN) --ci-commit "$(CI_COMMIT)" --runs $(DATASHEET_RUNS)

plots:
	$(PYTHON) tools/plot_channel.py
	$(PYTHON) tools/plot_training_trace.py

clean:
	rm -rf build

# Cosfex build and test

PYTHON ?= python3
CONFIG := signoff/cosfex.toml

.PHONY: test pytest signoff pending lane plots clean

test:
	$(PYTHON) -m pytest -q tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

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

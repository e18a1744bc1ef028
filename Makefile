CORNER ?= tt
N ?= 32
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: loop test pytest signoff plots tables noise loop-full prescaler-gds datasheet

loop:
	AALIS_N=$(N) signoff sim signoff/aalis.toml loop --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

plots:
	$(PYTHON) -m aalis.plots

tables noise loop-full prescaler-gds datasheet:
	@echo "make $@ is not built yet; it stands in signoff/pending" >&2
	@exit 1

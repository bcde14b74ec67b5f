# eisvogel-front
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: test pytest signoff demo crossings sweeps layout

test: pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole; exits non-zero on SIGNOFF FAIL or ERROR
signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the whole chain at typical: gain, NF, S11 and supply current after the trim
demo:
	signoff sim signoff/eisvogel.toml rf --corner tt

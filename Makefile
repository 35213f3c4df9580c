# ibrim: the make targets of the specification. `make loop` and `make test` work from a fresh
# machine (each installs the Python packages it needs); a target not built yet says so and fails.
CORNER ?= tt
RATIO ?= 10
STANDBY ?= 100e-6
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PIP_PKGS := numpy scipy matplotlib pytest

.PHONY: all deps loop test blocks model layout datasheet sweep-standby

all: test

# Python packages that the measurement code, the plots and the tests import (from PyPI)
build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PIP_PKGS)
	touch $@
deps: build/.deps

# The closed loop, all transistors, at one corner (1.0 GHz, N = 10, 40 reference cycles), and the
# plot of its lock transient (docs/plots/lock_$(CORNER).png)
loop: build/.deps
	signoff sim signoff/ibrim.toml loop --corner $(CORNER)
	$(PYTHON) benches/plot_lock.py build/signoff/ibrim.sim.loop/spec/loop/$(CORNER) \
	    docs/plots/lock_$(CORNER).png "signoff sim signoff/ibrim.toml loop --corner $(CORNER)"

# The project's tests, then the sign-off of every configuration in signoff/. SIGNOFF FAIL or
# ERROR fails; SIGNOFF OPEN passes only because every failure stands on signoff/pending.
test: build/.deps
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

blocks model layout datasheet sweep-standby:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

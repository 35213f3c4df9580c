# ibrim: the make targets of the specification. `make loop` and `make test` work from a fresh
# machine (each installs the Python packages it needs); a target not built yet says so and fails.
CORNER ?= tt
RATIO ?= 10
STANDBY ?= 100e-6
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PIP_PKGS := numpy scipy matplotlib pytest cocotb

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
# signoff sim exits non-zero when a row is missed: the plot is still drawn from what the run left,
# the rows are printed, and make then exits with the run's status.
LOOP_RUN := build/signoff/ibrim.sim.loop/spec/loop/$(CORNER)
loop: build/.deps
	@echo "make loop: the closed loop at corner $(CORNER), all transistors, 40 reference cycles:"
	@echo "  one ngspice thread for about 30 minutes; nothing is printed until it ends"
	@echo "  (the run's log grows in $(LOOP_RUN)/run.log)."
	@rc=0; signoff sim signoff/ibrim.toml loop --corner $(CORNER) || rc=$$?; \
	  $(PYTHON) benches/plot_lock.py $(LOOP_RUN) docs/plots/lock_$(CORNER).png \
	    "signoff sim signoff/ibrim.toml loop --corner $(CORNER)" \
	    && echo "make loop: lock transient drawn in docs/plots/lock_$(CORNER).png" || rc=1; \
	  echo "make loop: signoff sim exited with status $$rc"; exit $$rc

# The project's tests, then the sign-off of every configuration in signoff/. SIGNOFF FAIL or
# ERROR fails; SIGNOFF OPEN passes only because every failure stands on signoff/pending.
test: build/.deps
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The model bench at one corner and point: block runs of ring, pump, lpf and bias, then the model
model: build/.deps
	signoff sim -j 3 signoff/ibrim.toml model --corner $(CORNER) --at ratio=$(RATIO) --at standby=$(STANDBY)

blocks layout datasheet sweep-standby:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

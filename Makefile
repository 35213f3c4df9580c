# ibrim: the make targets of the specification. `make loop` and `make test` work from a fresh
# machine (each installs the Python packages it needs); a target not built yet says so and fails.
CORNER ?= tt
RATIO ?= 10
STANDBY ?= 100e-6
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PIP_PKGS := numpy scipy matplotlib pytest cocotb
# The drawn ring, which every bench simulates extracted, and what it is drawn from (`make layout`)
RING_GDS := build/layout/ibrim_ring.gds
RING_LAYOUT_SOURCES := layout/ibrim_ring.py cells/ibrim_ring.sp

.PHONY: all help deps loop test blocks model agreement wake layout datasheet sweep-standby

all: test

# Every target, what it runs and about how long it takes (times from runs on the 8-core machine of
# 21 and 22 Dec, each named in the target's own comment below or in docs/notes/ci-budget.md)
help:
	@echo "make targets (CORNER=tt|ss|ff, RATIO=6|8|10, STANDBY=seconds where they apply):"
	@echo "  make test           the README's test command, what .ci/run calls: pytest on tests/, prints"
	@echo "                      signoff/pending, then signoff run on every configuration in signoff/"
	@echo "                      (about 44 minutes on 8 cores, 250 CPU-minutes)"
	@echo "  make all            the same as make test"
	@echo "  make deps           the Python packages that the code imports, from PyPI (a minute, once)"
	@echo "  make layout         the drawn ring into build/layout/ibrim_ring.gds (seconds)"
	@echo "  make blocks         the block benches at CORNER: pump, pump_start, lpf, bias, pfd_pulse,"
	@echo "                      outbuf, prescaler, ring, capture (about 25 minutes of one thread at tt,"
	@echo "                      about 8 more for each of the capture bench's temperature ends)"
	@echo "  make loop           the closed loop, all transistors, at CORNER, 40 reference cycles, and"
	@echo "                      its lock plot (one thread, 10 to 25 minutes)"
	@echo "  make model          the model bench at CORNER, RATIO, STANDBY: block and capture runs, the"
	@echo "                      trim run, the RTL's cold lock, the model (about 5 minutes on 3 threads)"
	@echo "  make agreement      the model against the transistor loop on a phase step at CORNER"
	@echo "                      (N = 10; about 11 minutes on 2 threads)"
	@echo "  make wake           the model's wake once on the transistor loop at CORNER (N = 10, 100 us"
	@echo "                      of standby; about 20 minutes of one thread; not part of CI)"
	@echo "  make flow           the logic through the stock OpenROAD flow and OpenSTA at slow and"
	@echo "                      fast (about 7 minutes of 2 threads)"
	@echo "  make datasheet      docs/datasheet.md from a whole signoff run (RUN=build/signoff/ibrim;"
	@echo "                      seconds, simulates nothing)"
	@echo "  make sweep-standby  the long standby and drift sweep, model at every corner and"
	@echo "                      temperature end, then one transistor wake (about 29 minutes with"
	@echo "                      SWEEP_JOBS=2; not part of CI)"
	@echo "  make help           this list"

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
loop: build/.deps $(RING_GDS)
	@echo "make loop: the closed loop at corner $(CORNER), all transistors, 40 reference cycles:"
	@echo "  one ngspice thread for about 15 to 25 minutes; nothing is printed until it ends"
	@echo "  (the run's log grows in $(LOOP_RUN)/run.log)."
	@rc=0; signoff sim signoff/ibrim.toml loop --corner $(CORNER) || rc=$$?; \
	  $(PYTHON) benches/plot_lock.py $(LOOP_RUN) docs/plots/lock_$(CORNER).png \
	    "signoff sim signoff/ibrim.toml loop --corner $(CORNER)" \
	    && echo "make loop: lock transient drawn in docs/plots/lock_$(CORNER).png" || rc=1; \
	  echo "make loop: signoff sim exited with status $$rc"; exit $$rc

# The project's tests, then the sign-off of every configuration in signoff/ (signoff/ibrim_ring.toml
# judges the drawn ring, so the layout is drawn first). SIGNOFF FAIL or ERROR fails; SIGNOFF OPEN
# passes only because every failure stands on signoff/pending.
test: build/.deps layout
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending (open items, printed by CI)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The model bench at one corner and point: block runs of ring, pump, lpf and bias, then the model
model: build/.deps $(RING_GDS)
	signoff sim -j 3 signoff/ibrim.toml model --corner $(CORNER) --at ratio=$(RATIO) --at standby=$(STANDBY)

# The model against the transistor loop on a phase step of REF, at one corner (N = 10): the model
# bench's block runs, a launch run and the step run of the loop deck; about 7 minutes of one thread
agreement: build/.deps $(RING_GDS)
	signoff sim signoff/ibrim.toml agreement --corner $(CORNER)

# The model's wake checked once on the transistor loop at one corner (N = 10, 100 us of standby):
# the model bench's block and capture runs, then the loop deck started parked with VCTRL at its
# droop and CP at its standby level, 30 reference cycles; about 20 minutes of one thread. Not
# part of CI (docs/notes/wake-check.md).
wake: build/.deps $(RING_GDS)
	signoff sim signoff/ibrim.toml wake --corner $(CORNER)

# The block benches at one corner (benches/<bench>.sp through their [[bench]] entries), then the
# ring bench; lpf, bias and the capture bench also run at the temperature ends that the corner
# does not sit at.
# Each run's figures ("name = number") and table lines ("* ...") are printed from its log (a
# deck's run.log, a command bench's command.log); make exits non-zero if any run fails. About 33
# minutes of one ngspice thread at tt (the capture bench about 8, the outbuf bench with its
# enable's 136 ns run of nine copies about 19 on a loaded machine (7 with its earlier five
# copies, not measured idle), the ring bench at its rows' two temperature ends about 3, the other
# block benches about 3), and about 8 more for each of the
# capture bench's temperature ends (two at tt, one at ss and ff).
BLOCK_BENCHES := pump pump_start lpf bias pfd_pulse outbuf prescaler ring capture
BLOCK_TEMPS := lpf bias capture
TEMP_ENDS_tt := -40,125
TEMP_ENDS_ss := -40
TEMP_ENDS_ff := 125
BLOCKS_OUT := build/signoff/blocks/$(CORNER)
blocks: $(RING_GDS)
	@echo "make blocks: the block benches at corner $(CORNER), one ngspice thread each (runs in $(BLOCKS_OUT))"
	@test -n "$(TEMP_ENDS_$(CORNER))" || { echo "make blocks: unknown corner $(CORNER) (tt, ss or ff)"; exit 1; }
	@rc=0; \
	for b in $(BLOCK_BENCHES); do \
	  echo "== $$b at $(CORNER)"; \
	  signoff sim -j 1 signoff/ibrim.toml $$b --corner $(CORNER) --out $(BLOCKS_OUT)/$$b || rc=1; \
	  for d in $(BLOCKS_OUT)/$$b/spec/$$b/*/; do echo "-- $$d"; \
	    f=$$d/run.log; test -f $$f || f=$$d/command.log; \
	    grep -hE '^(\* |[a-z][a-z0-9_]* = )' $$f || rc=1; done; \
	done; \
	for b in $(BLOCK_TEMPS); do \
	  echo "== $$b at $(CORNER), temp = $(TEMP_ENDS_$(CORNER))"; \
	  signoff sim -j 1 signoff/ibrim.toml $$b --corner $(CORNER) --at temp=$(TEMP_ENDS_$(CORNER)) \
	    --out $(BLOCKS_OUT)/$$b-temps || rc=1; \
	  for d in $(BLOCKS_OUT)/$$b-temps/spec/$$b/*/; do echo "-- $$d"; \
	    f=$$d/run.log; test -f $$f || f=$$d/command.log; \
	    grep -hE '^(\* |[a-z][a-z0-9_]* = )' $$f || rc=1; done; \
	done; \
	echo "make blocks: corner $(CORNER), exit status $$rc"; exit $$rc

# The ring's drawn layout (layout/ibrim_ring.py: the kit's PCells through KLayout's Python module)
# into build/layout/ibrim_ring.gds, which signoff/ibrim_ring.toml judges against cells/ibrim_ring.sp
# and which every bench of signoff/ibrim.toml simulates extracted. A few seconds of one thread.
# `make layout` always draws it; every target that simulates the ring depends on the file
# $(RING_GDS), which make draws first when it is missing or older than the script or the netlist.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/ibrim_ring.py cells/ibrim_ring.sp $(RING_GDS)
$(RING_GDS): $(RING_LAYOUT_SOURCES)
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/ibrim_ring.py cells/ibrim_ring.sp $(RING_GDS)

# The datasheet (docs/datasheet.md) from one run of signoff/ibrim.toml, by default the whole
# `signoff run signoff/ibrim.toml` in build/signoff/ibrim (its spec/table.md and spec/values.csv),
# with the drawn ring's area and row from build/signoff/ibrim_ring (docs/datasheet.py). It
# simulates nothing; a missing or garbled input fails and writes nothing.
RUN ?= build/signoff/ibrim
DATASHEET ?= docs/datasheet.md
datasheet:
	$(PYTHON) docs/datasheet.py $(RUN) $(DATASHEET)

# The long standby and drift sweep (benches/sweep_standby.py; docs/sweep-standby.md): at each
# corner and temperature end, the model bench's block and capture runs, the standby leakage, Icp
# and the ring at T0 and T0 -+ 10 C, and the model's wake after 1 us to 10 ms of standby with the
# die still, warming or cooling 1 C a millisecond (SWEEP_JOBS points side by side, one ngspice
# thread each); the table (build/sweep-standby/sweep.csv) and its plot; then the transistor loop
# once, at the worst case, from the VCTRL that the droop leaves, at the wake's temperature.
# Long and not part of CI: 29 minutes wall and 37 CPU-minutes with SWEEP_JOBS=2 on the 8-core
# machine of 21 Dec (the model points 2.3 to 3.9 CPU-minutes each, the transistor wake about 16
# minutes of one thread); make exits non-zero if a run fails.
SWEEP_OUT := build/sweep-standby
SWEEP_JOBS ?= 4
sweep-standby: build/.deps $(RING_GDS)
	@echo "make sweep-standby: the model sweep at tt, ss, ff and -40, 125 C ($(SWEEP_JOBS) points side by side), then one transistor wake"
	@rc=0; \
	signoff sim -j $(SWEEP_JOBS) signoff/ibrim.toml sweep_standby --corner tt,ss,ff --at temp=-40,125 \
	  --out $(SWEEP_OUT)/model || rc=1; \
	for d in $(SWEEP_OUT)/model/spec/sweep_standby/*/; do echo "-- $$d"; \
	  grep -hE '^(\* |[a-z][a-z0-9_]* = )' $$d/command.log || rc=1; done; \
	$(PYTHON) benches/sweep_standby.py collect $(SWEEP_OUT)/model $(SWEEP_OUT)/sweep.csv || rc=1; \
	$(PYTHON) benches/sweep_standby.py plot $(SWEEP_OUT)/sweep.csv docs/plots/sweep_standby.png \
	  "make sweep-standby (python3 benches/sweep_standby.py plot $(SWEEP_OUT)/sweep.csv docs/plots/sweep_standby.png)" || rc=1; \
	args=$$($(PYTHON) benches/sweep_standby.py worst $(SWEEP_OUT)/sweep.csv) || rc=1; \
	if [ -n "$$args" ]; then echo "== the transistor wake: signoff sim signoff/ibrim.toml sweep_standby $$args"; \
	  signoff sim -j 1 signoff/ibrim.toml sweep_standby $$args --out $(SWEEP_OUT)/wake || rc=1; \
	  for d in $(SWEEP_OUT)/wake/spec/sweep_standby/*/; do echo "-- $$d"; \
	    grep -hE '^(\* (transistor|cycle|relock|the model slips| +[0-9])|wake_[a-z_]* = )' $$d/command.log || rc=1; done; \
	else rc=1; fi; \
	echo "make sweep-standby: exit status $$rc"; exit $$rc

# The logic (rtl/ibrim_ctrl.sv) through the stock OpenROAD flow ($(FLOW_HOME), ihp-sg13g2) from
# scratch into build/flow, then one OpenSTA session per corner (slow, fast) on the routed design;
# prints route violations, the derate and the four slacks (flow/README.md). About 7 minutes of
# 2 threads (11 CPU-minutes).
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

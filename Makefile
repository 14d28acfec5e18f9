# ------------------------------------------------------------------------
# Makefile   build, test and sign-off of levelgear
# ------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test loop ring power signoff pending check standin plots clean

all: logic standin

-include rtl/Makefile.inc
-include model/Makefile.inc

# ---------------------------------------------------------------- bring-up model
STANDIN_SOURCES := benches/behavioural/standin_cosim.sv $(filter-out rtl/levelgear_cosim.sv,$(wildcard rtl/*.sv))

standin: build/logic/standin_cosim.vvp

build/logic/standin_cosim.vvp: $(STANDIN_SOURCES)
	mkdir -p build/logic
	iverilog -g2012 -s standin_cosim -o $@ $(STANDIN_SOURCES)

# ---------------------------------------------------------------- tests
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) logic-test

# ---------------------------------------------------------------- single benches
loop: all
	$(SIGNOFF) sim signoff/levelgear.toml loop --corner $(CORNER)

ring:
	$(SIGNOFF) sim signoff/levelgear.toml ring --corner $(CORNER)

power: all
	$(SIGNOFF) sim signoff/levelgear.toml power --corner $(CORNER)

# ---------------------------------------------------------------- sign-off
signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ---------------------------------------------------------------- plots
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

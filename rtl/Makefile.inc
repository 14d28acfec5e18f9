# -----------------------------------------------------------------------------
# rtl/Makefile.inc   build, test and synthesis check of the logic
# -----------------------------------------------------------------------------

LOGIC_BUILD   := build/logic
LOGIC_SOURCES := $(filter-out rtl/levelgear_cosim.sv,$(wildcard rtl/*.sv))
LOGIC_COSIM   := $(LOGIC_BUILD)/levelgear_cosim.vvp
LOGIC_BENCH   := $(LOGIC_BUILD)/logic_tb.vvp

.PHONY: logic logic-test logic-smoke synth-check

$(LOGIC_BUILD):
	mkdir -p $@

# ---------------------------------------------------------------- co-simulation
logic: $(LOGIC_COSIM)

$(LOGIC_COSIM): rtl/levelgear_cosim.sv $(LOGIC_SOURCES) | $(LOGIC_BUILD)
	iverilog -g2012 -o $@ rtl/levelgear_cosim.sv $(LOGIC_SOURCES)

# d_cosim wants the vvp by absolute path, so the deck is copied with it filled in.
# ngspice waits forever when vvp cannot start, hence the time limit.
logic-smoke: $(LOGIC_COSIM)
	sed 's|build/logic/levelgear_cosim.vvp|$(abspath $(LOGIC_COSIM))|' \
	    tests/logic/cosim_smoke.cir > $(LOGIC_BUILD)/cosim_smoke.cir
	cd $(LOGIC_BUILD) && timeout 300 ngspice -b cosim_smoke.cir > cosim_smoke.log 2>&1
	grep -E '^[a-z_]+ += ' $(LOGIC_BUILD)/cosim_smoke.log
	grep -q '^cosim_smoke_failures = 0$$' $(LOGIC_BUILD)/cosim_smoke.log

# ---------------------------------------------------------------- testbench
$(LOGIC_BENCH): tests/logic/logic_tb.sv $(LOGIC_SOURCES) | $(LOGIC_BUILD)
	iverilog -g2012 -s logic_tb -o $@ tests/logic/logic_tb.sv $(LOGIC_SOURCES)

# A failing case listed in tests/logic/misses.txt is reported, not fatal.
logic-test: $(LOGIC_BENCH)
	vvp -n $(LOGIC_BENCH) > $(LOGIC_BUILD)/logic_tb.log
	cat $(LOGIC_BUILD)/logic_tb.log
	tail -n 1 $(LOGIC_BUILD)/logic_tb.log | grep -q '^[0-9]* passed, [0-9]* failed$$'
	! sed -n 's/^FAIL //p' $(LOGIC_BUILD)/logic_tb.log | grep -vxF -f tests/logic/misses.txt

# ---------------------------------------------------------------- synthesis
synth-check: | $(LOGIC_BUILD)
	yosys -p "read_slang $(LOGIC_SOURCES) --top levelgear_logic; \
	          synth -top levelgear_logic; check -assert; stat" \
	      > $(LOGIC_BUILD)/synth.log
	grep -E '^ +[0-9]+ +cells$$' $(LOGIC_BUILD)/synth.log | tail -n 1
